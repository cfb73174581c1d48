OTTER-Column readout-chain noise, high range, amplifying and az phases

vdda vdda 0 {vdd}
ibias 0 ibias 1u
vpix_rst pix_rst_src 0 1.75
rpix_rst pix_rst_src vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias
vvcm vcm_src 0 1.6
rvcm vcm_src vcm_in 1k
vvcm_ac vcm_in vcm dc 0 ac 0

* pixel selected and out of reset, pd held at its post-reset level
* rpd only gives the floating pd a dc level, and its noise is left out of the figures
vpd pd_src 0 dc 1.75 ac 1
rpd pd_src pd 10g
cpd pd 0 8f
vrd rd_src 0 1.75
rrd rd_src rd 1k
crd rd 0 0.5p
vrst rst_src 0 0
rrst rst_src rst 1k
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
xpixel pd rd rst sel col vdda 0 otter_pixel
xcolsrc col vbn startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u

* open switches are held at the edge of conduction by a bench replica nMOS at 100 pA,
* so the floating OTA input and held_ref get dc paths of a few hundred Mohm, with
* corners near 1 kHz, where the double-sampling transfer is below 0.03
* each gate is driven through a series source on that edge level, stepped by the control block
iedge vdda edge 100p
xedge edge edge vcm_src 0 sg13_hv_nmos w=1u l=0.6u ng=1
vaz az_drive edge 0
raz az_drive az 1k
vaz_b vdda az_b_src 0
raz_b az_b_src az_b 1k
vrange range_src 0 {vdd}
rrange range_src range 1k
vrange_b vdda range_b_src {vdd}
rrange_b range_b_src range_b 1k
vhold_ref hold_ref_drive edge 0
rhold_ref hold_ref_drive hold_ref 1k
vhold_ref_b vdda hold_ref_b_src 0
rhold_ref_b hold_ref_b_src hold_ref_b 1k
vhold_sig hold_sig_drive edge 0
rhold_sig hold_sig_drive hold_sig 1k
vhold_sig_b vdda hold_sig_b_src 0
rhold_sig_b hold_sig_b_src hold_sig_b 1k

xamp col out vcm az az_b range range_b vbn vbp vcasn vcasp vdda 0 otter_dsamp
xhold out out_ref out_sig hold_ref hold_ref_b hold_sig hold_sig_b vbp vdda 0 otter_hold
cload_ref out_ref 0 1p
cload_sig out_sig 0 1p

.control
* .noise estimates at fixed bias, not periodic-noise results
set wr_singlescale
set wr_vecnames

* gate steps that turn a switch fully on from its edge level
op
let gate_on_v = v(vdda) - v(edge)
let supply_v = v(vdda)
set gate_on = "$&gate_on_v"
set supply = "$&supply_v"

* the hold capacitors at this corner, for their kT/C
let hold_ref_c = @c.xhold.xcr.c1[capacitance]
let hold_sig_c = @c.xhold.xcg.c1[capacitance]
wrdata readout_noise_op.dat hold_ref_c hold_sig_c

* amplifying phase, az and hold_ref open and hold_sig tracking
alter vhold_sig dc = $gate_on
alter vhold_sig_b dc = $supply
ac dec 20 1k 10meg
wrdata readout_noise_gain.dat v(pd) v(col) v(out) v(out_sig)

* noise gain and closed-loop pole seen from vcm, which the az charge error shares
alter vpd acmag = 0
alter vvcm_ac acmag = 1
ac dec 20 1k 100meg
wrdata readout_noise_vcm.dat v(vcm) v(out)
alter vvcm_ac acmag = 0
alter vpd acmag = 1

* the last argument asks for every device's own density
noise v(out_sig) vpd dec 20 1 1g 1
setplot previous
wrdata readout_noise_density.dat all

* az phase, az closed, hold_ref tracking and hold_sig open
* the noise on inn is what az freezes when it opens
alter vhold_sig dc = 0
alter vhold_sig_b dc = 0
alter vaz dc = $gate_on
alter vaz_b dc = $supply
alter vhold_ref dc = $gate_on
alter vhold_ref_b dc = $supply
noise v(xamp.inn) vpd dec 20 1 1g
setplot previous
wrdata readout_noise_az.dat onoise_spectrum
.endc
.end
