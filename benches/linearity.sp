OTTER-Column linearity, low range over 11 exposures

.include top/otter_column.spice
.include benches/row_driver.spice

* rows start on the clock edges at t0 + n * 50 ns
.param t0=175n row=5u
* i_full takes pd down by the low range's 0.5 V at tt, on the pixel node's 14.1 fF
.param i_full=64n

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

* two dark priming rows, then exposures of 0 to 10 tenths of i_full in the deselect before each row
* vlight carries the photocurrent, so that the charge of each exposure is read back
vlight pd light dc 0
iph light 0 pwl(0 0
+ {t0+2*row-150n} 0 {t0+2*row-130n} {0*i_full} {t0+2*row-40n} {0*i_full} {t0+2*row-20n} 0
+ {t0+3*row-150n} 0 {t0+3*row-130n} {0.1*i_full} {t0+3*row-40n} {0.1*i_full} {t0+3*row-20n} 0
+ {t0+4*row-150n} 0 {t0+4*row-130n} {0.2*i_full} {t0+4*row-40n} {0.2*i_full} {t0+4*row-20n} 0
+ {t0+5*row-150n} 0 {t0+5*row-130n} {0.3*i_full} {t0+5*row-40n} {0.3*i_full} {t0+5*row-20n} 0
+ {t0+6*row-150n} 0 {t0+6*row-130n} {0.4*i_full} {t0+6*row-40n} {0.4*i_full} {t0+6*row-20n} 0
+ {t0+7*row-150n} 0 {t0+7*row-130n} {0.5*i_full} {t0+7*row-40n} {0.5*i_full} {t0+7*row-20n} 0
+ {t0+8*row-150n} 0 {t0+8*row-130n} {0.6*i_full} {t0+8*row-40n} {0.6*i_full} {t0+8*row-20n} 0
+ {t0+9*row-150n} 0 {t0+9*row-130n} {0.7*i_full} {t0+9*row-40n} {0.7*i_full} {t0+9*row-20n} 0
+ {t0+10*row-150n} 0 {t0+10*row-130n} {0.8*i_full} {t0+10*row-40n} {0.8*i_full} {t0+10*row-20n} 0
+ {t0+11*row-150n} 0 {t0+11*row-130n} {0.9*i_full} {t0+11*row-40n} {0.9*i_full} {t0+11*row-20n} 0
+ {t0+12*row-150n} 0 {t0+12*row-130n} {1*i_full} {t0+12*row-40n} {1*i_full} {t0+12*row-20n} 0)

* sequencer inputs, changed half a cycle away from the clock edges
* the clock is a sine squared by the bridge, because buffered 1 ns edges would set the time step over 65 us of rows
* the 10 ns step of the tran line keeps five points on each period
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 85n 0 86n {vdd_logic})
vstart start_a 0 pwl(0 0 135n 0 136n {vdd_logic} {t0+12*row+1u} {vdd_logic} {t0+12*row+1u+1n} 0)
vlong long_a 0 0
vrange range_a 0 0

* power-on hold, released before rst_n
* the operating point is solved in a hard reset with az closed and both holds tracking,
* because pd and the hold capacitors float in the sequencer's safe state
vhold_on hold_on 0 pwl(0 {vdd_logic} 40n {vdd_logic} 41n 0)

.include benches/sequencer.spice
xrow row_sel_l row_rst_l row_taper_l sel rst vtaper vdrv vdrv_l 0 otter_row_driver

* KLU solves the floating hold nodes to within 0.1 mV, where the default sparse solver let them
* wander by up to 30 mV in a valid window at ss, 3.6 V
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(out_ref) v(out_sig) v(col) v(pd) v(row_sel_l) v(hold_ref_l) v(hold_sig_l) v(valid_a) v(range_l) i(vlight)
tran 10n 65.6u
let held = v(out_ref) - v(out_sig)
let col = v(col)
let pd = v(pd)
let row_sel_l = v(row_sel_l)
let hold_ref_l = v(hold_ref_l)
let hold_sig_l = v(hold_sig_l)
let valid_a = v(valid_a)
let range_l = v(range_l)
let light = i(vlight)
wrdata linearity.dat held col pd row_sel_l hold_ref_l hold_sig_l valid_a range_l light
.endc
.end
