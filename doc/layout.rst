Layout of the filter
====================

The filter is laid out whole, from cells that are drawn and signed off one by one before they are placed. Magic's device generators write every transistor, resistor and MiM capacitor from the sizes that ``wimprew size`` writes (design/cells.json for the switches, clock generator and bias, design/plan.json for the capacitors), and klayout.db scripts place and wire them. The drawing helpers (canvas, rows, device slots, channels, rings and bars) sit in layout/draw.py, which the OTA's script uses too. The OTA rebuilt with it is identical to the earlier one (an XOR of the two GDS files is empty).

``signoff run signoff/cells.toml`` checks every cell on the kit's full DRC decks (KLayout and Magic) and in LVS against its subcircuit in the filter's netlist, with pins and device sizes. The capacitor array is matched against build/layout/cap_array.spice, which ``python3 -m wimprew.caparray`` copies from the MiM lines of the filter's netlist. The same configuration judges the clock generator's timing on its extracted netlist and holds each cell to its share of the area.

The filter
----------

layout/assemble.py (klayout.db) places the signed-off cells and draws every wire and via of the top cell ``notch_filter``. It reads the net of every pin from the filter's netlist (netlist/notch_filter.spice), so a patch to the filter generator changes schematic and layout alike. The picture is made from the GDS by ``make picture`` (layout/floorplan.py).

.. image:: notch_filter.png

.. list-table::
   :header-rows: 1

   * - Block
     - Place
     - Size (um)
   * - capacitor array
     - right, pins on met4 at its left edge
     - 225.88 x 155.72
   * - 17 nsw and 5 nsum
     - one column between the channel and the array, the switches of the first integrator at the top
     - 5.64 x 152.97
   * - routing channel
     - 38 vertical met3 lines at 0.8 um pitch, clock lines farthest from the array
     - 30.4 x 211
   * - 6 tg and the clear inverter
     - one column on the far side of the channel, above the clock generator
     - 11.04 x 142
   * - clock generator
     - bottom left, on vddd, 98 um below the nearer OTA
     - 50.48 x 60.46
   * - OTAs and bias
     - above the array, side by side in one p+ guard ring on vss, with four local lines (ib1, ib2, vdda, vss) between the second OTA and the bias
     - 243.76 x 50.74

Every pin leaves its cell on met2 along its own track, which no other net of the cell shares in the cells that layout/cells.py and layout/ota.py draw, and ends on a via2 to its line. Where another net's met2 lies on the way (the phase 1 outputs of the clock generator, the second OTA's inputs and output, and the first OTA's bias input), the pin rises through via2 and via3 at the end of its own piece and crosses on met4, which no cell but the array uses. The array's pins reach their lines on met4 over the column of switches. The far column's cells are placed one after another from the bottom, each at the first height where none of its wires comes within 0.8 um of a wire already in the channel, so they stand up to 4.3 um apart under one hvi layer. The lines of nets that hold charge near vcm (s1, s2, x1, x2, hp1, hp2 and the top plates b3 to b6) are kept apart from the swinging ones by vss lines, and every summing node and OTA input line has a vss line on each side.

vdda runs only inside the guard ring, on a local line to both OTAs and the bias. vddd has its own line in the channel to the clock generator, the transmission gates and the inverter. vss is the only net that taps the substrate: its lines in the channel are joined by met4 straps at both ends, every cell's ring reaches the nearest of them from a corner, and the guard ring joins the ring of the first OTA through a met1 bridge. The ports vdda, vddd, vss, vin, vout, vcm, clk and clr, and v1 for the benches' probe, are labelled on their met3 lines in the top cell, and the cells' own labels are removed when they are copied in.

``signoff run signoff/notch_filter.toml`` on the tree of the commit that brings this note (cores 2 to 7 of the machine, during a .ci/run on cores 0 and 1):

- DRC: clean on the kit's KLayout deck and Magic's full rules (11 s).
- LVS: 294 devices and 8 ports match, with device sizes (3 s).
- Extraction: runs (3 s), with 667 capacitors.
- Area: 327.74 x 211.06 um, 69,171 um2, within the specification's 100,000 um2 but 9,171 um2 over our target of 60,000 um2. The cells take 50,388 um2. The rest is the channel (about 6,400 um2 over the full height), the clock generator's width beside the far column (about 5,900 um2 of empty space above it) and the space right of the guard ring above the array. A first arrangement with the OTAs stacked measured 316.00 x 259.79 um (82,094 um2).
- ``make ringcheck``: every ring of the filter is closed (47 rings, 149 devices), and one p+ ring holds both OTAs and the bias (``--around ota,bias``).

Couplings after extraction
--------------------------

The extracted netlist shows the plates that hold charge near vcm coupled to swinging nets, almost all inside the capacitor array, whose extraction alone gives nearly the same figures. The array runs the bottom plates in met3 lanes beside each other, and the holding plates hp1 and hp2 (the bottom plates of Ch1 and Ch2) are bottom-plate nets there, although they are switched between a summing node and vcm.

