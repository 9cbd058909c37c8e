Notch filter at transistor level
================================

The filter cell ``notch_filter`` holds two OTAs, the FGI integrator pair of "Z-model and the FGI integrators" built from transmission gates and NMOS switches, the capacitor array of the plan, a constant-gm bias and a non-overlapping clock generator. Everything is a 5 V device of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po_0p69 and cap_mim_m3_1). ``wimprew size`` writes every schematic and symbol under xschem/ from the tables in ``wimprew.cells`` and ``wimprew.notch`` and from the capacitor plan, and xschem writes the netlist at build time.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Use
   * - vdda
     - supply
     - OTAs and bias, 3.0 to 3.6 V
   * - vddd
     - supply
     - switch drivers and clock generator, same voltage on its own rail
   * - vss
     - ground
     - the only ground and the substrate tie. The rows psrr_1khz, psrr_1khz_vdda and psrr_1khz_vddd cover ripple on vdda and vddd with the sources of vin and vcm referred to vss. Noise between vss and the ground of those sources reaches vout through the capacitance of the summing and holding nodes to the substrate, and no PSRR row covers it
   * - vin
     - input
     - signal, referred to vcm. Every row that the benches print is measured with vin within 200 mV of vcm (a 100 mV peak tone plus levels of up to 100 mV in the response bench, a 100 mV peak tone in the psrr and clear benches, vin at vcm in the others) and holds there at every corner. At larger inputs the first integrator's output v1 nears the rails, and a 1 V peak input at 50 Hz clips it and fails attenuation_50hz at ff_hot
   * - vout
     - output
     - second integrator output, valid at the end of phase 1
   * - vcm
     - input
     - analog ground, 1.2 V
   * - clk
     - input
     - 8333.3333 Hz, 50 % duty, vddd levels; phase 1 while clk is high
   * - clr
     - input
     - clear, active high

Capacitors
----------

The prewarp runs at the OTA's A0 and its input and gate-drain capacitances at tt, all from the gain table design/ota_gain.json, and gives the prewarped C1 and C2 ("Z-model and the FGI integrators", Prewarp at the OTA's gain and capacitances). It also takes each integrator's summing-node capacitance from the extracted filter as a grounded input on its summing node (design/summing_node.json, written by ``make summing``; "Layout of the filter", Couplings after extraction): 0.7777 units for the first integrator and 1.6859 for the second. With them C1 went from 25.99642 to 25.96112 units (-0.136 %) and C2 from 26.04617 to 26.04211 (-0.016 %), which put the plan's z-model notch without the wiring at 50.0304 Hz and with the extracted wiring at 50.0015 Hz, where the plan before gave 49.9966 and 49.9643 Hz. The response bench at tt on the extracted filter moved from 49.9580 to 49.9870 Hz with the fold alone, and gives 49.9948 Hz with the layout changes of "Supply rejection after extraction" as well. ``wimprew.capplan`` turns the values into 10 um x 10 um units of cap_mim_m3_1 plus one odd piece each. The plan (design/plan.json) is generated and committed, and the schematic writer reads it.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Capacitor
     - Value (units)
     - Drawn
     - Plates (top, bottom)
   * - C1
     - prewarped
     - 25 units and 9.605 um
     - s1, v1
   * - Ch1
     - 1
     - 1 unit
     - x1, hp1
   * - C5, C6
     - 1
     - 1 unit each
     - summing side, driven side
   * - C2, Ch2
     - prewarped
     - 25 units and 10.430 um each
     - s2, vout and x2, hp2
   * - C3
     - 1
     - 1 unit
     - summing side, driven side
   * - C4
     - 1.0095594
     - one unit lengthened to 10.095 um
     - summing side, driven side
   * - C7
     - 26.779371
     - 26 units and 7.760 um
     - s2, vin

The array is 10 x 11 sites in a ring of dummy units on vss, 156 sites in all.

