OTTER-Column row time, dark low-range read in 5 us and in 50 us rows

.include top/otter_column.spice
.include benches/row_driver.spice

* rows start on the clock edges at t0 + n * 50 ns; a long row is 982 cycles
* rows: three short low-range (the third measured), two short high-range (the second measured),
* then long rows in the high, high, low and high range (the last two measured)
.param t0=175n short=5u long=49.1u
.param t_low_short={t0+2*short} t_high_short={t0+4*short}
.param t_low_long={t0+5*short+2*long} t_high_long={t0+5*short+3*long}

* supplies, the column's own and the bench's
vdda vdda 0 {vdd}
vdd_l vdd_l 0 {vdd_logic}
vdrv vdrv 0 {vdd}
vdrv_l vdrv_l 0 {vdd_logic}

* references
iibias vdda ibias 1u
vpix vpix_src 0 1.75
rpix vpix_src vpix_rst 1k
vvcm vcm_src 0 1.6
rvcm vcm_src vcm 1k

* column under test and its loads, no light
xcol pd rd rst sel col out_ref out_sig az_l hold_ref_l hold_sig_l range_l
+ ibias vpix_rst vcm vtaper vdda vdd_l 0 otter_column
cpd pd 0 8f
xccol col 0 cap_cmim w=36.5u l=36.5u
xcrd rd 0 cap_cmim w=18.25u l=18.25u
xcref out_ref 0 cap_cmim w=25.82u l=25.82u
xcsig out_sig 0 cap_cmim w=25.82u l=25.82u

* pd set to one bench level across the deselect before each measured row
* the switch closes after the previous hold_sig opens and opens before az does, at both lengths
vpd_set pd_set 0 1.75
xset_n pd_set set_n pd 0 sg13_hv_nmos w=1u l=0.6u ng=1
xset_p pd_set set_p pd vdrv sg13_hv_pmos w=1u l=0.5u ng=1
vset_n set_n 0 pwl(0 0
+ {t_low_short-175n} 0 {t_low_short-155n} {vdd} {t_low_short+200n} {vdd} {t_low_short+220n} 0
+ {t_high_short-175n} 0 {t_high_short-155n} {vdd} {t_high_short+200n} {vdd} {t_high_short+220n} 0
+ {t_low_long-175n} 0 {t_low_long-155n} {vdd} {t_low_long+200n} {vdd} {t_low_long+220n} 0
+ {t_high_long-175n} 0 {t_high_long-155n} {vdd} {t_high_long+200n} {vdd} {t_high_long+220n} 0)
vset_p set_p 0 pwl(0 {vdd}
+ {t_low_short-175n} {vdd} {t_low_short-155n} 0 {t_low_short+200n} 0 {t_low_short+220n} {vdd}
+ {t_high_short-175n} {vdd} {t_high_short-155n} 0 {t_high_short+200n} 0 {t_high_short+220n} {vdd}
+ {t_low_long-175n} {vdd} {t_low_long-155n} 0 {t_low_long+200n} 0 {t_low_long+220n} {vdd}
+ {t_high_long-175n} {vdd} {t_high_long-155n} 0 {t_high_long+200n} 0 {t_high_long+220n} {vdd})

* sequencer inputs, changed half a cycle away from the clock edges
* the clock is a sine squared by the bridge, because buffered 1 ns edges would set the time step over 160 us of rows
* the 10 ns step of the tran line keeps five points on each period
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 85n 0 86n {vdd_logic})
vstart start_a 0 pwl(0 0 135n 0 136n {vdd_logic} {t_high_long+1u} {vdd_logic} {t_high_long+1u+1n} 0)
vlong long_a 0 pwl(0 0 {t0+22.5u+25n} 0 {t0+22.5u+26n} {vdd_logic})
vrange range_a 0 pwl(0 0 {t0+12.5u+25n} 0 {t0+12.5u+26n} {vdd_logic}
+ {t_low_long-24.5u} {vdd_logic} {t_low_long-24.5u+1n} 0 {t_high_long-24.5u} 0 {t_high_long-24.5u+1n} {vdd_logic})

* power-on hold, released before rst_n
* the operating point is solved in a hard reset with az closed and both holds tracking,
* because pd and the hold capacitors float in the sequencer's safe state
vhold_on hold_on 0 pwl(0 {vdd_logic} 40n {vdd_logic} 41n 0)

