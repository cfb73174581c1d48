OTTER-Column start-up, dark low-range reads in the first 5 us rows after power-up and rst_n

.include top/otter_column.spice
.include benches/row_driver.spice

* supplies ramp from 0 V, rst_n is held 30 us, rows start on the clock edges at t0 + n * 5 us
.param ramp=5u t0=30.175u short=5u

* supplies, the column's own and the bench's
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vdd_l vdd_l 0 pwl(0 0 {ramp} {vdd_logic})
vdrv vdrv 0 pwl(0 0 {ramp} {vdd})
vdrv_l vdrv_l 0 pwl(0 0 {ramp} {vdd_logic})

* references, ramped with the supply
iibias vdda ibias pwl(0 0 {ramp} 1u)
vpix vpix_src 0 pwl(0 0 {ramp} 1.75)
rpix vpix_src vpix_rst 1k
vvcm vcm_src 0 pwl(0 0 {ramp} 1.6)
rvcm vcm_src vcm 1k

* settled reference for vtaper and rdref, a second bias block on steady supplies from a solved operating point
vdda_ref vdda_ref 0 {vdd}
iibias_ref vdda_ref ibias_ref 1u
vpix_ref vpix_ref_src 0 1.75
rpix_ref vpix_ref_src vpix_ref 1k
xbias_ref ibias_ref vpix_ref vref_ref vtaper_ref rdref_ref vbn_ref vbp_ref vbp_ptat_ref vcasn_ref vcasp_ref
+ startup_ref vdda_ref 0 otter_bias
rtaper_ref vtaper_ref taper_ref_load 200k
ctaper_ref taper_ref_load 0 1p

* column under test and its loads, no light
xcol pd rd rst sel col out_ref out_sig az_l hold_ref_l hold_sig_l range_l
+ ibias vpix_rst vcm vtaper vdda vdd_l 0 otter_column
cpd pd 0 8f
xccol col 0 cap_cmim w=36.5u l=36.5u
xcrd rd 0 cap_cmim w=18.25u l=18.25u
xcref out_ref 0 cap_cmim w=25.82u l=25.82u
xcsig out_sig 0 cap_cmim w=25.82u l=25.82u

