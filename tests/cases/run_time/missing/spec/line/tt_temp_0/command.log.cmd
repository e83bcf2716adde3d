cd /work && bash -e -o pipefail -c 'benches/line.py'
