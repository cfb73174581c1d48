OTTER-Column DS amplifier alone, loop gain in its capacitor network, both ranges

vdda vdda 0 {vdd}
vvcm vcm_src 0 1.6
rvcm vcm_src vcm 1k

* bias legs as in otter_bias, from a 1 uA reference
ibias 0 ibias 1u
xref ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=1
xleg1 vbp ibias 0 0 sg13_hv_nmos w=4u l=4u ng=1
xvbp vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xleg2 vbn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xvbn vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1
xleg3 vcasn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1
xvcasn vcasn vcasn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xleg4 vcasp vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1
xvcasp vcasp vcasp vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* column at its reset level behind the pixel follower's 10 kohm, with its 2 pF
* vcol_probe reads the current into the amplifier's col port
vcol col_src 0 dc 0.75 ac 0
rcol col_src col 10k
xccol col 0 cap_cmim w=36.5u l=36.5u
vcol_probe col col_amp 0

* one run injects a current into out, the other drives the column
iinject 0 out dc 0 ac 0

* open switches are held at the edge of conduction by a replica nMOS at 100 pA
iedge vdda edge 100p
xedge edge edge vcm_src 0 sg13_hv_nmos w=1u l=0.6u ng=1
raz edge az 1k
vaz_b vdda az_b_src 0
raz_b az_b_src az_b 1k

* high range
vrange range_src 0 {vdd}
rrange range_src range 1k
vrange_b vdda range_b_src {vdd}
rrange_b range_b_src range_b 1k

xamp col_amp out vcm az az_b range range_b vbn vbp vcasn vcasp vdda 0 otter_dsamp

* the hold stage's input as the amplifier's load: signal sample tracking, reference sample open
xss_n out vdda held_sig 0 sg13_hv_nmos w=1u l=0.6u ng=1
xss_p out 0 held_sig vdda sg13_hv_pmos w=1u l=0.5u ng=1
xcg held_sig 0 cap_cmim w=25.82u l=25.82u
xfs 0 held_sig out_sig out_sig sg13_hv_pmos w=40u l=1u ng=4
xls out_sig vbp vdda vdda sg13_hv_pmos w=48u l=2u ng=6
xos out_sig 0 cap_cmim w=25.82u l=25.82u
xsr_n out edge held_ref 0 sg13_hv_nmos w=1u l=0.6u ng=1
xsr_p out vdda held_ref vdda sg13_hv_pmos w=1u l=0.5u ng=1
xcr held_ref 0 cap_cmim w=25.82u l=25.82u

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
