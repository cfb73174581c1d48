OTTER-Column frame, whole column with its sequencer

.include top/otter_column.spice
.include benches/row_driver.spice

.param t0=175n row=5u
.param i_hi=20n i_lo=40n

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

* exposures between rows: two dark priming rows, then bright, dark, bright high and low
iph pd 0 pwl(0 0
+ {t0+2*row-150n} 0 {t0+2*row-130n} {i_hi} {t0+2*row-40n} {i_hi} {t0+2*row-20n} 0
+ {t0+4*row-150n} 0 {t0+4*row-130n} {i_hi} {t0+4*row-40n} {i_hi} {t0+4*row-20n} 0
+ {t0+5*row-150n} 0 {t0+5*row-130n} {i_lo} {t0+5*row-40n} {i_lo} {t0+5*row-20n} 0
+ {t0+7*row-150n} 0 {t0+7*row-130n} {i_lo} {t0+7*row-40n} {i_lo} {t0+7*row-20n} 0)

* sequencer inputs, changed half a cycle away from the clock edges
* the clock is a sine squared by the bridge, because buffered 1 ns edges would set the time step over 40 us of rows
* the 10 ns step of the tran line keeps five points on each period
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 85n 0 86n {vdd_logic})
vstart start_a 0 pwl(0 0 135n 0 136n {vdd_logic} {t0+36u+25n} {vdd_logic} {t0+36u+26n} 0)
vlong long_a 0 0
vrange range_a 0 pwl(0 {vdd_logic} {t0+22.5u+25n} {vdd_logic} {t0+22.5u+26n} 0)

* power-on hold, released before rst_n
* the operating point is solved in a hard reset with az closed and both holds tracking,
* because pd and the hold capacitors float in the sequencer's safe state
vhold_on hold_on 0 pwl(0 {vdd_logic} 40n {vdd_logic} 41n 0)

.include benches/sequencer.spice
xrow row_sel_l row_rst_l row_taper_l sel rst vtaper vdrv vdrv_l 0 otter_row_driver

* KLU, because the default sparse solver lets the floating hold nodes wander in a valid window
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(col) v(pd) v(rd) v(rst) v(sel) v(out_ref) v(out_sig) v(vdda) v(vdd_l) i(vdda) i(vdd_l)
+ v(vpix_rst) v(xcol.xota.tail) v(xcol.xhold.held_ref) v(xcol.xhold.held_sig)
+ @n.xcol.xota.xinn.nsg13_hv_pmos[vdss] @n.xcol.xhold.xlr.nsg13_hv_pmos[vdss] @n.xcol.xhold.xls.nsg13_hv_pmos[vdss]
+ v(row_sel_l) v(row_taper_l) v(az_l) v(hold_ref_l) v(hold_sig_l) v(range_l) v(valid_a)
+ v(vtaper) v(xcol.xbias.taper_raw)
tran 10n 40.49u
let power = -v(vdda)*i(vdda) - v(vdd_l)*i(vdd_l)
let ota_tail = v(xcol.xota.tail)
let ota_vdsat = @n.xcol.xota.xinn.nsg13_hv_pmos[vdss]
let held_ref = v(xcol.xhold.held_ref)
let held_sig = v(xcol.xhold.held_sig)
let load_ref_vdsat = @n.xcol.xhold.xlr.nsg13_hv_pmos[vdss]
let load_sig_vdsat = @n.xcol.xhold.xls.nsg13_hv_pmos[vdss]
let taper_raw = v(xcol.xbias.taper_raw)
wrdata frame.dat col pd rd rst sel out_ref out_sig vdda vpix_rst power ota_tail ota_vdsat held_ref held_sig
+ load_ref_vdsat load_sig_vdsat row_sel_l row_taper_l az_l hold_ref_l hold_sig_l range_l valid_a vtaper taper_raw
.endc
.end
