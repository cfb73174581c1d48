OTTER-Column model parameters: pixel follower, DS amplifier with hold stage, bias lines and reset loop

* one bias block serves every block below, as in the column
vdda vdda 0 {vdd}
ibias 0 ibias 1u
vpix_rst pix_rst_src 0 1.75
rpix_rst pix_rst_src vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias
vsel sel_src 0 {vdd}
rsel sel_src sel 1k

* pixel follower and column source, selected and out of reset, pd at its post-reset level
* col carries the 2 pF load and the amplifier's four sampling units
vpd pd_src 0 dc 1.75 ac 1
rpd pd_src pd 10g
cpd pd 0 8f
vrd rd_src 0 1.75
rrd rd_src rd 1k
crd rd 0 0.5p
vrst rst_src 0 0
rrst rst_src rst 1k
xpixel pd rd rst sel col vdda 0 otter_pixel
vgate_ac vbn vbn_column dc 0 ac 0
xcolsrc col vbn_column startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u
xcs1 col 0 cap_cmim w=8.165u l=8.165u
xcs2 col 0 cap_cmim w=8.165u l=8.165u
xcs3 col 0 cap_cmim w=8.165u l=8.165u
xcs4 col 0 cap_cmim w=8.165u l=8.165u

* DS amplifier in the amplifying phase, high range, with the hold stage tracking on hold_sig
* switch gates and their edge replica as in the readout-noise bench
vvcm vcm_src 0 1.6
rvcm vcm_src vcm_in 1k
vvcm_ac vcm_in vcm dc 0 ac 0
vcol_amp col_amp 0 dc 0.75 ac 0
iedge vdda edge 100p
xedge edge edge vcm_src 0 sg13_hv_nmos w=1u l=0.6u ng=1
raz edge az 1k
vaz_b vdda az_b_src 0
raz_b az_b_src az_b 1k
vrange range_src 0 {vdd}
rrange range_src range 1k
vrange_b vdda range_b_src {vdd}
rrange_b range_b_src range_b 1k
rhold_ref edge hold_ref 1k
vhold_ref_b vdda hold_ref_b_src 0
rhold_ref_b hold_ref_b_src hold_ref_b 1k
vhold_sig hold_sig_src 0 {vdd}
rhold_sig hold_sig_src hold_sig 1k
vhold_sig_b vdda hold_sig_b_src {vdd}
rhold_sig_b hold_sig_b_src hold_sig_b 1k
vbn_ac vbn vbn_amp dc 0 ac 0
vbp_ac vbp vbp_chain dc 0 ac 0
xamp col_amp out vcm az az_b range range_b vbn_amp vbp_chain vcasn vcasp vdda 0 otter_dsamp
xhold out out_ref out_sig hold_ref hold_ref_b hold_sig hold_sig_b vbp_chain vdda 0 otter_hold
cload_ref out_ref 0 1p
cload_sig out_sig 0 1p

* reset loop closed at the final taper bias, as in the reset-noise bench
* vota_in refers the OTA's noise to its input
cpd_loop pd_loop 0 8f
xpixel_loop pd_loop rd_loop rst_loop sel col_loop vdda 0 otter_pixel
xcolsrc_loop col_loop vbn startup 0 otter_colsrc
xccol_loop col_loop 0 cap_cmim w=36.5u l=36.5u
vota_in vref_rst ota_inp dc 0 ac 0
xota ota_inp col_loop rd_loop rdref vbp_ptat vdda 0 otter_rst_ota
crd_loop rd_loop 0 0.5p
rrst_loop vtaper rst_loop 500k
crst_loop rst_loop 0 1p
ipd_loop 0 pd_loop dc 0 ac 0
ird_loop 0 rd_loop dc 0 ac 0
irdref 0 rdref dc 0 ac 0

.control
* .noise estimates at fixed bias, not periodic-noise results
set wr_singlescale
set wr_vecnames

