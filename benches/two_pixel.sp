OTTER-Column two pixels on one column, dark low-range reads in 5 us and 50 us rows

.include top/otter_column.spice
.include benches/row_driver.spice

* rows start on the clock edges at t0 + n * 50 ns; a long row is 982 cycles
* pixels a and b alternate, four 5 us rows and then four 50 us rows, the last two of each length measured
.param t0=175n short=5u long=49.1u
.param t_long0={t0+4*short}
.param t_short_a={t0+2*short} t_short_b={t0+3*short}
.param t_long_a={t_long0+2*long} t_long_b={t_long0+3*long}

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

* column under test with pixel a and its loads, no light
xcol pd_a rd rst_a sel_a col out_ref out_sig az_l hold_ref_l hold_sig_l range_l
+ ibias vpix_rst vcm vtaper vdda vdd_l 0 otter_column
cpd_a pd_a 0 8f
xccol col 0 cap_cmim w=36.5u l=36.5u
xcrd rd 0 cap_cmim w=18.25u l=18.25u
xcref out_ref 0 cap_cmim w=25.82u l=25.82u
xcsig out_sig 0 cap_cmim w=25.82u l=25.82u

* pixel b on the same column and reset drain
* voffset stands for a follower whose vgs is 20 mV higher, so its pd settles about 20 mV higher
xpixel_b pd_b rd rst_b sel_b col_b vdda 0 otter_pixel
voffset col_b col dc 20m
cpd_b pd_b 0 8f

* each pd set to one bench level across the deselect before its measured rows
* pd_b is also held at it for the operating point, which is solved with pixel a alone in reset
* a switch closes after the previous hold_sig opens and opens well before hold_ref does, at both lengths
vpd_set pd_set 0 1.75
xset_a_n pd_set set_a_n pd_a 0 sg13_hv_nmos w=1u l=0.6u ng=1
xset_a_p pd_set set_a_p pd_a vdrv sg13_hv_pmos w=1u l=0.5u ng=1
xset_b_n pd_set set_b_n pd_b 0 sg13_hv_nmos w=1u l=0.6u ng=1
xset_b_p pd_set set_b_p pd_b vdrv sg13_hv_pmos w=1u l=0.5u ng=1
vset_a_n set_a_n 0 pwl(0 0
+ {t_short_a-175n} 0 {t_short_a-155n} {vdd} {t_short_a+200n} {vdd} {t_short_a+220n} 0
+ {t_long_a-175n} 0 {t_long_a-155n} {vdd} {t_long_a+200n} {vdd} {t_long_a+220n} 0)
vset_a_p set_a_p 0 pwl(0 {vdd}
+ {t_short_a-175n} {vdd} {t_short_a-155n} 0 {t_short_a+200n} 0 {t_short_a+220n} {vdd}
+ {t_long_a-175n} {vdd} {t_long_a-155n} 0 {t_long_a+200n} 0 {t_long_a+220n} {vdd})
vset_b_n set_b_n 0 pwl(0 {vdd} 100n {vdd} 120n 0
+ {t_short_b-175n} 0 {t_short_b-155n} {vdd} {t_short_b+200n} {vdd} {t_short_b+220n} 0
+ {t_long_b-175n} 0 {t_long_b-155n} {vdd} {t_long_b+200n} {vdd} {t_long_b+220n} 0)
vset_b_p set_b_p 0 pwl(0 0 100n 0 120n {vdd}
+ {t_short_b-175n} {vdd} {t_short_b-155n} 0 {t_short_b+200n} 0 {t_short_b+220n} {vdd}
+ {t_long_b-175n} {vdd} {t_long_b-155n} 0 {t_long_b+200n} 0 {t_long_b+220n} {vdd})

* sequencer inputs, changed half a cycle away from the clock edges
* the clock is a sine squared by the bridge, because buffered 1 ns edges would set the time step over 220 us of rows
* the 10 ns step of the tran line keeps five points on each period
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 85n 0 86n {vdd_logic})
vstart start_a 0 pwl(0 0 135n 0 136n {vdd_logic} {t_long_b+1u} {vdd_logic} {t_long_b+1u+1n} 0)
vlong long_a 0 pwl(0 0 {t_long0-2.5u+25n} 0 {t_long0-2.5u+26n} {vdd_logic})
vrange range_a 0 0

* power-on hold, released before rst_n
* the operating point is solved in a hard reset with az closed and both holds tracking,
* because pd and the hold capacitors float in the sequencer's safe state
vhold_on hold_on 0 pwl(0 {vdd_logic} 40n {vdd_logic} 41n 0)

.include benches/sequencer.spice

