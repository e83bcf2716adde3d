#!/usr/bin/env bash
# Netlist one xschem schematic as a subcircuit: netlist.sh cells/NAME.sch build/netlist
set -euo pipefail
sch=$1
out=$2
name=$(basename "$sch" .sch)
here=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
rm -f "$out/$name.spice"
# xschem's exit code is not a verdict (it returns 10 on success here), so judge the netlist itself
xschem -n -s -q -x --rcfile "$here/cells/xschemrc" --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" "$sch" >"$out/$name.xschem.log" 2>&1 || true
if ! grep -q "^\.subckt $name " "$out/$name.spice" 2>/dev/null; then
    echo "netlist.sh: no subcircuit $name from $sch" >&2
    cat "$out/$name.xschem.log" >&2
    exit 1
fi
# xschem drops an unescaped brace from a value, which leaves a capacitor with no value
if awk '/^[CcRr]/ && NF < 4 {bad=1} END {exit !bad}' "$out/$name.spice"; then
    echo "netlist.sh: element without a value in $name" >&2
    exit 1
fi
if grep -qiE '^\*\*.*(error|unconnected)' "$out/$name.spice"; then
    echo "netlist.sh: xschem reported a problem in $name" >&2
    exit 1
fi
