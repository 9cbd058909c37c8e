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
     - 222.38 x 151.48
   * - 15 nsw and 5 nsum
     - one column between the channel and the gate lines, the switches of the first integrator at the top; each has a side on a quiet net
     - 5.64 x 138.8
   * - gate lines
     - four met3 lines (vss, p1e, p2e, clr) between the column and the array, joined to the channel's lines by met4 jumpers below the array
     - 3.2 x 145
   * - routing channel
     - 37 vertical met3 lines at 0.8 um pitch, clock lines farthest from the array
     - 29.6 x 210
   * - 4 tg and 4 nsw
     - one column on the far side of the channel, above the clock generator: the switches between a bottom plate and its input or vcm
     - 11.04 x 106.4
   * - clock generator
     - bottom left, on vddd
     - 50.48 x 60.46
   * - OTAs and bias
     - above the array, side by side in one p+ guard ring on vss, with four local lines (ib1, ib2, vdda, vss) between the second OTA and the bias
     - 243.76 x 50.74

Every pin leaves its cell on met2 along its own track, which no other net of the cell shares in the cells that layout/cells.py and layout/ota.py draw, and ends on a via2 to its line. Where another net's met2 lies on the way (the phase 1 outputs of the clock generator, the second OTA's inputs and output, and the first OTA's bias input), the pin rises through via2 and via3 at the end of its own piece and crosses on met4, which no cell but the array uses. The array's pins reach their lines on met4 over the column of switches. The far column's cells are placed one after another from the bottom, each at the first height where none of its wires comes within 0.8 um of a wire already in the channel, so they may stand apart, under one hvi layer (up to 4.3 um in the layout of commit b775423; the gaps of this layout were not measured). The lines of nets that hold charge near vcm (s1, s2, x1, x2, hp1, hp2 and the top plates b3 to b6) are kept apart from the swinging ones by vss lines, and every summing node and OTA input line has a vss line on each side.

vdda runs only inside the guard ring, on a local line to both OTAs and the bias. vddd has its own line in the channel to the clock generator and the transmission gates. vss is the only net that taps the substrate: its lines in the channel are joined by met4 straps at both ends, every cell's ring reaches the nearest of them from a corner, and the guard ring joins the ring of the first OTA through a met1 bridge. The ports vdda, vddd, vss, vin, vout, vcm, clk and clr, and v1 for the benches' probe, are labelled on their met3 lines in the top cell, and the cells' own labels are removed when they are copied in.

``signoff run signoff/notch_filter.toml`` on the tree of the commit that brings this note (cores 2 to 7 of the machine, during a .ci/run on cores 0 and 1):

- DRC: clean on the kit's KLayout deck and Magic's full rules (11 s).
- LVS: 294 devices and 8 ports match, with device sizes (3 s).
- Extraction: runs (3 s), with 667 capacitors.
- Area: 327.74 x 211.06 um, 69,171 um2, within the specification's 100,000 um2 but 9,171 um2 over our target of 60,000 um2. The cells take 50,388 um2. The rest is the channel (about 6,400 um2 over the full height), the clock generator's width beside the far column (about 5,900 um2 of empty space above it) and the space right of the guard ring above the array. A first arrangement with the OTAs stacked measured 316.00 x 259.79 um (82,094 um2).
- ``make ringcheck``: every ring of the filter is closed (47 rings, 149 devices), and one p+ ring holds both OTAs and the bias (``--around ota,bias``).

Couplings after extraction
--------------------------

``make summing`` extracts the filter and the OTA (``signoff run ... --only pex``), and ``python3 -m wimprew.couplings`` sums the filter's wiring capacitors at each net that sits near vcm at the end of every phase: the summing nodes s1 and s2, the OTA inputs x1 and x2, the holding plates hp1 and hp2 and the top plates b3 to b6. The OTA cell's own wiring is taken off, pin by pin for both OTAs, because the gain table holds it already (cin and cgd of the OTA bench on its extracted cell). Every net takes the z-model's node of each phase, and every coupling goes into the biquad as a capacitor between those nodes. The first column holds the edge capacitance that Magic adds between the two plates of each MiM unit (about 9.5 fF a unit), the second the wiring to vss, vcm, the supplies, the clock lines and the inner nets of the bias and clock generator, which stand at a fixed level at the end of each phase. The figures are those of the tree of the commit that brings this note, after the two changes of "Supply rejection after extraction" below (fF):

