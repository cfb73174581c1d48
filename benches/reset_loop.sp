reset loop, replica loop and vtaper buffer return ratios

* supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias dc 1u
vpix vpix_source 0 1.75
rpix vpix_source vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias

* pixel, column and row lines
cpd pd 0 8f
xpixel pd rd rst sel col vdda 0 otter_pixel
xcolsrc col vbn startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u
vsel sel_source 0 {vdd}
rsel sel_source sel 9k
csel sel 0 1p

* reset gate, taper resistor from vtaper and a step offset
voffset rst_step vtaper dc 0
rrst rst_step rst 500k
crst rst 0 1p

* reset ota, loop broken at rd
xota vref_rst col ota_out rdref vbp_ptat vdda 0 otter_rst_ota
crd ota_out 0 0.5p
vprobe ota_out rd dc 0 ac 0
iprobe 0 rd dc 0 ac 0

* replica loop rebuilt from its parts, broken at the follower gate
xrep_ota vref_rst rep_col rep_out vbp_ptat vdda 0 otter_bias_ota
vrprobe rep_out rep_pd dc 0 ac 0
irprobe 0 rep_pd dc 0 ac 0
xrep_follower rep_pd rep_col vbn vdda 0 otter_bias_follower
xrep_gend rep_pd rep_drain rep_raw vbp_ptat 0 vdda 0 otter_bias_gend
xrep_taper_amp rep_drain rep_raw vbn vdda 0 otter_bias_taper_amp
xrep_drain_cap rep_drain 0 cap_cmim w=5.8u l=5.8u

* taper replica and its follower, broken at the replica gates, its source on a copy of rep_pd
etap_source tap_node 0 rep_pd 0 1
xtap_gend tap_node tap_drain tap_gate vbp_ptat 0 vdda 0 otter_bias_gend
xtap_amp tap_drain tap_out vbn vdda 0 otter_bias_taper_amp
xtap_drain_cap tap_drain 0 cap_cmim w=5.8u l=5.8u
vtprobe tap_out tap_gate dc 0 ac 0
itprobe 0 tap_gate dc 0 ac 0

* vtaper buffer copy at its rated load, 1 pF through 200 kohm
xbuf_copy vtaper buf_in buf_out vbn vdda 0 otter_bias_buffer
vbprobe buf_out buf_in dc 0 ac 0
ibprobe 0 buf_in dc 0 ac 0
rbuf_load buf_out buf_line 200k
cbuf_load buf_line 0 1p

* rdref buffer copy at its load, r_z into the 0.5 pF of rd
xrdbuf_copy rdref rdbuf_in rdbuf_out vbn vdda 0 otter_bias_rdref_buffer
vrdprobe rdbuf_out rdbuf_in dc 0 ac 0
irdprobe 0 rdbuf_in dc 0 ac 0
rrdbuf_load rdbuf_out rdbuf_line 340k
crdbuf_load rdbuf_line 0 0.5p

* 1 A into rdref for the buffer's output impedance in the loop
irdref 0 rdref dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point at the end of the taper
op
let vtaper_v = v(vtaper)
let pd_v = v(pd)
let rd_v = v(rd)
let col_v = v(col)
let vref_v = v(vref_rst)
let loop_pd_v = v(xbias.loop_pd)
let rdref_v = v(rdref)
let g_end = @n.xpixel.xreset.nsg13_hv_nmos[gds]
let gm_shift = @n.xota.xshift_n.nsg13_hv_pmos[gm]
let g_shift = gm_shift + @n.xota.xshift_n.nsg13_hv_pmos[gds] + @n.xota.xsource_n.nsg13_hv_pmos[gds]
let gm_ota = @n.xota.xinn.nsg13_hv_pmos[gm] * gm_shift / g_shift
let r_z = @n.xota.xrz.nr1[r_ac]
let supply_a = -i(vdda)
let vdd_v = v(vdda)
wrdata op.dat vdd_v vtaper_v pd_v rd_v col_v vref_v loop_pd_v rdref_v g_end gm_ota r_z supply_a

* loop counters live in the const plot, which every ac plot can see
setplot const
let vdd_c = op1.vdd_v
let vtaper_c = op1.vtaper_v

* rst stepped from vdda down to vtaper, the last step exactly at vtaper
let steps = 36
let k = 0
while k < steps
  let offset = (vdd_c - vtaper_c) * (steps - 1 - k) / (steps - 1)
  alter voffset dc = offset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1 1e10
  let v_driver = v(ota_out)
  let v_load = v(rd)
  let v_pd = v(pd)
  let v_col = v(col)
  wrdata loop_v_$&k v_driver v_load v_pd v_col
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1e10
  let i_probe = i(vprobe)
  wrdata loop_i_$&k i_probe
  let k = k + 1
end
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0

* rdref buffer output impedance at the end of the taper
alter @irdref[acmag] = 1
ac dec 20 1 1e10
let z_rdref = v(rdref)
wrdata rdref_z z_rdref
alter @irdref[acmag] = 0

* replica loop
alter @vrprobe[acmag] = 1
ac dec 20 1e-2 1e10
let v_driver = v(rep_out)
let v_load = v(rep_pd)
wrdata replica_v v_driver v_load
alter @vrprobe[acmag] = 0
alter @irprobe[acmag] = 1
ac dec 20 1e-2 1e10
let i_probe = i(vrprobe)
wrdata replica_i i_probe
alter @irprobe[acmag] = 0

* taper replica loop
alter @vtprobe[acmag] = 1
ac dec 20 1e-2 1e10
let v_driver = v(tap_out)
let v_load = v(tap_gate)
wrdata taper_v v_driver v_load
alter @vtprobe[acmag] = 0
alter @itprobe[acmag] = 1
ac dec 20 1e-2 1e10
let i_probe = i(vtprobe)
wrdata taper_i i_probe
alter @itprobe[acmag] = 0

* vtaper buffer
alter @vbprobe[acmag] = 1
ac dec 20 1 1e10
let v_driver = v(buf_out)
let v_load = v(buf_in)
wrdata buffer_v v_driver v_load
alter @vbprobe[acmag] = 0
alter @ibprobe[acmag] = 1
ac dec 20 1 1e10
let i_probe = i(vbprobe)
wrdata buffer_i i_probe
alter @ibprobe[acmag] = 0

* rdref buffer
alter @vrdprobe[acmag] = 1
ac dec 20 1 1e10
let v_driver = v(rdbuf_out)
let v_load = v(rdbuf_in)
wrdata rdref_buffer_v v_driver v_load
alter @vrdprobe[acmag] = 0
alter @irdprobe[acmag] = 1
ac dec 20 1 1e10
let i_probe = i(vrdprobe)
wrdata rdref_buffer_i i_probe
.endc
.end