.. list-table::
   :header-rows: 1

   * - Net
     - Largest couplings to other signal nets (fF)
   * - hp2
     - v1 89.0, vout 40.7, hp1 22.6, vin 21.3
   * - hp1
     - a6 20.4, x1 10.5
   * - s1
     - s2 16.6, x2 7.2
   * - s2
     - x2 12.8, b3 3.2, v1 1.8
   * - x1
     - hp1 10.5, vcm 4.0, x2 3.7, v1 2.9, b6 2.9
   * - b3 to b6
     - their neighbours b3 to b6 7.1 to 14.5, s1 or s2 at most 3.2

The error budget allows 0.05 % of C1 or C2, about 2.5 fF, for wiring coupling into summing nodes. A coupling from v1 into hp2 acts as a capacitor from v1 into the second integrator in phase 1, in parallel with C3 (one unit), so the notch and the gains move. The benches give, after extraction, the notch at 51.90 to 52.38 Hz, 20.1 to 22.1 dB at 50 Hz, the 5 Hz gain 0.71 to 0.90 dB high and psrr_1khz 39.5 to 50.1 dB, with the 500 Hz gain, the supply current, the start-up and the clear rows met ("Benches", Bench budget). These rows stay pending, and ``miss:array_summing_coupling`` holds the couplings.

Cells
-----