* row address, pixel a in even rows and b in odd rows, changed in the deselect 50 ns before each row
vrow_a row_a 0 pwl(0 {vdd_logic}
+ {t0+short-50n} {vdd_logic} {t0+short-49n} 0 {t0+2*short-50n} 0 {t0+2*short-49n} {vdd_logic}
+ {t0+3*short-50n} {vdd_logic} {t0+3*short-49n} 0 {t_long0-50n} 0 {t_long0-49n} {vdd_logic}
+ {t_long0+long-50n} {vdd_logic} {t_long0+long-49n} 0 {t_long0+2*long-50n} 0 {t_long0+2*long-49n} {vdd_logic}
+ {t_long0+3*long-50n} {vdd_logic} {t_long0+3*long-49n} 0)
xrow_b_inv row_b row_a vdrv_l 0 sg13g2_inv_2
xsel_a row_sel_a_l row_sel_l row_a vdrv_l 0 sg13g2_and2_1
xrst_a row_rst_a_l row_rst_l row_a vdrv_l 0 sg13g2_and2_1
xtaper_a row_taper_a_l row_taper_l row_a vdrv_l 0 sg13g2_and2_1
xsel_b row_sel_b_l row_sel_l row_b vdrv_l 0 sg13g2_and2_1
xrst_b row_rst_b_l row_rst_l row_b vdrv_l 0 sg13g2_and2_1
xtaper_b row_taper_b_l row_taper_l row_b vdrv_l 0 sg13g2_and2_1
xrow_a row_sel_a_l row_rst_a_l row_taper_a_l sel_a rst_a vtaper vdrv vdrv_l 0 otter_row_driver
xrow_b row_sel_b_l row_rst_b_l row_taper_b_l sel_b rst_b vtaper vdrv vdrv_l 0 otter_row_driver

* KLU, because the default sparse solver lets the floating hold nodes wander in a valid window
.options klu

.control
save v(out_ref) v(out_sig) v(valid_a) v(range_hi_a) v(row_a)
tran 10n 216u

* reads 100 ns into the valid windows after the measured rows, the third, fourth, seventh and eighth
* a missed crossing leaves the -1 below, a wrong row shows as a time off the table or the other pixel's address
let held = v(out_ref) - v(out_sig)
let failed = 0

let t_short_a = -1
meas tran t_short_a when v(valid_a)=0.6 rise=3
if abs(t_short_a - 15.075e-6) > 100e-9
  echo "two_pixel: valid window of read short_a not found where the rows put it"
  let failed = 1
else
  let read_short_a = 1e3
  let range_short_a = 1
  let address_short_a = -1
  let at = t_short_a + 100e-9
  let row_at = t_short_a - 1e-6
  meas tran read_short_a find held at=$&at
  meas tran range_short_a find v(range_hi_a) at=$&at
  meas tran address_short_a find v(row_a) at=$&row_at
  if read_short_a > 10 | range_short_a > 0.3 | address_short_a < 0.6
    echo "two_pixel: read short_a is missing, not in the low range or not from pixel a"
    let failed = 1
  end
end

let t_short_b = -1
meas tran t_short_b when v(valid_a)=0.6 rise=4
if abs(t_short_b - 20.075e-6) > 100e-9
  echo "two_pixel: valid window of read short_b not found where the rows put it"
  let failed = 1
else
  let read_short_b = 1e3
  let range_short_b = 1
  let address_short_b = -1
  let at = t_short_b + 100e-9
  let row_at = t_short_b - 1e-6
  meas tran read_short_b find held at=$&at
  meas tran range_short_b find v(range_hi_a) at=$&at
  meas tran address_short_b find v(row_a) at=$&row_at
  if read_short_b > 10 | range_short_b > 0.3 | address_short_b > 0.6 | address_short_b < -0.5
    echo "two_pixel: read short_b is missing, not in the low range or not from pixel b"
    let failed = 1
  end
end

let t_long_a = -1
meas tran t_long_a when v(valid_a)=0.6 rise=7
if abs(t_long_a - 166.475e-6) > 100e-9
  echo "two_pixel: valid window of read long_a not found where the rows put it"
  let failed = 1
else
  let read_long_a = 1e3
  let range_long_a = 1
  let address_long_a = -1
  let at = t_long_a + 100e-9
  let row_at = t_long_a - 1e-6
  meas tran read_long_a find held at=$&at
  meas tran range_long_a find v(range_hi_a) at=$&at
  meas tran address_long_a find v(row_a) at=$&row_at
  if read_long_a > 10 | range_long_a > 0.3 | address_long_a < 0.6
    echo "two_pixel: read long_a is missing, not in the low range or not from pixel a"
    let failed = 1
  end
end

let t_long_b = -1
meas tran t_long_b when v(valid_a)=0.6 rise=8
if abs(t_long_b - 215.575e-6) > 100e-9
  echo "two_pixel: valid window of read long_b not found where the rows put it"
  let failed = 1
else
  let read_long_b = 1e3
  let range_long_b = 1
  let address_long_b = -1
  let at = t_long_b + 100e-9
  let row_at = t_long_b - 1e-6
  meas tran read_long_b find held at=$&at
  meas tran range_long_b find v(range_hi_a) at=$&at
  meas tran address_long_b find v(row_a) at=$&row_at
  if read_long_b > 10 | range_long_b > 0.3 | address_long_b > 0.6 | address_long_b < -0.5
    echo "two_pixel: read long_b is missing, not in the low range or not from pixel b"
    let failed = 1
  end
end

if failed = 0
  let shift_a_mv = 1000 * abs(read_long_a - read_short_a)
  let shift_b_mv = 1000 * abs(read_long_b - read_short_b)
  let dark_shift_mv = shift_a_mv
  if shift_b_mv > shift_a_mv
    let dark_shift_mv = shift_b_mv
  end
  print read_short_a read_short_b read_long_a read_long_b shift_a_mv shift_b_mv dark_shift_mv
end
.endc
.end
