.subckt otter_dsamp col out vcm az az_b range range_b vbn vbp vcasn vcasp vdda vssa

* input pair and tail
xm1 fold_r inn tail tail sg13_hv_pmos w=40u l=1u ng=4 ; weak inversion for gm, area against flicker
xm2 fold_l vcm tail tail sg13_hv_pmos w=40u l=1u ng=4 ; matched to xm1
xm3 tail vbp vdda vdda sg13_hv_pmos w=128u l=2u ng=16 ; 16 uA, 16 copies of the vbp reference

* fold sinks and cascodes
xm4 fold_l vbn vssa vssa sg13_hv_nmos w=40u l=4u ng=10 ; 10 uA, 10 copies of the vbn reference
xm5 fold_r vbn vssa vssa sg13_hv_nmos w=40u l=4u ng=10 ; matched to xm4
xm6 mirror vcasn fold_l vssa sg13_hv_nmos w=100u l=1u ng=10 ; wide, vcasn is only 0.05 to 0.08 V above vbn
xm7 out vcasn fold_r vssa sg13_hv_nmos w=100u l=1u ng=10 ; matched to xm6

* cascoded pmos mirror
xm8 top_l mirror vdda vdda sg13_hv_pmos w=8u l=4u ng=1 ; 2 uA at low gm/id for noise, vdsat 0.2 V
xm9 top_r mirror vdda vdda sg13_hv_pmos w=8u l=4u ng=1 ; matched to xm8
xm10 mirror vcasp top_l top_l sg13_hv_pmos w=40u l=1u ng=4 ; wide, well at source, leaves xm8 0.25 V
xm11 out vcasp top_r top_r sg13_hv_pmos w=40u l=1u ng=4 ; matched to xm10

* sampling and feedback capacitors, 100 fF units
xcs1 inn col cap_cmim w=8.165u l=8.165u
xcs2 inn col cap_cmim w=8.165u l=8.165u
xcs3 inn col cap_cmim w=8.165u l=8.165u
xcs4 inn col cap_cmim w=8.165u l=8.165u
xcf1 inn out cap_cmim w=8.165u l=8.165u
xcf2 range_node out cap_cmim w=8.165u l=8.165u
xcf3 range_node out cap_cmim w=8.165u l=8.165u
xcf4 range_node out cap_cmim w=8.165u l=8.165u

* load capacitor
xcl out vssa cap_cmim w=18.26u l=18.26u ; 0.5 pF narrows the noise bandwidth

* auto-zero switch
xaz_n out az inn vssa sg13_hv_nmos w=1u l=0.6u ng=1 ; small against charge injection
xaz_p out az_b inn vdda sg13_hv_pmos w=1u l=0.5u ng=1 ; cancels part of xaz_n's charge

* range switches
* in the high range the switched units are shorted to out, so they load neither inn nor out
xrs_n inn range_b range_node vssa sg13_hv_nmos w=1u l=0.6u ng=1 ; static in a row
xrs_p inn range range_node vdda sg13_hv_pmos w=1u l=0.5u ng=1 ; static in a row
xrt_n range_node range out vssa sg13_hv_nmos w=1u l=0.6u ng=1 ; static in a row
xrt_p range_node range_b out vdda sg13_hv_pmos w=1u l=0.5u ng=1 ; static in a row
.ends
