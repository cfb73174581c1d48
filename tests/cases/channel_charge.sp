reset channel charge against a source coupled through a capacitor
* reset channel, 10 kohm, with its current probe
vdrain drain 0 dc 0 ac 1
rchannel drain channel 10k
vchannel channel node dc 0
hsense sense 0 vchannel 1
cnode node 0 1p

* white source reaching the node only through cc, band near 100 GHz
* its share of the node voltage is about 97 uV, of the channel charge about 1 uV
rgen gen 0 100k
cgen gen 0 0.016f
egen source 0 gen 0 0.03
cc source node 0.25p

* ac reading of the node capacitance
inode 0 node dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) vdrain dec 20 1 1e15
setplot noise1
let channel_current = onoise_spectrum
wrdata channel_charge_current.dat channel_current
noise v(node) vdrain dec 20 1 1e15
setplot noise3
let node_voltage = onoise_spectrum
wrdata channel_charge_voltage.dat node_voltage
alter vdrain acmag = 0
alter inode acmag = 1
ac dec 20 1 1e15
let node_ac = v(node)
let channel_ac = i(vchannel)
wrdata channel_charge_ac.dat node_ac channel_ac
.endc
.end
