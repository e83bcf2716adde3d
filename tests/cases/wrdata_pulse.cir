wrdata reference file for the measurement tests
* v(a) rises through 0.35 V at 17.5 ps and falls through it at 187.5 ps
V1 a 0 PULSE(0 0.7 10p 15p 25p 150p 625p)
R1 a b 1k
C1 b 0 20f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 300p
wrdata wrdata_pulse.dat v(a) v(b)
.endc
.end