op
let pd_v = v(pd)
let col_v = v(col)
let pd_loop_v = v(pd_loop)
let rst_loop_v = v(rst_loop)
let vdd_v = v(vdda)
let follower_gm = @n.xpixel.xfollow.nsg13_hv_nmos[gm]
let follower_id = @n.xpixel.xfollow.nsg13_hv_nmos[ids]
let follower_cox = @n.xpixel.xfollow.nsg13_hv_nmos[lp_cox]
let sink_gm = @n.xcolsrc.xsink.nsg13_hv_nmos[gm]
let filter_r = @n.xcolsrc.xfilter.nr1[r_ac]
let g_end = @n.xpixel_loop.xreset.nsg13_hv_nmos[gds]
let gm_shift = @n.xota.xshift_n.nsg13_hv_pmos[gm]
let g_shift = gm_shift + @n.xota.xshift_n.nsg13_hv_pmos[gds] + @n.xota.xsource_n.nsg13_hv_pmos[gds]
let ota_gm = @n.xota.xinn.nsg13_hv_pmos[gm] * gm_shift / g_shift
let ota_gout = @n.xota.xinn.nsg13_hv_pmos[gds] + @n.xota.xload.nsg13_hv_nmos[gds]
let r_z = @n.xota.xrz.nr1[r_ac]
let hold_c = @c.xhold.xcg.c1[capacitance]
wrdata model_op.dat vdd_v pd_v col_v pd_loop_v rst_loop_v follower_gm follower_id follower_cox sink_gm filter_r g_end ota_gm ota_gout r_z hold_c
* the bench script puts the readings of the az switches and the C_s and C_f units here, by their netlist names
@AMPLIFIER_READINGS@

* pixel block: pd to col, and vbn to col through the source's gate filter
ac dec 20 1 1g
wrdata model_pixel_ac.dat v(pd) v(col)
alter vpd acmag = 0
alter vgate_ac acmag = 1
ac dec 20 1 1g
wrdata model_gate_ac.dat v(col)
alter vgate_ac acmag = 0

* amplifier block: column, vcm and the bias lines to the outputs
alter vcol_amp acmag = 1
ac dec 20 1 1g
wrdata model_amp_ac.dat v(out) v(out_sig) v(xamp.inn)
alter vcol_amp acmag = 0
alter vvcm_ac acmag = 1
ac dec 20 1 1g
wrdata model_vcm_ac.dat v(vcm) v(out_sig)
alter vvcm_ac acmag = 0
alter vbp_ac acmag = 1
ac dec 20 1 1g
wrdata model_vbp_ac.dat v(out_sig)
alter vbp_ac acmag = 0
alter vbn_ac acmag = 1
ac dec 20 1 1g
wrdata model_vbn_ac.dat v(out_sig)
alter vbn_ac acmag = 0

* reset OTA: its input to rd, which refers its noise to the input
alter vota_in acmag = 1
ac dec 20 1 1g
wrdata model_ota_ac.dat v(rd_loop)
alter vota_in acmag = 0

* reset loop: pd and rd capacitance, and the rdref buffer's output impedance, from 1 A injected
alter ipd_loop acmag = 1
ac dec 20 1k 1g
wrdata model_pd_loop_ac.dat v(pd_loop)
alter ipd_loop acmag = 0
alter ird_loop acmag = 1
ac dec 20 1k 1g
wrdata model_rd_loop_ac.dat v(rd_loop)
alter ird_loop acmag = 0
alter irdref acmag = 1
ac dec 20 1 1g
wrdata model_rdref_ac.dat v(rdref)
alter irdref acmag = 0

* device densities, the last argument asks for every device's own
alter vpd acmag = 1
noise v(col) vpd dec 20 1 1g 1
setplot previous
wrdata model_pixel_noise.dat all
alter vpd acmag = 0
noise v(out_sig) vvcm_ac dec 20 1 1g 1
setplot previous
wrdata model_amp_noise.dat all
noise v(rd_loop) vota_in dec 20 1 1g 1
setplot previous
wrdata model_ota_noise.dat all
noise v(rdref) vota_in dec 20 1 1g 1
setplot previous
wrdata model_rdref_noise.dat all

* bias line densities
noise v(vbn) vpd dec 20 1 1g
setplot previous
wrdata model_vbn_noise.dat onoise_spectrum
noise v(vbp) vpd dec 20 1 1g
setplot previous
wrdata model_vbp_noise.dat onoise_spectrum
noise v(vref_rst) vpd dec 20 1 1g
setplot previous
wrdata model_vref_noise.dat onoise_spectrum
.endc
.end
