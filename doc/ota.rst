OTA
===

The OTA is a single-stage transconductance amplifier of 5 V devices (pfet_g5v0d10v5 and nfet_g5v0d10v5) on vdda. A PMOS input pair with a PMOS tail drives an NMOS current-mirror load, so the output stage sits against vss and a ripple on vdda reaches the output only as a common-mode current through the tail. The input pair sits in its own n-well, tied to its common source (the tail node). With the well on vdda, a ripple on vdda reached the second integrator's summing node through the pair's well and held the filter's supply rejection at 1 kHz near 30 dB ("Schematic-level runs of the notch filter", Supply rejection at 1 kHz). Tying the well to the tail also removes the pair's body effect. The cell contains its tail mirror and takes a bias current at ``ibias``. In the filter this current comes from the on-block constant-gm reference, and the benches feed it from a source.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp
     - input
     - non-inverting input
   * - vinn
     - input
     - inverting input
   * - vout
     - output
     - single-ended output, valid from vcm - 0.6 V to vcm + 0.6 V
   * - ibias
     - input
     - bias current sink, 1 uA drawn out of the pin (gate and drain of the bias diode)
   * - vdda
     - supply
     - 3.0 to 3.6 V, also the n-well of the tail and bias devices
   * - vss
     - ground
     - ground and substrate

Sizing
------

``wimprew size`` sizes the cell from design/ota.toml and writes design/ota.json, which the schematic writer and the layout script both read. The gm/Id tables come from ngspice runs of the kit's models at run time (one run for each device and drain bias, cached under build/gmid).

We size in this order:

- The tail carries two bias units (2 uA), so each side carries 1 uA and the supply current is 3 uA with the bias diode.
- The input pair is set at gm/Id = 12 and the load at gm/Id = 14. Every pair of lengths from 1, 2, 4 and 8 um is tried, and the pair with the least gate area is kept among those that give A0 of at least 49 dB (46 dB plus 3 dB of margin) and lose at most 2.5 dB at either end of the output range. The loss at vcm - 0.6 V is estimated from the load's table at Vds = 0.6 V, and the loss at vcm + 0.6 V from the pair's table at Vsd = Vsg - 0.6 V.
- Widths follow from Id/W at the chosen gm/Id, split into two units a side and rounded up to 0.5 um. The tail is set at gm/Id = 10 with L = 4 um.
- The unity-gain frequency is gm/(2 pi CL) at 10 pF, the phase margin comes from the mirror pole, and the input range at ss, -40 C and 3.0 V is vdd_min - 2/(gm/Id)tail - Vsg. The pair's tables are taken with no body bias, since its well sits on the tail.

The chosen sizes are 2 x 11.5/8 um a side for the pair, 2 x 7.5/8 um a side for the mirror, and 6.5/4 um units for the bias diode (one) and the tail (two). The table compares the estimates with the bench at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Estimate
     - Bench at tt, extracted
   * - A0 (dB)
     - 49.52
     - 49.72
   * - A0 at vcm - 0.6 V (dB)
     - 47.23
     - 47.80
   * - A0 at vcm + 0.6 V (dB)
     - 48.73
     - 49.36
   * - unity-gain frequency (kHz)
     - 191.0
     - 195.7
   * - phase margin (deg)
     - 87.5
     - 88.2
   * - supply current (uA)
     - 3.00
     - 2.99

Bench
-----

bench/ota/ota.sp holds the output at a chosen level with a DC servo (a 1e12 H inductor from vout to vinn and 1 F to ground), so ``.op`` sets the operating point and ``.ac`` sees the open loop into 10 pF. An offset source in the servo moves the output to vcm - 0.6 V and vcm + 0.6 V for the output-range runs. The input range is read from a DC sweep of vcm in unity gain, as the level at which the tail current falls 5 % below its value 200 mV under vcm.

The deck ends with two ac charge runs at the servo's operating point, output at vcm, that measure the capacitances at vinn. They add no element to the circuit, because even a disconnected one moves idd_ua in its eleventh digit. Instead lservo is cut to 1 nH, so that vofs becomes a 1 V ac source between vinn and vout, and vinp is held by vcm.

- Gate-drain: vout is driven while the servo capacitor, cut to 1 uF, holds vinn at ac ground. The current into vinn is the capacitor's current less i(vofs), with the load removed so that little is taken off.
- Input: vinn is driven while the load, raised to 1 F, holds vout. i(vofs) is then the whole current into vinn.

