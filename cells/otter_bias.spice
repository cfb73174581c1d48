* otter_bias

* copy of the reset ota, device for device, with a slow dominant pole at out in place of r_z
.subckt otter_bias_ota inp inn out vbp_ptat vdda vssa
xtail tail vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xshift_p vssa inp inp_up inp_up sg13_hv_pmos w=32u l=2u ng=2
xsource_p inp_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xshift_n vssa inn inn_up inn_up sg13_hv_pmos w=32u l=2u ng=2
xsource_n inn_up vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xinp mirror inp_up tail vdda sg13_hv_pmos w=20u l=1u ng=2
xinn out inn_up tail vdda sg13_hv_pmos w=20u l=1u ng=2
xdiode mirror mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1
xload out mirror vssa vssa sg13_hv_nmos w=2u l=4u ng=1
* dominant pole, makes this a slow dc loop
xout_cap out vssa cap_cmim w=36u l=36u
.ends

* copy of the pixel follower and select at the column current
.subckt otter_bias_follower gate col vbn vdda vssa
xfollow vdda gate source vssa sg13_hv_nmos w=2u l=1.2u ng=1
xselect source vdda col vssa sg13_hv_nmos w=2u l=0.6u ng=1
xsink col vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=1 ; column current, 5 uA
.ends

* replica reset channel on the node where pd settles
.subckt otter_bias_gend node raw gate vbp_ptat boost vdda vssa
* g_end kT/q per pixel channel, three steps down from the ptat reference
xstep1 step1 vbp_ptat vdda vdda sg13_hv_pmos w=8u l=20u ng=1 ; a tenth of the ptat unit
xsink1 step1 step1 vssa vssa sg13_hv_nmos w=4u l=2u ng=1 ; diode of the second step
xstep2 step2 step1 vssa vssa sg13_hv_nmos w=4u l=20u ng=1 ; a tenth again
xsource2 step2 step2 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; diode of the last step
* l 25u puts g_end near 5 nS at tt, fast enough for the dwell of a 5 us row at ss_cold
xstep3 raw step2 vdda vdda sg13_hv_pmos w=2u l=25u ng=1
* start-up boost, about 1 uA through the step2 diode, so about 20 nA into raw; half of it left vtaper
* 35 mV short at the second row at ff, 85 C, 3.0 V, where the power-up window is shortest
xboost step2 boost vssa vssa sg13_hv_nmos w=0.6u l=150u ng=1
* ten stacks of four pixel reset channels, gates from the follower of raw
* the bottom channel of a stack sits at a few mV of vds like the pixel at the end of the taper,
* which keeps drain-induced barrier lowering out of g_end
xreplica1 raw gate stack1 vssa sg13_hv_nmos w=6u l=2.4u ng=10
xreplica2 stack1 gate stack2 vssa sg13_hv_nmos w=6u l=2.4u ng=10
xreplica3 stack2 gate stack3 vssa sg13_hv_nmos w=6u l=2.4u ng=10
xreplica4 stack3 gate node vssa sg13_hv_nmos w=6u l=2.4u ng=10
.ends

