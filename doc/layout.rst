Layout of otter_dsamp
=====================

The double-sampling amplifier is drawn by layout/otter_dsamp.py, a KLayout script that places the PDK's PCells (nmosHV, pmosHV and cmim from the SG13_dev library) one at a time and draws every tie, well, contact, via and wire itself. `make layout` writes build/gds/otter_dsamp.gds, which is never committed. `make layout-png` redraws doc/otter_dsamp_layout.png from that GDS with layout/layout_png.py.

.. image:: otter_dsamp_layout.png

The cell measures 137.5 um by 200.0 um (27506 um2). Its schematic is cells/otter_dsamp.spice, whose estimated wire loads were removed once the drawn cell was simulated from its extraction.

Floorplan
---------

The transistors sit in four rows at the bottom and the capacitor array above them.

+------------------+---------------------------------------------------------------------------------+
| row (bottom up)  | content                                                                         |
+==================+=================================================================================+
| sinks            | xm4, xm5 split in halves, order xm4 xm5 xm5 xm4, dummies at both ends           |
+------------------+---------------------------------------------------------------------------------+
| cascodes         | xm6, xm7 split in halves, order xm6 xm7 xm7 xm6, dummies, then xrt_n xaz_n      |
|                  | xrs_n                                                                           |
+------------------+---------------------------------------------------------------------------------+
| pair and supply  | xm1, xm2 in their own well at tail, order xm1 xm2 xm2 xm1 between dummies; xm3  |
|                  | in halves, xm8 and xm9 between dummies, then xrt_p xaz_p xrs_p in the vdda well |
+------------------+---------------------------------------------------------------------------------+
| pMOS cascodes    | xm10 and xm11 mirrored between dummies, each in its own well at its source      |
+------------------+---------------------------------------------------------------------------------+
| capacitor array  | 5 by 5 units of 100 fF, then the 0.5 pF load capacitor xcl on top               |
+------------------+---------------------------------------------------------------------------------+

The split devices keep their schematic sizes: LVS merges the parallel fingers, and the extraction simulates each finger as drawn. Every dummy has its gate, source, drain and body on one net (vssa, tail, vdda, top_l or top_r), so LVS drops it.

Substrate ties (p+ strips at vssa) stand between the halves of every nMOS row, and n+ ties at the well's own net stand at the ends of every well and inside the vdda well. The farthest N+ lies 14.96 um from a substrate tie, against 20 um in LU.b.

Capacitor array
---------------

The eight units of Cs and Cf form a 3 by 3 core inside a ring of dummy units, whose plates are both at vssa.

+-----+-----+-----+
| Cs  | Cf2 | Cs  |
+-----+-----+-----+
| Cf3 | Cf1 | Cf4 |
+-----+-----+-----+
| Cs  | dum | Cs  |
+-----+-----+-----+

Cs (four corners) and Cf1 (centre) share one centroid, so the high-range ratio of 4 is first-order free of a linear gradient. Cf2 to Cf4 take three edges and a dummy takes the fourth, so the low-range feedback capacitor (Cf1 to Cf4) has its centroid a quarter of a unit pitch off the centre. The top plate (TopMetal1) of each unit is at inn or range_node and its bottom plate (Metal5) at col or out, as in the schematic, where the top plate comes first.

Routing
-------

