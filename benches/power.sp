OTTER-Column supply current of each block at its operating point in a read

* one supply source for each block, all at vdda
vbias_supply vdda_bias 0 {vdd}
vpixel_supply vdda_pixel 0 {vdd}
vota_supply vdda_ota 0 {vdd}
vamp_supply vdda_amp 0 {vdd}
vhold_supply vdda_hold 0 {vdd}
vshift_supply vdda_shift 0 {vdd}

* references
ibias vdda_bias ibias 1u
vpix vpix_src 0 1.75
rpix vpix_src vpix_rst 1k
vvcm vcm_src 0 1.6
rvcm vcm_src vcm 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda_bias 0 otter_bias

* pixel selected at the end of the taper, with the column source and the reset ota in the loop
cpd pd 0 8f
xpixel pd rd rst sel col vdda_pixel 0 otter_pixel
xcolsrc col vbn startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u
vsel sel_src 0 {vdd}
rsel sel_src sel 9k
rrst vtaper rst 500k
xota vref_rst col rd rdref vbp_ptat vdda_ota 0 otter_rst_ota
xcrd rd 0 cap_cmim w=18.25u l=18.25u

* amplifier in auto-zero and the hold stage tracking, whose static currents are those of the amplifying phase
vaz az_src 0 {vdd}
raz az_src az 1k
vaz_b az_b_src 0 0
raz_b az_b_src az_b 1k
vrange range_src 0 {vdd}
rrange range_src range 1k
vrange_b range_b_src 0 0
rrange_b range_b_src range_b 1k
xamp col out vcm az az_b range range_b vbn vbp vcasn vcasp vdda_amp 0 otter_dsamp
xhold out out_ref out_sig az az_b az az_b vbp vdda_hold 0 otter_hold
xcref out_ref 0 cap_cmim w=25.82u l=25.82u
xcsig out_sig 0 cap_cmim w=25.82u l=25.82u

* one level shifter at rest, its input from a kit inverter at the logic supply
vdd_l vdd_l 0 {vdd_logic}
vshift_in shift_in_src 0 {vdd_logic}
rshift_in shift_in_src shift_in 1k
xshift_inv shift_in_b shift_in vdd_l 0 sg13g2_inv_2
xshift shift_in shift_in_b shift_out shift_out_b vdda_shift 0 otter_lvlshift

.control
op
let bias_uw = -1e6 * v(vdda_bias) * i(vbias_supply)
let pixel_uw = -1e6 * v(vdda_pixel) * i(vpixel_supply)
let ota_uw = -1e6 * v(vdda_ota) * i(vota_supply)
let amp_uw = -1e6 * v(vdda_amp) * i(vamp_supply)
let hold_uw = -1e6 * v(vdda_hold) * i(vhold_supply)
let shifter_uw = -1e6 * v(vdda_shift) * i(vshift_supply)
let static_uw = bias_uw + pixel_uw + ota_uw + amp_uw + hold_uw + 4 * shifter_uw
let pd_v = v(pd)
let out_v = v(out)
print bias_uw pixel_uw ota_uw amp_uw hold_uw shifter_uw static_uw pd_v out_v
.endc
.end