.include benches/sequencer.spice
xrow row_sel_l row_rst_l row_taper_l sel rst vtaper vdrv vdrv_l 0 otter_row_driver

* KLU, because the default sparse solver lets the floating hold nodes wander in a valid window
.options klu

.control
save v(out_ref) v(out_sig) v(valid_a) v(range_hi_a)
tran 10n 221u

* reads averaged over the valid windows after the measured rows, failed where they drift by more than 0.2 mV
let held = v(out_ref) - v(out_sig)
let t_low_short = -1
let t_high_short = -1
let t_low_long = -1
let t_high_long = -1
meas tran t_low_short when v(valid_a)=0.6 rise=3
meas tran t_high_short when v(valid_a)=0.6 rise=5
meas tran t_low_long when v(valid_a)=0.6 rise=8
meas tran t_high_long when v(valid_a)=0.6 rise=9

* a missed crossing leaves the -1 above, a wrong row shows as a time off the table
let late = abs(t_low_short - 15.075e-6) + abs(t_high_short - 25.075e-6)
let late = late + abs(t_low_long - 171.475e-6) + abs(t_high_long - 220.575e-6)
if late > 100e-9
  echo "row_time: valid windows not found where the rows put them"
else
  let read_low_short = 1e3
  let top_low_short = 1e3
  let bottom_low_short = -1e3
  let read_high_short = 1e3
  let top_high_short = 1e3
  let bottom_high_short = -1e3
  let read_low_long = 1e3
  let top_low_long = 1e3
  let bottom_low_long = -1e3
  let read_high_long = 1e3
  let top_high_long = 1e3
  let bottom_high_long = -1e3
  let range_low_short = 1
  let range_high_short = 0
  let range_low_long = 1
  let range_high_long = 0
  let from = t_low_short + 20e-9
  let to = t_low_short + 380e-9
  meas tran read_low_short avg held from=$&from to=$&to
  meas tran top_low_short max held from=$&from to=$&to
  meas tran bottom_low_short min held from=$&from to=$&to
  meas tran range_low_short find v(range_hi_a) at=$&from
  let from = t_high_short + 20e-9
  let to = t_high_short + 380e-9
  meas tran read_high_short avg held from=$&from to=$&to
  meas tran top_high_short max held from=$&from to=$&to
  meas tran bottom_high_short min held from=$&from to=$&to
  meas tran range_high_short find v(range_hi_a) at=$&from
  let from = t_low_long + 20e-9
  let to = t_low_long + 380e-9
  meas tran read_low_long avg held from=$&from to=$&to
  meas tran top_low_long max held from=$&from to=$&to
  meas tran bottom_low_long min held from=$&from to=$&to
  meas tran range_low_long find v(range_hi_a) at=$&from
  let from = t_high_long + 20e-9
  let to = t_high_long + 380e-9
  meas tran read_high_long avg held from=$&from to=$&to
  meas tran top_high_long max held from=$&from to=$&to
  meas tran bottom_high_long min held from=$&from to=$&to
  meas tran range_high_long find v(range_hi_a) at=$&from
  let reads_ok = abs(read_low_short) lt 10 and abs(read_high_short) lt 10
  let reads_ok = reads_ok and abs(read_low_long) lt 10 and abs(read_high_long) lt 10
  let ranges_ok = range_low_short lt 0.3 and range_low_long lt 0.3
  let ranges_ok = ranges_ok and range_high_short gt 0.9 and range_high_long gt 0.9
  let drift_mv = 1000 * (top_low_short - bottom_low_short)
  let next_mv = 1000 * (top_high_short - bottom_high_short)
  if next_mv > drift_mv
    let drift_mv = next_mv
  end
  let next_mv = 1000 * (top_low_long - bottom_low_long)
  if next_mv > drift_mv
    let drift_mv = next_mv
  end
  let next_mv = 1000 * (top_high_long - bottom_high_long)
  if next_mv > drift_mv
    let drift_mv = next_mv
  end
  if drift_mv > 0.2
    echo "row_time: a held read drifts by more than 0.2 mV in its valid window"
    let reads_ok = 0
  end
  if reads_ok and ranges_ok
    let dark_shift_mv = 1000 * abs(read_low_long - read_low_short)
    let dark_shift_high_mv = 1000 * abs(read_high_long - read_high_short)
    print read_low_short read_low_long read_high_short read_high_long dark_shift_mv dark_shift_high_mv drift_mv
  else
    echo "row_time: a read is missing or not in its range"
  end
end
.endc
.end
