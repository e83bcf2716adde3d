* ishphaselock design parameters, global to the core and every bench

* Loop filter. The sampled loop's bandwidth sits at the specification's 15 MHz floor at ss
* (band 0, 1.6 GHz) and under its 60 MHz ceiling at ff (1.0 GHz); 0.5 pF put ff at 155 MHz.
.param c_lf=0.975p
