* ishphaselock design parameters, global to the core and every bench

* Loop filter. The core adds 0.32 to 0.50 pF of its own on VC, and 0.68 pF puts the sampled
* loop's bandwidth 16 % above 15 MHz at ss and 16 % under 60 MHz at ff.
.param c_lf=0.68p