Sizes and figures from ``signoff run signoff/cells.toml`` on the tree of the commit that brings this note (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn by
     - Size (um)
     - Area (um2)
     - Budget (um2)
     - Wiring (fF)
     - In the filter
   * - cap_array
     - layout/cap_array.py
     - 225.88 x 155.72
     - 35,174
     - 36,000
     - 2,928
     - 1
   * - ota
     - layout/ota.py
     - 64.52 x 48.73
     - 3,144
     - 3,144
     - 265
     - 2
   * - bias
     - layout/cells.py
     - 107.92 x 33.16
     - 3,579
     - 4,000
     - 372
     - 1
   * - clockgen
     - layout/clockgen.py
     - 50.48 x 60.46
     - 3,052
     - 3,500
     - 443
     - 1
   * - tg
     - layout/cells.py
     - 11.04 x 18.96
     - 209
     - 250
     - 15.2
     - 6
   * - inv
     - layout/cells.py
     - 11.04 x 15.96
     - 176
     - 200
     - 13.4
     - 1
   * - nsw
     - layout/cells.py
     - 5.64 x 7.08
     - 40
     - 50
     - 1.2
     - 17
   * - nsum
     - layout/cells.py
     - 5.64 x 6.50
     - 37
     - 50
     - 1.0
     - 5

The cells of one filter add up to 50,388 um2 (52,588 um2 at their budgets), against the target of 60,000 um2 for the whole filter and the specification's 100,000 um2. The clear inverter (inv) joined them with the filter's assembly. The OTA's figures are those of "OTA" (Layout), its own sign-off.

Capacitor array
---------------

.. image:: cap_array.png

The picture is made from the GDS by ``make picture`` (layout/picture.py). Each site holds one 10 x 10 um unit of cap_mim_m3_1 or the odd piece of its capacitor, and the map is the plan's, which is common-centroid by construction. A full ring of dummy units surrounds the array, with both plates tied to vss, so LVS drops them as shorted devices.

- The top plates (capm, reached in met4) go to the summing and holding nodes, and the bottom plates (met3) to the driven nodes, as the first node of each MiM line in the netlist says.
- Wires run in lanes between the columns. The odd columns are mirrored, so the lanes alternate between bottom-plate nets running down to the lower channel and top-plate nets running up to the upper one. Every pin is labelled on met4 at the left edge.
- Every top-plate wire has a vss wire on each side. Without them the extraction gave 96 fF between s1 and s2 and 66 fF between s2 and x2, and the shields cost about 4,300 um2.
- No wire crosses the plates of a C1, C2 or C7 unit.
- Each piece is placed on its capacitor's site nearest the centre of the array.

Magic grows a MiM plate by half its length each way from the origin and rounds each half to its 5 nm grid, so a length that is an odd multiple of 5 nm is drawn 5 nm long (9.965 um became 9.970 um, 10.095 um became 10.100 um). layout/mim_devices.tcl trims that row of capm off the top edge, and layout/cap_array.py reads back every piece's drawn length and stops when it differs from the plan. Placing the plan's pieces on a 10 nm grid would remove the trim. Magic's extraction adds about 9.5 fF between the plates of every unit (4.6 %), in the same ratio for the pieces within 0.002 %, so the ratios of the capacitors are not affected.

The extraction of the array alone still couples the summing nodes to each other and to x2: s1 to s2 by 15.5 fF, s2 to x2 by 11.8 fF and s1 to x2 by 6.8 fF, 0.2 to 0.3 % of C1 or C2. The error budget allows 0.05 % for wiring coupling into summing nodes. Most of it comes from about 130 crossings of met4 stubs over met3 lanes of these nets and from units of different capacitors stacked one above the other. Every other coupling into a top-plate net is below 2.2 fF. The case is listed as ``miss:array_summing_coupling`` until the filter's extraction judges it.

Switches and bias
-----------------

layout/cells.py draws nsw, nsum, tg and bias from design/cells.json as one NMOS row and one PMOS row. The NMOS row sits in a p+ ring on vss that surrounds the cell, and the PMOS row in an n-well with an n+ ring on its body net (vddd for tg, vdda for bias). The gates and contacts reach met2 tracks in channels above and below each row, and nets that join both rows run on met3 trunks beside them. The bias's 22.5 um resistor (res_xhigh_po_0p69) lies on its side at the end of the NMOS row. Contact stubs are placed on the 10 nm grid, because the turned resistor's heads sit off it and broke the off-grid rules on met1, via and met2.

Clock generator
---------------

layout/clockgen.py stacks five NMOS rows and four PMOS rows, phase 1 on the left and phase 2 on the right, inside one p+ ring on vss and one n-well with an n+ ring on vddd. The four 10 x 10 um MOS capacitors of the gap stages form the bottom row. The L = 20 um devices sit two to a row with their gates parallel. The rows alternate in flip, and where two contact channels meet a tap rail carries the source stubs, so every diffusion lies within 15 um of a tap (Magic's LU.2 and LU.3). The first layout, one row pair from layout/cells.py, measured 264 x 105 um (27,810 um2) and broke those rules.

bench/cells/clockgen.sp drives the cell alone with 200 fF on each output, and signoff judges its own targets (Notch filter at transistor level, Clock generator) on the extracted netlist at the five corners. The schematic column is ``signoff sim signoff/cells.toml clockgen --schematic`` on the same tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target (ns)
     - Extracted, least to greatest (ns)
     - Schematic, least to greatest (ns)
   * - lead of p1e before p1
     - 10 to 100
     - 33.3 to 51.0
     - 20.4 to 40.8
   * - lead of p2e before p2
     - 10 to 100
     - 32.8 to 54.4
     - 22.1 to 40.3
   * - non-overlap, p1 to p2e
     - 80 to 500
     - 178.9 to 306.3
     - 163.2 to 286.8
   * - non-overlap, p2 to p1e
     - 80 to 500
     - 179.3 to 299.9
     - 164.7 to 281.7
   * - complement skew
     - at most 5
     - 1.6 to 2.3
     - 1.5 to 2.1

Every delay is least at sf_cold (3.6 V) and greatest at ff_hot (3.0 V), so the supply sets the spread more than the process. At the same corner the extracted cell's leads are 9 to 16 ns and its non-overlaps 11 to 36 ns longer than the schematic's. The bench takes the edges with steps of at most 20 ns. At tt the leads moved by up to 6 ns and the non-overlaps by up to 8 ns between steps of 5, 10, 20 and 50 ns, well inside the targets.

Guard rings
-----------

``python3 -m wimprew.ringcheck`` opens a GDS with klayout.db and merges the tap of each kind: p+ tap under psdm outside the n-well, and n+ tap under nsdm inside it. Each hole of a merged polygon is a closed loop. Every gate (poly over diffusion) must lie inside a loop of its own kind, an NMOS in a p+ loop and a PMOS in an n-well loop. For a gate that does not, the tap of its kind is closed (grown and shrunk by the same radius) until a loop forms around it, and the gap is reported as twice the smallest such radius, to 2 nm, at the place where that closing first adds tap. Gaps up to 5 um are measured, and a device that no closing encloses is reported alone. A missing, empty or unreadable file and a layout without gates and taps stop it with exit 2.

``make ringcheck`` runs it on the OTA and on every cell above except the capacitor array, which holds no device and no ring, and then on the filter. Every ring is one closed loop around its devices:

.. list-table::
   :header-rows: 1

   * - Cell
     - Closed rings
     - Loops
     - Devices
   * - ota
     - 3
     - 4
     - 17
   * - bias
     - 2
     - 2
     - 15
   * - clockgen
     - 2
     - 5
     - 64
   * - tg
     - 2
     - 2
     - 2
   * - nsw
     - 1
     - 1
     - 1
   * - nsum
     - 1
     - 1
     - 1
   * - inv
     - 2
     - 2
     - 2
   * - notch_filter
     - 47
     - 52
     - 149

In the filter ``--around ota,bias`` also asks for one hole of the top cell's merged p+ tap that holds the outlines of both OTAs and the bias together. A loop of a cell's own ring does not count, and the message names the cells that no ring holds.

A cut of 0.3 um through the left side of the rings of tg, bias and the OTA, made on copies of their GDS files, was reported as a gap of 0.300 um at the cut, with every device inside named as outside a closed ring.

Faults
------

Both are [[fault]] entries of signoff/cells.toml, planted by signoff in a copy of the project. signoff/notch_filter.toml holds the same C2 patch, caught by the filter's LVS, and its own guard_ring_deleted, which leaves out the ring around the OTAs and the bias ("Benches", Faults of the filter).

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - guard_ring_deleted
     - layout/cells.py leaves out the p+ ring of nsw, nsum, tg and bias
     - ``make ringcheck``: every NMOS outside every closed p+ ring
   * - c2_unit_removed
     - layout/cap_array.py draws the first whole unit of C2 as a dummy
     - lvs of cap_array: C2 is 2,504.7 um2 in the layout against 2,604.7 um2 in the schematic