Switches and clear
------------------

Transmission gates on the signal side use a 2/0.5 um NMOS and a 4/0.5 um PMOS. Switches whose node sits at vcm or at a summing node are single NMOS devices of 1/0.5 um. Where such a switch is the first to open on an input capacitor whose other plate is still driven through a gate, it is a 0.42/0.5 um device (cell ``nsum``): C6, C5, C4 and C3 on their summing side, and C3 on its vcm side in phase 2. Its channel charge divides through the input capacitor and that gate, whose resistance follows the signal, and at 1/0.5 um this moved the effective C3 and C6 past the charge-injection line of the budget ("Schematic-level runs of the notch filter", Charge injection). Both integrators integrate in phase 1 and hold in phase 2. Every switch on the summing-node side of a capacitor, and every switch that ties that side to vcm, runs on an early phase (p1e, p2e), so it opens before the signal-side switch and the channel charge of the latter cannot reach the integrator. The signal-side switches run on the late phases (p1, p2) and their complements.

clr closes an NMOS across C1 and across C2, an NMOS across each holding capacitor, and an NMOS from each summing node to vcm. The clock keeps running during a clear. Every clear switch has a side on a summing node, which clr holds at vcm, so none needs a PMOS. The switches across C1 and C2 were transmission gates with an inverter for the complement of clr until the filter's extraction showed the PMOS drain on the summing node, in its n-well on vddd, among the paths of vddd into the summing nodes ("Layout of the filter", Supply rejection after extraction).

Clock generator
---------------

A NOR pair makes the early phases. Each NOR takes clk (or its complement) and the other phase's late output through a gap delay, so an early phase rises only after the other late phase has fallen and the gap delay has passed. The late phase of each early phase is the OR of that early phase and a copy delayed by a lead stage, so both rise together and the late phase falls about 30 ns after the early one. Complements come from one more inverter.

The delays come from slow inverters: 0.42/20 um NMOS and 1.26/20 um PMOS loaded by a gate-oxide capacitor (nfet_g5v0d10v5 with drain, source and body on vss). The lead stage has a 5/4.5 um load, and each gap delay is two stages with a 10/10 um load. Gates and buffers are 1/0.5 um NMOS and 2/0.5 um PMOS (4/0.5 um in the series PMOS of the NOR).

Own targets, at every locked corner with 200 fF on each output:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Target
     - Reason
   * - lead of the early falling edge
     - 10 to 100 ns
     - the early switch must open first, and the late one well before the next phase
   * - non-overlap
     - 80 to 500 ns
     - a gap that stays positive over corners, short against the 60 us phase
   * - complement skew
     - at most 5 ns
     - a transmission gate half-open at the wrong time leaks charge

Bias
----

The bias is a constant-gm loop. MN1 (4/4 um) is diode-connected, MN2 is four units of it over a 22.5 um res_xhigh_po_0p69 resistor, and MP3 and MP4 (6.5/4 um, the size of the OTA's bias diode) mirror the two branches. gm of MN1 is then about 1/R, which gives 1 uA at tt. Two more units of MN1 (MO1, MO2) sink 1 uA each from the bias diodes of the two OTAs. The OTA's bias diode is referred to vdda, so both tails follow vdda.

The loop also holds at zero current, so a start-up branch pulls vbp down while vbn is low. Four 0.42/20 um PMOS in series, with their gates on vss, pull node st up. A 1/1 um NMOS on vbn pulls st down once the loop runs, and a 1/1 um NMOS from vbp to vbn, gated by st, kicks the loop while st is high. The pull-up draws about 0.4 uA for good.

The output current follows mobility and the resistor. It is lowest at ss_cold, where the resistor is high and cold, and highest at ff_hot. The OTA's gain changes little with it, because gm and the output conductance both scale with the current in weak inversion, and its unity-gain frequency stays well above what settling in a 60 us phase needs.