.. list-table::
   :header-rows: 1

   * - Net
     - Plates
     - To vcm
     - Driven nets
     - Quiet nets
     - Largest to driven and quiet nets
   * - s1
     - 249.24
     - 101.45
     - 0.90
     - 100.55
     - s2 88.47, x2 10.55, x1 1.53
   * - hp1
     - 10.53
     - 28.79
     - 0.97
     - 22.07
     - hp2 20.24, s1 1.24, a6 0.57
   * - x1
     - 0
     - 22.04
     - 0.40
     - 22.98
     - x2 22.98
   * - b5
     - 9.55
     - 9.05
     - 0.11
     - 26.13
     - b6 17.21, s1 7.12, s2 0.99
   * - b6
     - 9.55
     - 21.36
     - 0.10
     - 26.56
     - hp1 14.19, s1 8.12, s2 1.98, hp2 1.22, x1 0.62
   * - s2
     - 506.45
     - 79.50
     - 0.98
     - 66.74
     - x2 60.35, x1 6.39, v1 0.90
   * - hp2
     - 252.74
     - 226.99
     - 40.88
     - 18.91
     - x1 15.43, vin 15.13, vout 14.38, v1 9.21, s2 2.84, a5 2.15, s1 0.64
   * - x2
     - 0
     - 157.36
     - 1.41
     - 0
     - vout 0.60
   * - b3
     - 9.55
     - 27.78
     - 0.20
     - 44.19
     - b4 30.35, s2 12.14, s1 0.80
   * - b4
     - 9.64
     - 14.01
     - 0.21
     - 26.98
     - b5 23.89, s1 1.32, s2 1.18

