OTTER-Column readout-chain gain, bright, dark and bright rows in each range

vdda vdda 0 {vdd}
ibias 0 ibias 1u
vpix_rst pix_rst_src 0 1.75
rpix_rst pix_rst_src vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias
vvcm vcm_src 0 1.6
rvcm vcm_src vcm 1k

* pixel follower as 10 kohm behind the column levels
* six 5 us rows from 1 us, three in the high range and three in the low range
* each row holds its signal level until cycle 15, the reset level 20 mV high until cycle 76, then the final reset level
vcol col_src 0 pwl(
+ 0 0.525 750n 0.525 770n 0.77 3.8u 0.77 3.82u 0.75
+ 5u 0.75 5.02u 0.725 5.75u 0.725 5.77u 0.77 8.8u 0.77 8.82u 0.75
+ 10u 0.75 10.02u 0.525 10.75u 0.525 10.77u 0.77 13.8u 0.77 13.82u 0.75
+ 15u 0.75 15.02u 0.3 15.75u 0.3 15.77u 0.77 18.8u 0.77 18.82u 0.75
+ 20u 0.75 20.02u 0.7 20.75u 0.7 20.77u 0.77 23.8u 0.77 23.82u 0.75
+ 25u 0.75 25.02u 0.3 25.75u 0.3 25.77u 0.77 28.8u 0.77 28.82u 0.75) td=1u
rcol col_src col 10k
xcolsrc col vbn startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u

* phases at vdd_logic with 1 ns edges, through kit cells and otter_lvlshift
* az closed for cycles 0 to 4, hold_ref tracks 6 to 13, hold_sig 14 to 96
* hold_ref opens at cycle 13, not 14, because otter_lvlshift's falling output lags its
* rising one by about 13 ns, and hold_sig's stale charge would otherwise reach held_ref
vdd_l vdd_l 0 {vdd_logic}
vaz az_l 0 pwl(0 {vdd_logic} 200n {vdd_logic} 201n 0 4999n 0 5000n {vdd_logic}) r=0 td=1u
vhold_ref hold_ref_l 0 pwl(0 0 300n 0 301n {vdd_logic} 650n {vdd_logic} 651n 0 5000n 0) r=0 td=1u
vhold_sig hold_sig_l 0 pwl(0 0 700n 0 701n {vdd_logic} 4800n {vdd_logic} 4801n 0 5000n 0) r=0 td=1u
vrange range_l 0 pwl(0 {vdd_logic} 16u {vdd_logic} 16.001u 0)
xaz_buf az_in az_l vdd_l 0 sg13g2_buf_2
xaz_inv az_in_b az_l vdd_l 0 sg13g2_inv_2
xaz_ls az_in az_in_b az az_b vdda 0 otter_lvlshift
xhold_ref_buf hold_ref_in hold_ref_l vdd_l 0 sg13g2_buf_2
xhold_ref_inv hold_ref_in_b hold_ref_l vdd_l 0 sg13g2_inv_2
xhold_ref_ls hold_ref_in hold_ref_in_b hold_ref hold_ref_b vdda 0 otter_lvlshift
xhold_sig_buf hold_sig_in hold_sig_l vdd_l 0 sg13g2_buf_2
xhold_sig_inv hold_sig_in_b hold_sig_l vdd_l 0 sg13g2_inv_2
xhold_sig_ls hold_sig_in hold_sig_in_b hold_sig hold_sig_b vdda 0 otter_lvlshift
xrange_buf range_in range_l vdd_l 0 sg13g2_buf_2
xrange_inv range_in_b range_l vdd_l 0 sg13g2_inv_2
xrange_ls range_in range_in_b range range_b vdda 0 otter_lvlshift

xamp col out vcm az az_b range range_b vbn vbp vcasn vcasp vdda 0 otter_dsamp
xhold out out_ref out_sig hold_ref hold_ref_b hold_sig hold_sig_b vbp vdda 0 otter_hold
cload_ref out_ref 0 1p
cload_sig out_sig 0 1p

* both hold capacitors are open at t = 0, so the operating point needs their charge
* and, at ss_cold, a first guess of the amplifier output to converge
.ic v(xhold.held_ref)=1.6 v(xhold.held_sig)=1.6
.nodeset v(out)=1.6

.control
tran 5n 31u
let held_difference = v(out_ref) - v(out_sig)

* sentinels catch a failed measure, which would keep an old value
let unset = -1e6
let column_step = vector(6)
let held_step = vector(6)
let index = 0
while index < 6
  let start = 1e-6 + 5e-6 * index
  let signal_time = start + 550e-9
  let reset_time = start + 4750e-9
  let held_time = start + 4950e-9
  let signal_level = unset
  let reset_level = unset
  let difference = unset
  meas tran signal_level find v(col) at=$&signal_time
  meas tran reset_level find v(col) at=$&reset_time
  meas tran difference find held_difference at=$&held_time
  if signal_level = unset or reset_level = unset or difference = unset
    echo "gain: a measure failed in row $&index"
    quit 1
  end
  let column_step[index] = reset_level - signal_level
  let held_step[index] = difference
  let index = index + 1
end

let high = (held_step[2] - held_step[1]) / (column_step[2] - column_step[1])
let low = (held_step[5] - held_step[4]) / (column_step[5] - column_step[4])
let offset_mv = 1000 * (held_step[1] - high * column_step[1])
print high low offset_mv
.endc
.end
