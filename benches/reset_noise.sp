reset noise charge at pd, hard reset against feedback reset at the final taper bias

* supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias dc 1u
vpix vpix_source 0 dc 1.75 ac 1
rpix vpix_source vpix_rst 1k
xbias ibias vpix_rst vref_rst vtaper rdref vbn vbp vbp_ptat vcasn vcasp startup vdda 0 otter_bias
vsel sel_source 0 {vdd}
rsel sel_source sel 9k
csel sel 0 1p

* feedback reset, loop closed, rst held at vtaper through the taper resistor
cpd pd 0 8f
xpixel pd rd rst sel col vdda 0 channel otter_pixel_probe
xcolsrc col vbn startup 0 otter_colsrc
xccol col 0 cap_cmim w=36.5u l=36.5u
xota vref_rst col rd rdref vbp_ptat vdda 0 otter_rst_ota
crd rd 0 0.5p
rrst vtaper rst 500k
crst rst 0 1p

* hard reset, rst at vdda and rd held at 1.75 V by its own source as in a plain 3t pixel
cpd_hard pd_hard 0 8f
xpixel_hard pd_hard rd_hard rst_hard sel col_hard vdda 0 channel_hard otter_pixel_probe
xcolsrc_hard col_hard vbn startup 0 otter_colsrc
xccol_hard col_hard 0 cap_cmim w=36.5u l=36.5u
vrd_hard rd_hard_source 0 1.75
rrd_hard rd_hard_source rd_hard 1k
crd_hard rd_hard 0 0.5p
vrst_hard rst_hard_source 0 {vdd}
rrst_hard rst_hard_source rst_hard 9k
crst_hard rst_hard 0 1p

* channel current probes, read as a voltage because .noise takes a node
vchannel channel pd dc 0
hchannel sense 0 vchannel 1
vchannel_hard channel_hard pd_hard dc 0
hchannel_hard sense_hard 0 vchannel_hard 1

* 1 A into pd for the ac reading of the node capacitance
ipd 0 pd dc 0 ac 0
ipd_hard 0 pd_hard dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* a failed op would leave the noise runs at a wrong bias
op
let pd_fb = v(pd)
let pd_hard = v(pd_hard)
let rst_fb = v(rst)
let vdd_v = v(vdda)
wrdata op.dat pd_fb pd_hard rst_fb vdd_v

* channel current and pd voltage, 1 Hz to 1 PHz
noise v(sense) vpix dec 20 1 1e15
setplot noise1
let current_density = onoise_spectrum
wrdata feedback_current.dat current_density
noise v(sense_hard) vpix dec 20 1 1e15
setplot noise3
let current_density = onoise_spectrum
wrdata hard_current.dat current_density
noise v(pd) vpix dec 20 1 1e15
setplot noise5
let voltage_density = onoise_spectrum
wrdata feedback_voltage.dat voltage_density
noise v(pd_hard) vpix dec 20 1 1e15
setplot noise7
let voltage_density = onoise_spectrum
wrdata hard_voltage.dat voltage_density

* node capacitance, one node driven at a time
alter vpix acmag = 0
alter ipd acmag = 1
ac dec 20 1e3 1e12
let v_node = v(pd)
let i_channel = i(vchannel)
wrdata feedback_node.dat v_node i_channel
alter ipd acmag = 0
alter ipd_hard acmag = 1
ac dec 20 1e3 1e12
let v_node = v(pd_hard)
let i_channel = i(vchannel_hard)
wrdata hard_node.dat v_node i_channel
.endc
.end