The wiring to vcm of the nets that join each summing node in phase 1 (s, hp and the b plates) is that integrator's summing-node capacitance: 0.7777 units at C1's and 1.6859 units at C2's, most of the latter hp2's bottom plate over the substrate (Ch2's bottom plate is the holding node, against the rule of "Capacitors" in the architecture, because Ch2's other plate is the OTA input x2, which holds charge as well). design/summing_node.json carries both values, and the prewarp takes each as a grounded input on its summing node (``Integrator.input_sum`` in the closed forms, ``summing`` in the biquad's network). The z-model of the plan at tt, each kind of wiring added in turn:

.. list-table::
   :header-rows: 1

   * - Model
     - Notch (Hz)
     - Change (%)
     - At 50 Hz (dB)
   * - plan, no wiring
     - 50.03044
     - 0
     - 58.0
   * - with the plates' own
     - 50.03000
     - -0.0009
     - 58.1
   * - and the wiring to vcm
     - 50.01233
     - -0.0362
     - 64.2
   * - and to driven nets
     - 50.01866
     - -0.0235
     - 53.7
   * - and between quiet nets
     - 50.00154
     - -0.0578
     - 58.5
   * - the plan with the prewarp's grounded inputs alone
     - 49.99409
     - -0.0727
     - 65.9

So all the wiring puts the z-model's notch 0.0149 % above the model that the prewarp solves (the last row), and that is the wiring-coupling line of the notch error budget (0.05 %). ``make wiringcheck``, a step of .ci/run, extracts the filter and fails when that figure passes 0.05 % either way. The fault array_lanes_unshielded, which drops the vss wires around the quiet wires in the lanes of driven bottom plates, puts it at -0.135 % (hp2 to v1 44.9 fF, to vin 37.0 fF). The couplings between quiet nets (s1 to s2 by 88 fF) carry the charge of the OTAs' input errors only, which A0 near 306 makes a few tenths of a percent of the signal, so they move the notch by -0.034 % although they are 1.6 % of C1. The couplings into hp2 from vin, vout and v1 (39 fF) come from units of C7, C2 and C1 stacked over and under Ch2 units in the map (1.15 um apart): 11, 12 and 12 such neighbours. The response bench at tt on the extracted filter put the notch at 49.9948 Hz, 0.0135 % below the z-model with all the wiring (``signoff sim signoff/notch_filter.toml response --corner tt --samples 0``, this tree).

Before the lanes of the capacitor array were ordered by kind (see Capacitor array), the array ran hp2 between v1, vin and vout in its bottom-plate lanes, and the filter's extraction coupled hp2 to v1 by 89 fF, to vout by 41 fF and to vin by 21 fF. A coupling from v1 into hp2 adds to C3 in the second integrator's phase 1, and the benches put the notch at 51.90 to 52.38 Hz and 20.1 to 22.1 dB at 50 Hz (commit b775423). With the lanes ordered and before the summing nodes were folded in, the response bench at tt gave 49.9580 Hz and 55.5 dB, against 49.9643 Hz from the z-model with the wiring; with the fold it gave 49.9870 Hz and 64.4 dB (a copy of the tree, the clear switches and gate lines still as in commit b775423).

Supply rejection after extraction
---------------------------------

With the lanes ordered, the extracted filter still gave 38.7 dB of psrr_1khz at ff_hot and 40.6 dB at ss_cold, against 49.9 and 52.4 dB on the schematic. The psrr bench at ff_hot with one rail rippled at a time (``--at vddd_share=0`` and ``--at vdda_share=0``) gave 63.4 dB with vdda alone and 39.2 dB with vddd alone. Runs of the vddd case on copies of the extracted netlist with wiring capacitors taken out gave 51.8 dB without any, 44.9 dB without those at the quiet nets, 43.8 dB without the 39 between the quiet nets and the clock lines and vddd, and 39.3 dB without those on vddd alone. The clock lines p1e, p2e and clr coupled 0.4 to 1.0 fF into each quiet net, and a clock line at its high level is vddd: every switch beside the array took its gate from the channel, so each gate wire crossed the lines of s1, s2, x1, x2, hp1, hp2 and b3 to b6; and the clear switches across C1 and C2 were transmission gates on the far side of the channel, whose s1 and s2 wires crossed every clock line and vddd, and whose PMOS held the summing node on a drain in an n-well on vddd.

Two changes followed, in the filter generator and in layout/assemble.py:

- The clear switches across C1 and C2 are NMOS (nsw on clr), as the architecture allows for a switch with a side on a summing node, which clr holds at vcm. The clear inverter went with the transmission gates, and the clear rows stay met (v1 16.5 mV at sf_cold).
- The switches beside the array take their gates from four lines of their own (vss, p1e, p2e, clr) between the column and the array, which met4 jumpers below the array join to the channel's lines. The switches between a bottom plate and vcm moved to the far column, so the column beside the array holds only switches with a side on a quiet net and no gate wire crosses a quiet line.

psrr_1khz at ff_hot became 47.3 dB (``signoff sim signoff/notch_filter.toml psrr --corner ff_hot``, this tree); the corners are in "The filter after extraction" (Schematic-level runs of the notch filter).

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
     - 222.38 x 151.48
     - 33,686
     - 36,000
     - 2,758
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
     - 4
   * - inv
     - layout/cells.py
     - 11.04 x 15.96
     - 176
     - 200
     - 13.4
     - 0
   * - nsw
     - layout/cells.py
     - 5.64 x 7.08
     - 40
     - 50
     - 1.2
     - 19
   * - nsum
     - layout/cells.py
     - 5.64 x 6.50
     - 37
     - 50
     - 1.0
     - 5

The cells of one filter add up to 48,386 um2 (51,988 um2 at their budgets), against the target of 60,000 um2 for the whole filter and the specification's 100,000 um2. The clear inverter (inv) joined them with the filter's assembly and left again when the clear switches across C1 and C2 became NMOS; it stays in the library, signed off with the other cells. The OTA's figures are those of "OTA" (Layout), its own sign-off.

Capacitor array
---------------

.. image:: cap_array.png

The picture is made from the GDS by ``make picture`` (layout/picture.py). Each site holds one 10 x 10 um unit of cap_mim_m3_1 or the odd piece of its capacitor, and the map is the plan's, which is common-centroid by construction. A full ring of dummy units surrounds the array, with both plates tied to vss, so LVS drops them as shorted devices.

- The top plates (capm, reached in met4) go to the summing and holding nodes, and the bottom plates (met3) to the driven nodes, as the first node of each MiM line in the netlist says.
- Wires run in lanes between the columns. The odd columns are mirrored, so the lanes alternate between lanes that face the units' contact strips (bottom plates) and lanes that face their top plates. Every pin is labelled on met4 at the left edge.
- The nets come in two kinds. Quiet nets sit near vcm at the end of every phase: the top plates (s1, s2, x1, x2, b3 to b6) and the holding plates hp1 and hp2, which are bottom plates. Driven nets are the other bottom plates (v1, vout, vin, a3 to a6). In every lane the quiet wires lie side by side between two vss wires, at the place among the driven ones where the fewest stubs cross a wire of the other kind (``lane_order``), and the quiet nets take the upper channel between two vss tracks while the driven ones take the lower. The first layout ran hp1 and hp2 among the driven wires with no shield and put a vss wire between every two top-plate wires: the array's extraction coupled hp2 to v1 by 87 fF, to vout by 41 fF and to vin by 21 fF. Ordered by kind, the array is 33,686 um2 against 35,174 um2, and its extraction gives 9.2, 14.3 and 15.1 fF, almost all from units stacked over and under each other ("Couplings after extraction" above).
- No wire crosses the plates of a C1, C2 or C7 unit.
- Each piece is placed on its capacitor's site nearest the centre of the array.

Magic grows a MiM plate by half its length each way from the origin and rounds each half to its 5 nm grid, so a length that is an odd multiple of 5 nm is drawn 5 nm long (9.965 um became 9.970 um, 10.095 um became 10.100 um). layout/mim_devices.tcl trims that row of capm off the top edge, and layout/cap_array.py reads back every piece's drawn length and stops when it differs from the plan. Placing the plan's pieces on a 10 nm grid would remove the trim. Magic's extraction adds about 9.5 fF between the plates of every unit (4.6 %), in the same ratio for the pieces within 0.002 %, so the ratios of the capacitors are not affected.

The extraction of the array alone couples the quiet nets to each other, s1 to s2 by 86.6 fF and s2 to x2 by 59.4 fF, since no shield lies between them any more; what that does to the notch is in "Couplings after extraction" above, from the filter's extraction.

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