Both are read at 1 kHz, and at 100 Hz and 10 kHz they agree within 0.01 % at every corner on both netlists. cin_ff is the total at vinn less cgd_ff, because the z-model takes the input capacitance as grounded at the summing node and the gate-drain capacitance as a capacitor from the output to that node. With the charge runs in place, every figure that the deck printed before is unchanged to its last digit at tt on both netlists, in the nominal run and in its 30 mismatch samples (``signoff sim signoff/ota.toml ota --corner tt``, with and without ``--schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - a0_db
     - open-loop gain at 1 Hz, output at vcm
   * - ugf_khz, phase_margin_deg
     - unity-gain frequency and phase margin, 10 pF load
   * - idd_ua
     - vdda current, including the 1 uA bias current
   * - gain_ratio_low, gain_ratio_high
     - A0 at vcm - 0.6 V and at vcm + 0.6 V over A0 at vcm
   * - icm_max_v
     - input common-mode ceiling
   * - offset_mv
     - output minus vcm in unity gain
   * - cgd_ff
     - current into vinn per volt of ac on vout at 1 kHz, vinn and vinp at ac ground (fF)
   * - cin_ff
     - capacitance from vinn to ground at 1 kHz, vout and vinp at ac ground, cgd_ff taken off (fF)

Results
-------

These figures come from ``signoff run signoff/ota.toml`` on the extracted netlist (SIGNOFF PASS, DRC, LVS and extraction clean). The limits are the derived targets of the project's own configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - a0_db
     - at least 43
     - 49.72
     - 49.59
     - 49.66
     - 49.64
     - 49.61
   * - ugf_khz
     - at least 100
     - 195.7
     - 219.8
     - 177.0
     - 179.5
     - 221.8
   * - phase_margin_deg
     - at least 60
     - 88.2
     - 88.3
     - 88.2
     - 88.2
     - 88.3
   * - idd_ua
     - at most 10
     - 2.99
     - 2.95
     - 2.99
     - 3.02
     - 2.99
   * - icm_max_v
     - at least 1.3
     - 1.95
     - 1.55
     - 1.77
     - 2.37
     - 2.08
   * - gain_ratio_low
     - at least 0.708
     - 0.802
     - 0.836
     - 0.775
     - 0.775
     - 0.834
   * - gain_ratio_high
     - at least 0.708
     - 0.959
     - 0.997
     - 0.826
     - 0.749
     - 1.001

A0 moves by only 0.13 dB over the corners. The largest value of 1/A - 1/A0(tt) is 4.9e-5 (ss_cold), far inside the 0.00269 of the finite-gain line. The prewarp's corner check takes this and the capacitances together as the z-model's notch at each corner ("Z-model and the FGI integrators", Prewarp at the OTA's gain and capacitances). The same run gives an input offset of -1.03 mV mean with 6.23 mV at 3 sigma over 30 mismatch samples at tt (a stretch row, no limit).

Tying the pair's well to the tail lowered its threshold, so the tail node sits lower and the pair has less drain-source voltage when vout is at vcm + 0.6 V. gain_ratio_high fell from 0.992 to 0.749 at fs_hot and from 1.005 to 0.959 at tt, against its limit of 0.708. The other rows moved by less than 0.1 dB or 3 %, icm_max_v rose by about 50 mV at every corner, and the offset's 3 sigma went from 4.86 to 6.23 mV. The table gives the four main figures with the well on vdda (the sign-off run of commit b63fc13, as recorded in this note at that commit) and on the tail (the run above).

.. list-table::
   :header-rows: 1

   * - Figure
     - Well
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - a0_db
     - vdda
     - 49.67
     - 49.55
     - 49.72
     - 49.68
     - 49.51
   * - a0_db
     - tail
     - 49.72
     - 49.59
     - 49.66
     - 49.64
     - 49.61
   * - ugf_khz
     - vdda
     - 195.0
     - 219.1
     - 177.9
     - 179.7
     - 220.5
   * - ugf_khz
     - tail
     - 195.7
     - 219.8
     - 177.0
     - 179.5
     - 221.8
   * - phase_margin_deg
     - vdda
     - 88.2
     - 88.3
     - 88.1
     - 88.1
     - 88.3
   * - phase_margin_deg
     - tail
     - 88.2
     - 88.3
     - 88.2
     - 88.2
     - 88.3
   * - icm_max_v
     - vdda
     - 1.90
     - 1.50
     - 1.71
     - 2.32
     - 2.04
   * - icm_max_v
     - tail
     - 1.95
     - 1.55
     - 1.77
     - 2.37
     - 2.08

The capacitances at vinn come from the same run, as two stretch rows without a limit. The extraction adds 2.9 fF of wiring between vinn and vout to cgd_ff and about 5.6 fF to cin_ff, against the schematic's figures at tt in the cross-check below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - cgd_ff (fF)
     - 8.235
     - 8.037
     - 8.471
     - 8.270
     - 8.228
   * - cin_ff (fF)
     - 149.75
     - 150.22
     - 149.50
     - 149.51
     - 150.39

``wimprew gain`` reads the A0 table and the two capacitances above from the bench's run logs of that run (build/signoff/ota/spec/ota/CORNER/run.log) into design/ota_gain.json.

Cross-check
-----------

``make crosscheck`` runs the bench on the schematic netlist at tt and an operating point of the same circuit, and compares the bench with the hand figures of the output branch. Both agree within the 10 % allowed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Hand
     - Error
   * - A0, gm/(gds_p + gds_n) (dB)
     - 49.722
     - 49.725
     - -0.04 %
   * - unity-gain frequency, gm/(2 pi CL) (kHz)
     - 196.19
     - 196.83
     - -0.32 %

It also compares the two capacitances with hand figures of the inverting half of the pair (W = 2 x 11.5 um, L = 8 um). cgdo, cgso, toxe and epsrox are read at run time from the kit's pfet_g5v0d10v5 model cards and its tt corner file under $PDK_ROOT, and Cox = epsrox eps0/toxe. These allow 25 %, so that a factor of 2 fails. The hand figures assume the following:

- cgd is the overlap capacitance cgdo W alone.
- The gate-source capacitance is 2/3 W L Cox, the channel charge's share in saturation, plus cgso W.
- The tail follows half of vinn, so half of vinn appears across the gate-source capacitance. The pair's sources hold the tail at 1/(2 gm), about 40 kOhm, while the 141.5 fF of its n-well to the substrate (from the extraction) is 1.1 GOhm at 1 kHz. In the input run the tail moves 0.498 to 0.499 V per volt on vinn at every corner, on both netlists. A tail held at ac ground would double the hand figure to 365 fF and fail by 60 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Hand
     - Error
   * - gate-drain capacitance, cgdo W (fF)
     - 5.360
     - 4.466
     - +20.01 %
   * - input capacitance, (2/3 W L Cox + cgso W)/2 (fF)
     - 144.196
     - 182.482
     - -20.98 %

Both hand figures miss by about 20 %, for reasons that the operating point at tt on the schematic shows. The bench's cgd also holds the fringe and bias-dependent overlap (0.47 fF) and 0.39 fF from the tail, which moves 1.35 mV per volt on vout and so couples through the gate-source capacitance. The pair runs in moderate inversion (gm/Id = 12.4, 0.13 V above threshold), where the model's gate-source and gate-bulk capacitances add up to 0.52 W L Cox rather than 2/3.

Layout
------

layout/ota_devices.tcl writes each unit transistor with Magic's device generator, and layout/ota.py places and wires them with klayout.db. The cell measures 64.5 x 48.7 um (3,144 um\ :sup:`2`, 2,814 um\ :sup:`2` before the pair had its own well), and the extraction of the sign-off run gives 264.7 fF of wiring capacitance.

- Three rows, each with a dummy at both ends: the NMOS mirror (A B B A), the input pair (A B B A, common centroid) and the tail with the bias diode in the middle (T B T).
- Dummies have gate, source and drain joined to their ring, so LVS drops them.
- A p+ ring on vss surrounds the cell. The input pair sits in its own n-well with an n+ ring on the tail node, and the tail and bias devices in a second n-well with an n+ ring on vdda. The wells are 2.0 um apart, the spacing that both rule decks ask for between high-voltage wells on different nets.
- A tap bar without metal crosses the NMOS routing channel, because Magic's latch-up rule (diffusion within 15 um of a tap) failed once the units passed about 15 um in width. Each PMOS row sits close enough to its own ring to need none.
- The tail net runs on a met3 trunk from the pair's channel to the tail devices' channel, and the pair's ring reaches it through via1 on both ring sides.
- mirror and vout run to the NMOS row on two met3 trunks beside the centre line, over the two centre input devices.
- Ports are labelled on met2 (vinp, vinn, vout, ibias) and on the ring met1 (vdda, vss) in the top cell ``ota``.
