* otter_colsrc
.subckt otter_colsrc col vbn startup vssa

* gate low-pass, corner near 27 khz
* vbn carries the noise of the whole reference chain, which the sink would copy onto col at five times its current.
* below the corner the double-sampling transfer is under 0.7. a larger resistor with less capacitance filters as well,
* but its own noise reaches pd through the reset loop and raises the reset-noise ratio.
xfilter vbn gate vssa rppd w=0.5u l=194u b=9 ; 10 runs of 194 um, 1 Mohm, about 1000 um2
xfilter_c1 gate vssa cap_cmim w=36u l=36u ; 1.94 pF
xfilter_c2 gate vssa cap_cmim w=36u l=36u ; 1.94 pF
xfilter_c3 gate vssa cap_cmim w=36u l=36u ; 1.94 pF, 5.8 us with the resistor

* filter bypass through otter_bias's power-up window, off at any solved operating point
* without it the gate still lay 8 mV low at the second row after power-up, and the column current
* drifted through each read
xbypass vbn startup gate vssa sg13_hv_nmos w=1u l=0.6u ng=1

* 5x the vbn reference, 5 uA, long channel for low noise and high output resistance
xsink col gate vssa vssa sg13_hv_nmos w=20u l=4u ng=1
cw_col col vssa 20f ; est wire
cw_gate gate vssa 5f ; est wire
.ends