* unity-gain buffer for vtaper, sinks up to its 12 uA tail
* long pair and mirror hold the offset within 4 mV where vtaper nears vdda at ss_cold
* rated load: up to 1 pF through 200 kohm or more (the row driver's taper resistors)
.subckt otter_bias_buffer inp inn out vbn vdda vssa
xtail tail vbn vssa vssa sg13_hv_nmos w=48u l=4u ng=2 ; 12 uA, twice the 6.1 uA that the rated load draws at 3.6 V
xinp mirror inp tail vssa sg13_hv_nmos w=20u l=2u ng=2 ; kept at its 6 uA size, a wider gate would load taper_raw and slow the start-up
xinn out inn tail vssa sg13_hv_nmos w=20u l=2u ng=2 ; matched to xinp
xdiode mirror mirror vdda vdda sg13_hv_pmos w=32u l=4u ng=4 ; same vsg as at 6 uA, headroom near vdda at ss_cold
xload out mirror vdda vdda sg13_hv_pmos w=32u l=4u ng=4 ; matched to xdiode
xout_cap out vssa cap_cmim w=26u l=26u
.ends

* follower of the taper replica's drain, drives the replica gates
* small input pair, because its gate capacitance couples the tail's swing into the drain
.subckt otter_bias_taper_amp inp out vbn vdda vssa
xtail tail vbn vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ; 0.5 uA
xinp mirror inp tail vssa sg13_hv_nmos w=1u l=1u ng=1
xinn out out tail vssa sg13_hv_nmos w=1u l=1u ng=1 ; matched to xinp
xdiode mirror mirror vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xload out mirror vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ; matched to xdiode
.ends

* unity-gain buffer for rdref, the far end of the reset ota's r_z
* its output resistance adds to r_z in the loop gain, so the pair runs in weak inversion at 4 uA a side
* and the inputs are matched, because any offset shifts every pixel's reset level
.subckt otter_bias_rdref_buffer inp inn out vbn vdda vssa
xtail tail vbn vssa vssa sg13_hv_nmos w=32u l=4u ng=2 ; 8 uA, 8 copies of the vbn reference
xinp mirror inp tail vssa sg13_hv_nmos w=160u l=4u ng=16 ; weak inversion, r_buf near 1/gm
xinn out inn tail vssa sg13_hv_nmos w=160u l=4u ng=16 ; matched to xinp
xdiode mirror mirror vdda vdda sg13_hv_pmos w=16u l=4u ng=2 ; long, so its mismatch weighs little against the pair
xload out mirror vdda vdda sg13_hv_pmos w=16u l=4u ng=2 ; matched to xdiode
* holds rdref while the reset ota dumps up to 1.6 uA into r_z between resets
xout_cap out vssa cap_cmim w=25.82u l=25.82u ; 1 pF
.ends

.subckt otter_bias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda vssa
* reference, 1 uA in
xref ibias ibias vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ; long, for matching to every nmos copy

* vbp, vbn, vcasn, vcasp
xleg1 vbp ibias vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ; 1 uA into the pmos reference
xvbp vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; unit of the amplifier tail and hold loads
xleg2 vbn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; 1 uA back down for vbn
xvbn vbn vbn vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ; unit of every sink, the column source's too
xleg3 vcasn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; 1 uA for vcasn
xvcasn vcasn vcasn vssa vssa sg13_hv_nmos w=1u l=2u ng=1 ; half the w/l of xvbn, so vcasn sits 0.05 to 0.08 V above vbn and the wide fold cascodes leave the sinks saturated
xleg4 vcasp vbn vssa vssa sg13_hv_nmos w=4u l=4u ng=1 ; 1 uA for vcasp
xvcasp vcasp vcasp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ; a quarter of xvbp's w/l, so the amplifier's wide pmos cascodes leave 0.25 V across its mirror

* ptat current from the delta vgs of a 1:32 weak-inversion pair
* the wide ratio keeps the log term steady, so gm r_z of the reset ota holds over the resistor corners
xleg5 ptat_ref vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; 1 uA into the unit side
xptat_unit ptat_ref ptat_ref vssa vssa sg13_hv_nmos w=10u l=2u ng=1 ; weak inversion at 1 uA
xptat_wide vbp_ptat ptat_ref ptat_deg vssa sg13_hv_nmos w=320u l=2u ng=32 ; 32 units, n ut ln 32 across xptat_res
xptat_res ptat_deg vssa vssa rppd w=0.5u l=165u b=0 ; 1.3 uA at 27 C, rppd like r_z so gm r_z holds over the resistor corners
xvbp_ptat vbp_ptat vbp_ptat vdda vdda sg13_hv_pmos w=8u l=2u ng=1 ; unit of the reset ota tails and input shifters

* reset reference, vpix_rst less the follower drop
* this follower is scaled up in area at the pixel's vgs to keep its flicker noise off pd
* the replica loop follower below stays an exact pixel copy
xref_follow vdda vpix_rst ref_source vssa sg13_hv_nmos w=4.8u l=2.4u ng=1
xref_select ref_source vdda vref_rst vssa sg13_hv_nmos w=2u l=0.6u ng=1 ; pixel select copy, fully on
xref_sink vref_rst vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=1 ; column current, 5 uA

* replica loop, settles where pd settles
xloop_ota vref_rst loop_col loop_pd vbp_ptat vdda vssa otter_bias_ota
xloop_follower loop_pd loop_col vbn vdda vssa otter_bias_follower

* power-up window, about 18 us: 250 nA from vbp charges 3 pF past the inverter threshold
* startup is high through the window and low at any solved operating point, where por sits at vdda
xpor_source por vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ; 250 nA
xpor_cap por vssa cap_cmim w=45u l=45u ; 3 pF
xpor_inv_n startup por vssa vssa sg13_hv_nmos w=1u l=2u ng=1 ; long, little crowbar current while por passes the threshold
xpor_inv_p startup por vdda vdda sg13_hv_pmos w=1u l=2u ng=1 ; long, as xpor_inv_n

* far end of the reset ota's r_z, at the level where rd settles
xrdref_buffer loop_pd rdref rdref vbn vdda vssa otter_bias_rdref_buffer

* taper bias
* the replica gates are driven by a follower of the replica's drain, so that the PTAT current
* charges the drain's 50 fF and not forty gates. A diode-connected replica took about 1 ms to start.
* the drain capacitor keeps the loop stable at the boosted current of the power-up window
xgend loop_pd taper_drain taper_raw vbp_ptat startup vdda vssa otter_bias_gend
xtaper_amp taper_drain taper_raw vbn vdda vssa otter_bias_taper_amp
xdrain_cap taper_drain vssa cap_cmim w=5.8u l=5.8u
xbuffer taper_raw vtaper vtaper vbn vdda vssa otter_bias_buffer
.ends