Each row has a channel of Metal2 straps for its gates below and one for its sources and drains above. Every net but inn runs on one Metal3 trunk at the left edge, and the capacitor units reach Metal4 straps in channels between the array's rows. The Cs units and Cf1 are connected in the same way, so the parasitic between a unit's own plates (0.75 fF, mostly the top-plate tab over the bottom plate's rim) leaves the high-range ratio unchanged. Cf2 to Cf4 are strapped upward and carry 0.98 fF each, which moves the low-range ratio by 0.2%.

The virtual ground inn sets the gain, because any capacitance from inn to out adds to Cf1 in the high range (1 fF is a 1% gain error), and so does capacitance from inn to range_node, which the range switches tie to out. Four measures keep inn apart from every other signal:

- in every channel inn and range_node lie between grounded straps 1.5 um away, farthest from the devices, so no other strap crosses them;
- the inn trunk stands on the right edge between two grounded trunks, so no other strap crosses it;
- the range_node units are strapped upward, into the channel that holds the bottom-plate nets, and never share a channel with inn;
- the range and auto-zero switches part their source and drain straps sideways by 1.5 um before they climb to the channel, and are ordered so that like nets face each other.

A grounded TopMetal1 grid fills the space between the units. Before it was drawn, the units' top plates coupled 2.5 fF from inn to range_node across the array.

The extraction (`signoff extract signoff/otter_dsamp.toml otter_dsamp`) gives these couplings at inn:

+--------------------+-----------+------------------------------------------------+
| from inn to        | fF        | note                                           |
+====================+===========+================================================+
| col                | 2.98      | 0.75 fF inside each of the four Cs units       |
+--------------------+-----------+------------------------------------------------+
| out                | 1.07      | 0.76 fF of it inside the Cf1 unit              |
+--------------------+-----------+------------------------------------------------+
| range_node         | 0.48      |                                                |
+--------------------+-----------+------------------------------------------------+
| tail               | 5.43      | input pair's own gate and source wiring        |
+--------------------+-----------+------------------------------------------------+
| vssa               | 78        | shields, grid and substrate                    |
+--------------------+-----------+------------------------------------------------+

Verification
------------

signoff/otter_dsamp.toml (kind analog) judges the drawn cell: DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction of capacitance, and the loop margin of the extracted amplifier in benches/dsamp_loop.sp. That bench biases the amplifier with a copy of the otter_bias legs and loads it with a copy of the hold stage's input, both made of kit devices in the bench, so that the only project cell in it is the drawn one. signoff/otter_column.toml names the GDS as the cell's layout, so readout_noise, gain, ds_amp_loop and every other bench there simulate the extracted amplifier.

+---------------------------------+------------------------------+-----------------------------------------------------+
| check                           | result                       | run                                                 |
+=================================+==============================+=====================================================+
| DRC (kit deck)                  | 0 errors                     | signoff run signoff/otter_dsamp.toml -j 2           |
+---------------------------------+------------------------------+-----------------------------------------------------+
| LVS                             | match                        | same run                                            |
+---------------------------------+------------------------------+-----------------------------------------------------+
| dsamp_loop.pm_deg               | 75.11 deg worst (ff_hot),    | same run, extracted, row ds_amp_pm (60 deg or more) |
|                                 | 78.17 deg best               |                                                     |
+---------------------------------+------------------------------+-----------------------------------------------------+
| own rules (layout/rules.py)     | pass, LU.b 14.96 um          | make rules                                          |
+---------------------------------+------------------------------+-----------------------------------------------------+

The column's rows that bear on the amplifier are in the results table of README.md, with the sign-off run that made them. In the sign-off run of commit 2b1d444, the readout noise was 153 uV at tt against the specification's 300 uV, and the untrimmed offset at tt was -1.8 mV nominal and -4.7 to +2.2 mV over ten samples (mean and three sigma), with the extracted amplifier. Density and antenna rules are not run on this cell.

Offset of the first extracted runs
----------------------------------

The first runs of the column benches with the extracted amplifier were made one bench and one corner at a time while the cell was drawn. Their gain bench read an offset of -32.0 mV at tt, -22.7 mV at ss_cold and -42.0 mV at ff_hot, and -10.9 mV at tt with the amplifier's schematic. In that bench az opened at cycle 12 and hold_ref one cycle later, 50 ns against the amplifier's high-range closed-loop time constant of 87 to 90 ns. out_ref therefore held only part of the step that the amplifier's output takes when az opens, while out_sig, 4.1 us later, held all of it, and the rest read as offset. The readout chain's repairs, which were made beside the layout and merged after its figures were taken, open az at cycle 4, nine cycles before hold_ref, in the sequencer and in benches/gain.sp (doc/failures.rst, az charge left out of out_ref). Neither the GDS nor cells/otter_dsamp.spice has changed since those figures.

The cause was confirmed on the circuit of commit e1a1627 with a copy of benches/gain.sp in which only az was moved back to cycle 12, run by ``signoff sim`` at tt without mismatch samples:

+---------------------------+----------------------+----------------------+
| az opens at               | extracted amplifier  | schematic amplifier  |
+===========================+======================+======================+
| cycle 4 (benches/gain.sp) | -1.84 mV             | -0.004 mV            |
+---------------------------+----------------------+----------------------+
| cycle 12 (first timing)   | -32.3 mV             | -11.2 mV             |
+---------------------------+----------------------+----------------------+

Own rule script
---------------

layout/rules.py measures two SG13G2 rules on a GDS and prints what it finds: LU.b and the wide-metal spacing rules. Layer numbers are those of the PDK's layer map (Activ 1/0, nSD 7/0, pSD 14/0, NWell 31/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0).

For LU.b, N+ is Activ without pSD, or with nSD, outside NWell, and a substrate tie is Activ with pSD outside NWell. Every part of the N+ must lie within 20 um of a tie. The reach of the ties is drawn with a 128-sided polygon inscribed in the circle, which understates it by 6 nm at most, and the farthest N+ is printed to 0.05 um. Note that the kit's deck flags only an N+ area that lies wholly beyond 20 um, so a long N+ strip whose far end is out of reach passes there and fails here.

For the spacing rules, a line is wide where an opening by half the width leaves it, and every space to it over a parallel run above the run length is measured:

+-----------------------+------------------+-------------+-------+
| layer                 | wider than (um)  | run (um)    | space |
+=======================+==================+=============+=======+
| Metal1                | 0.3              | 1           | 0.22  |
+-----------------------+------------------+-------------+-------+
| Metal2 to Metal5      | 0.39             | 1           | 0.24  |
+-----------------------+------------------+-------------+-------+
| Metal1 to Metal5      | 10               | 10          | 0.6   |
+-----------------------+------------------+-------------+-------+
| TopMetal2             | 5                | 50          | 5     |
+-----------------------+------------------+-------------+-------+

The script exits with 0 when both rules hold, 1 on a violation and 2 when the GDS is missing, unreadable or has more than one top cell. `make rules` runs it on the drawn GDS, and `make test` reaches it. tests/test_rules.py draws the cases of tests/cases/rules_cases.py (each rule kept and broken, two N+ areas and two neighbours of a wide line in both orders, N+ in a well, p+ far from a tie, a short run, a narrow line) and feeds it a missing file, a garbled file and a file with two top cells.

Planted fault
-------------

tests/faults/sink_row_ties.patch leaves the sink row with substrate ties at its ends only, so part of xm4b lies 23.5 um from a tie. The fault sink_row_ties in signoff/otter_dsamp.toml rebuilds the GDS and expects `make rules` to report LU.b. The kit's deck passes this layout for the reason given above.

Not done
--------

The low-range capacitor set is not common-centroid to better than a quarter of a unit pitch. Mismatch of the extracted amplifier is run only through the mismatch rows of otter_column.toml.
