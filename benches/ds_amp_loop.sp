OTTER-Column DS amplifier loop gain in the amplifying phase, both ranges

vdda vdda 0 {vdd}
ibias 0 ibias 1u
vpix_rst pix_rst_src 0 1.75
rpix_rst pix_rst_src vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias
vvcm vcm_src 0 1.6
rvcm vcm_src vcm 1k

* column at its reset level behind the pixel follower's 10 kohm, with its 2 pF
* vcol_probe reads the current into the amplifier's col port
vcol col_src 0 dc 0.75 ac 0
rcol col_src col 10k
xccol col 0 cap_cmim w=36.5u l=36.5u
vcol_probe col col_amp 0

* the loop closes inside otter_dsamp, so it is measured from its ports
* one run injects a current into out, the other drives the column
iinject 0 out dc 0 ac 0

* open switches are held at the edge of conduction by a bench replica nMOS at 100 pA,
* so the floating OTA input and held_ref get dc paths of a few hundred Mohm, with
* corners near 1 kHz, far below the crossover
iedge vdda edge 100p
xedge edge edge vcm_src 0 sg13_hv_nmos w=1u l=0.6u ng=1
raz edge az 1k
vaz_b vdda az_b_src 0
raz_b az_b_src az_b 1k
rhold_ref edge hold_ref 1k
vhold_ref_b vdda hold_ref_b_src 0
rhold_ref_b hold_ref_b_src hold_ref_b 1k

* high range, hold_sig tracking
vrange range_src 0 {vdd}
rrange range_src range 1k
vrange_b vdda range_b_src {vdd}
rrange_b range_b_src range_b 1k
vhold_sig hold_sig_src 0 {vdd}
rhold_sig hold_sig_src hold_sig 1k
vhold_sig_b vdda hold_sig_b_src {vdd}
rhold_sig_b hold_sig_b_src hold_sig_b 1k

xamp col_amp out vcm az az_b range range_b vbn vbp vcasn vcasp vdda 0 otter_dsamp
xhold out out_ref out_sig hold_ref hold_ref_b hold_sig hold_sig_b vbp vdda 0 otter_hold
cload_ref out_ref 0 1p
cload_sig out_sig 0 1p

.control
set wr_singlescale
set wr_vecnames

* high range
alter iinject acmag = 1
ac dec 20 1k 1g
wrdata ds_amp_loop_high_inject.dat v(out) v(xamp.inn) v(col) i(vcol_probe)
alter iinject acmag = 0
alter vcol acmag = 1
ac dec 20 1k 1g
wrdata ds_amp_loop_high_column.dat v(out) v(xamp.inn) v(col) i(vcol_probe)

* low range
alter vrange dc = 0
alter vrange_b dc = 0
alter iinject acmag = 1
alter vcol acmag = 0
ac dec 20 1k 1g
wrdata ds_amp_loop_low_inject.dat v(out) v(xamp.inn) v(col) i(vcol_probe)
alter iinject acmag = 0
alter vcol acmag = 1
ac dec 20 1k 1g
wrdata ds_amp_loop_low_column.dat v(out) v(xamp.inn) v(col) i(vcol_probe)
.endc
.end
