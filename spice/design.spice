* ishphaselock design parameters, global to the core and every bench

* Loop filter. The sampled loop's bandwidth sits just above 15 MHz at ss (1.45 GHz) and just
* under 60 MHz at ff (1.0 GHz), because the cells' delay gain is near 7 /V; 0.5 pF put ff at 155 MHz.
.param c_lf=0.975p
