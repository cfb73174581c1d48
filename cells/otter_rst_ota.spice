* otter_rst_ota
.subckt otter_rst_ota inp inn out lag_en lag_en_b lag vbp_ptat vdda vssa
* ptat tail, 1.3 uA at 27 C
xtail tail vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* input level shifters, wells at their sources
* both inputs are lifted by one vsg so out keeps its drop above rd at 3.0 V and 85 C
xshift_p vssa inp inp_up inp_up sg13_hv_pmos w=32u l=2u ng=2
xsource_p inp_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xshift_n vssa inn inn_up inn_up sg13_hv_pmos w=32u l=2u ng=2
xsource_n inn_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* pair in weak inversion, gm near 15 uS at every corner, well at vdda
xinp mirror inp_up tail vdda sg13_hv_pmos w=20u l=1u ng=2
xinn out inn_up tail vdda sg13_hv_pmos w=20u l=1u ng=2
* long mirror for dc gain
xdiode mirror mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xload out mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1

* lag branch, gm r_z g_sf 3.1 to 3.6 above the lag zero, c_rd is the row's 0.5 pF of drains
* a longer r_z drops the mid-taper margin under 30 deg at ss_cold
xrz lag hold vssa rppd w=0.5u l=570u b=0
* c_z 8.4 pF (5600 um2), lag zero near 65 kHz
* large because pixel mismatch spreads the end-of-taper conductance from about 1.5 to 9 nS
xcz hold vssa cap_cmim w=75u l=75u

* lag hold, open between resets and through rst_n so c_z keeps the settled rd level
* lag is a port so that otter_bias can precharge it after power-up
* the switch sits on the rd side of r_z, so the resistor's own capacitance stays at the held level
xhold_n out lag_en lag vssa sg13_hv_nmos w=2u l=0.6u ng=1
xhold_p out lag_en_b lag vdda sg13_hv_pmos w=2u l=0.5u ng=1
.ends
