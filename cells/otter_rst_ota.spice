* otter_rst_ota
.subckt otter_rst_ota inp inn out rdref vbp_ptat vdda vssa
* ptat tail, 1.3 uA at 27 C
xtail tail vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1

* input level shifters, wells at their sources
* both inputs are lifted by one vsg so out keeps its drop above rd at 3.0 V and 85 C
xshift_p vssa inp inp_up inp_up sg13_hv_pmos w=32u l=2u ng=2 ; wide, low vsg and a gain near one
xsource_p inp_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; ptat like the tail
xshift_n vssa inn inn_up inn_up sg13_hv_pmos w=32u l=2u ng=2 ; matched to xshift_p
xsource_n inn_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; matched to xsource_p

* pair in weak inversion, gm near 15 uS at every corner, well at vdda
xinp mirror inp_up tail vdda sg13_hv_pmos w=20u l=1u ng=2
xinn out inn_up tail vdda sg13_hv_pmos w=20u l=1u ng=2 ; matched to xinp
* long mirror, its output resistance sits far above r_z
xdiode mirror mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xload out mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ; matched to xdiode

* load to the settled rd level, loop gain gm (r_z + r_buf) g_sf 3.1 to 3.6 from dc to the rd pole
* a longer r_z drops the mid-taper margin under 30 deg at ss_cold
xrz out rdref vssa rppd w=0.5u l=548u b=0
.ends
