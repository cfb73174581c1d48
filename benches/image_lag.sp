OTTER-Column image lag, dark low-range reads after a row with the light on through its reset

.include top/otter_column.spice
.include benches/row_driver.spice

* rows start on the clock edges at t0 + n * 5 us, all in the low range
* rows 0 to 2 dark, row 3 the dark reference, row 4 bright, rows 5 and 6 dark
.param t0=175n row=5u
.param t_bright={t0+4*row}

* 9.3 pA moves the pixel node by the 0.5 V low range in a 1 ms frame
.param i_light=9.3p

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

* column under test and its loads
xcol pd rd rst sel col out_ref out_sig az_l hold_ref_l hold_sig_l range_l
+ ibias vpix_rst vcm vtaper vdda vdd_l 0 otter_column
cpd pd 0 8f
xccol col 0 cap_cmim w=36.5u l=36.5u
xcrd rd 0 cap_cmim w=18.25u l=18.25u
xcref out_ref 0 cap_cmim w=25.82u l=25.82u
xcsig out_sig 0 cap_cmim w=25.82u l=25.82u

* light on the bright row, from the deselect before it until rst has left vtaper about 3.81 us into the row
iph pd 0 pwl(0 0 {t_bright-150n} 0 {t_bright-130n} {i_light} {t_bright+3.82u} {i_light} {t_bright+3.84u} 0)

* sequencer inputs, changed half a cycle away from the clock edges
* the clock is a sine squared by the bridge, because buffered 1 ns edges would set the time step over 35 us of rows
* the 10 ns step of the tran line keeps five points on each period
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 85n 0 86n {vdd_logic})
vstart start_a 0 pwl(0 0 135n 0 136n {vdd_logic} {t0+6*row+4u+25n} {vdd_logic} {t0+6*row+4u+26n} 0)
vlong long_a 0 0
vrange range_a 0 0

* power-on hold, released before rst_n
* the operating point is solved in a hard reset with az closed and both holds tracking,
* because pd and the hold capacitors float in the sequencer's safe state
vhold_on hold_on 0 pwl(0 {vdd_logic} 40n {vdd_logic} 41n 0)

.include benches/sequencer.spice
xrow row_sel_l row_rst_l row_taper_l sel rst vtaper vdrv vdrv_l 0 otter_row_driver

* KLU, because the default sparse solver lets the floating hold nodes wander in a valid window
.options klu

.control
save v(out_ref) v(out_sig) v(valid_a) v(range_hi_a) v(pd) v(rst) v(vtaper)
tran 10n 35.5u
let held = v(out_ref) - v(out_sig)

* reads of rows 2 to 6 averaged over their valid windows, failed where they drift by more than 0.2 mV
* a missed crossing or measure leaves its sentinel, and a wrong row shows as a window away from its time
let reads = vector(5)
let drift_mv = 0
let reads_ok = 1
let index = 0
while index < 5
  let rise = index + 3
  let expected = 175e-9 + (index + 2) * 5e-6 + 4.9e-6
  let valid_rise = -1
  meas tran valid_rise when v(valid_a)=0.6 rise=$&rise
  if abs(valid_rise - expected) > 100e-9
    echo "image_lag: valid window $&rise not found where the rows put it"
    let reads_ok = 0
  else
    let from = valid_rise + 20e-9
    let to = valid_rise + 380e-9
    let read = 1e3
    let top = 1e3
    let bottom = -1e3
    let range_hi = 1
    meas tran read avg held from=$&from to=$&to
    meas tran top max held from=$&from to=$&to
    meas tran bottom min held from=$&from to=$&to
    meas tran range_hi find v(range_hi_a) at=$&from
    if abs(read) > 10 or abs(top) > 10 or abs(bottom) > 10 or range_hi > 0.3
      echo "image_lag: read $&rise is missing or not in the low range"
      let reads_ok = 0
    end
    if 1000 * (top - bottom) > drift_mv
      let drift_mv = 1000 * (top - bottom)
    end
    let reads[index] = read
  end
  let index = index + 1
end
if drift_mv > 0.2
  echo "image_lag: a held read drifts by more than 0.2 mV in its valid window"
  let reads_ok = 0
end

* pd at the end of the taper, bright row against the reference row, while rst still sits at vtaper
let at_dark = 175e-9 + 3 * 5e-6 + 3.79e-6
let at_bright = 175e-9 + 4 * 5e-6 + 3.79e-6
let light_off = 175e-9 + 4 * 5e-6 + 3.82e-6
let pd_dark = -1
let pd_bright = -1
let rst_dark = -1
let rst_bright = -1
let rst_light_off = 10
let taper_dark = 10
let taper_bright = 10
meas tran pd_dark find v(pd) at=$&at_dark
meas tran pd_bright find v(pd) at=$&at_bright
meas tran rst_dark find v(rst) at=$&at_dark
meas tran rst_bright find v(rst) at=$&at_bright
meas tran taper_dark find v(vtaper) at=$&at_dark
meas tran taper_bright find v(vtaper) at=$&at_bright
meas tran rst_light_off find v(rst) at=$&light_off
if pd_dark < 0.5 or pd_bright < 0.5
  echo "image_lag: pd at the end of the taper is missing"
  let reads_ok = 0
end
if abs(rst_dark - taper_dark) > 20e-3 or abs(rst_bright - taper_bright) > 20e-3
  echo "image_lag: rst is not at vtaper where pd is taken"
  let reads_ok = 0
end
if rst_light_off > taper_bright - 0.3
  echo "image_lag: the light goes off before rst leaves vtaper"
  let reads_ok = 0
end

* the reference read must repeat the dark read before it
if reads_ok
  if 1000 * abs(reads[1] - reads[0]) > 0.05
    echo "image_lag: the dark reads have not settled by the reference row"
    let reads_ok = 0
  end
end

if reads_ok
  let read_reference_mv = 1000 * reads[1]
  let settle_mv = 1000 * abs(reads[1] - reads[0])
  let image_lag_mv = 1000 * abs(reads[3] - reads[1])
  let second_lag_mv = 1000 * abs(reads[4] - reads[1])
  let pd_shift_mv = 1000 * (pd_bright - pd_dark)
  print read_reference_mv settle_mv image_lag_mv second_lag_mv pd_shift_mv drift_mv
else
  echo "image_lag: no figures"
end
.endc
.end