* pd set to one bench level until the first row and across every deselect
* the switch closes after the previous hold_sig opens and opens before az does
vpd_set pd_set 0 pwl(0 0 {ramp} 1.75)
xset_n pd_set set_n pd 0 sg13_hv_nmos w=1u l=0.6u ng=1
xset_p pd_set set_p pd vdrv sg13_hv_pmos w=1u l=0.5u ng=1
vset_n set_n 0 pwl(0 0 {ramp} {vdd} {t0+200n} {vdd} {t0+220n} 0
+ {t0+short-175n} 0 {t0+short-155n} {vdd} {t0+short+200n} {vdd} {t0+short+220n} 0
+ {t0+2*short-175n} 0 {t0+2*short-155n} {vdd} {t0+2*short+200n} {vdd} {t0+2*short+220n} 0
+ {t0+3*short-175n} 0 {t0+3*short-155n} {vdd} {t0+3*short+200n} {vdd} {t0+3*short+220n} 0
+ {t0+4*short-175n} 0 {t0+4*short-155n} {vdd} {t0+4*short+200n} {vdd} {t0+4*short+220n} 0
+ {t0+5*short-175n} 0 {t0+5*short-155n} {vdd} {t0+5*short+200n} {vdd} {t0+5*short+220n} 0
+ {t0+6*short-175n} 0 {t0+6*short-155n} {vdd} {t0+6*short+200n} {vdd} {t0+6*short+220n} 0
+ {t0+7*short-175n} 0 {t0+7*short-155n} {vdd} {t0+7*short+200n} {vdd} {t0+7*short+220n} 0
+ {t0+8*short-175n} 0 {t0+8*short-155n} {vdd} {t0+8*short+200n} {vdd} {t0+8*short+220n} 0
+ {t0+9*short-175n} 0 {t0+9*short-155n} {vdd} {t0+9*short+200n} {vdd} {t0+9*short+220n} 0
+ {t0+10*short-175n} 0 {t0+10*short-155n} {vdd} {t0+10*short+200n} {vdd} {t0+10*short+220n} 0
+ {t0+11*short-175n} 0 {t0+11*short-155n} {vdd} {t0+11*short+200n} {vdd} {t0+11*short+220n} 0)
vset_p set_p 0 pwl(0 0 {t0+200n} 0 {t0+220n} {vdd}
+ {t0+short-175n} {vdd} {t0+short-155n} 0 {t0+short+200n} 0 {t0+short+220n} {vdd}
+ {t0+2*short-175n} {vdd} {t0+2*short-155n} 0 {t0+2*short+200n} 0 {t0+2*short+220n} {vdd}
+ {t0+3*short-175n} {vdd} {t0+3*short-155n} 0 {t0+3*short+200n} 0 {t0+3*short+220n} {vdd}
+ {t0+4*short-175n} {vdd} {t0+4*short-155n} 0 {t0+4*short+200n} 0 {t0+4*short+220n} {vdd}
+ {t0+5*short-175n} {vdd} {t0+5*short-155n} 0 {t0+5*short+200n} 0 {t0+5*short+220n} {vdd}
+ {t0+6*short-175n} {vdd} {t0+6*short-155n} 0 {t0+6*short+200n} 0 {t0+6*short+220n} {vdd}
+ {t0+7*short-175n} {vdd} {t0+7*short-155n} 0 {t0+7*short+200n} 0 {t0+7*short+220n} {vdd}
+ {t0+8*short-175n} {vdd} {t0+8*short-155n} 0 {t0+8*short+200n} 0 {t0+8*short+220n} {vdd}
+ {t0+9*short-175n} {vdd} {t0+9*short-155n} 0 {t0+9*short+200n} 0 {t0+9*short+220n} {vdd}
+ {t0+10*short-175n} {vdd} {t0+10*short-155n} 0 {t0+10*short+200n} 0 {t0+10*short+220n} {vdd}
+ {t0+11*short-175n} {vdd} {t0+11*short-155n} 0 {t0+11*short+200n} 0 {t0+11*short+220n} {vdd})

* sequencer inputs, changed half a cycle away from the clock edges
vclk clk_a 0 sin({0.5*vdd_logic} {0.5*vdd_logic} 20e6 12.5n 0 -90)
vrst_n rst_n_a 0 pwl(0 0 {t0-89n} 0 {t0-88n} {vdd_logic})
vstart start_a 0 pwl(0 0 {t0-39n} 0 {t0-38n} {vdd_logic})
vlong long_a 0 0
vrange range_a 0 0

* no power-on hold: the column starts from its power-up state
vhold_on hold_on 0 0

.include benches/sequencer.spice
xrow row_sel_l row_rst_l row_taper_l sel rst vtaper vdrv vdrv_l 0 otter_row_driver

* KLU, because the default sparse solver lets the floating hold nodes wander in a valid window
.options klu

* every column source is 0 V at t = 0, where the hold capacitors float behind switches that are off,
* so their level is stated for the operating point
.ic v(xcol.xhold.held_ref)=0 v(xcol.xhold.held_sig)=0

.control
set wr_singlescale
set wr_vecnames
save v(out_ref) v(out_sig) v(valid_a) v(xcol.rdref) v(rdref_ref) v(vtaper) v(vtaper_ref)
tran 10n 90.5u
let held = v(out_ref) - v(out_sig)
let valid = v(valid_a)
let rdref = v(xcol.rdref)
let rdref_ref = v(rdref_ref)
let taper = v(vtaper)
let taper_ref = v(vtaper_ref)
wrdata startup.dat held valid rdref rdref_ref taper taper_ref
.endc
.end
