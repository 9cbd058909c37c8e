Schematic-level runs of the notch filter
========================================

These runs take the filter's netlist as xschem writes it from the generated schematics (netlist/notch_filter.spice). Most of them are studies that set the design and the bench budgets, each repeated by ``make <study>`` into build/<study>/report.json. The PSRR and response benches at the end are benches of the filter's sign-off. All figures below come from the runs of ``make blocks``, ``make charge``, ``make tones``, ``make tones-one-pole`` and ``make probe`` on the filter netlist of commit ad92786, with one ngspice thread per run. Later commits put the OTA's input pair in its own n-well and renewed the capacitor plan for the new A0. Those studies were not run again on that netlist.

Bias and clock generator
------------------------

``make blocks`` runs bench/studies/cells/bias.sp and bench/studies/cells/clockgen.sp at the five locked corners. The bias drives two OTA bias diodes (pfet_g5v0d10v5, 6.5/4 um) and is started from 0 V with vdda ramped in 1 us and in 10 ms. The start ratio is the output current 2 ms after the ramp over its operating-point value. The clock generator runs from an ideal clk with 200 fF on each of its eight outputs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 20 20

   * - Corner
     - iout1 (uA)
     - iout2 (uA)
     - Own (uA)
     - Start, 1 us ramp
     - Start, 10 ms ramp
   * - tt
     - 0.998
     - 0.998
     - 2.34
     - 1.0000
     - 1.0000
   * - ss_cold
     - 0.615
     - 0.615
     - 1.54
     - 0.9961
     - 1.0000
   * - ff_hot
     - 1.515
     - 1.515
     - 3.27
     - 1.0000
     - 1.0000
   * - fs_hot
     - 1.046
     - 1.046
     - 2.47
     - 1.0000
     - 1.0000
   * - sf_cold
     - 0.934
     - 0.934
     - 2.39
     - 1.0000
     - 1.0000

"Own" is the bias's supply current less its two outputs (the start-up pull-up and the two core branches).

As a hand check at tt, the resistor is 2000 ohm/sq x 22.44 um / 0.634 um plus two heads, about 71 kohm. A loop in weak inversion would give n Ut ln 4 / R = 1.3 x 25.9 mV x 1.386 / 71 kohm = 0.66 uA, and one in strong inversion 2 (1 - 1/2)^2 / (k' (W/L) R^2) = 0.99 uA for an assumed k' of 100 uA/V^2. The simulated 0.998 uA lies between the two, as it must for MN1 at 4/4 um in moderate inversion.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Lead 1 (ns)
     - Lead 2 (ns)
     - Gap 1-2 (ns)
     - Gap 2-1 (ns)
     - Skew (ns)
     - vddd (uA)
   * - tt
     - 31
     - 34
     - 225
     - 228
     - 2
     - 0.356
   * - ss_cold
     - 31
     - 32
     - 218
     - 216
     - 2
     - 0.179
   * - ff_hot
     - 42
     - 41
     - 285
     - 282
     - 2
     - 0.387
   * - fs_hot
     - 37
     - 36
     - 242
     - 243
     - 2
     - 0.524
   * - sf_cold
     - 21
     - 23
     - 156
     - 160
     - 1
     - 0.364

Every corner meets the clock generator's own targets (lead 10 to 100 ns, non-overlap 80 to 500 ns, skew at most 5 ns). The edges are read at half supply with a 5 ns time step, so the figures carry about 1 ns of quantisation. The hand figure for the lead at tt is the time for the lead stage's 1.26/20 um PMOS to lift about 70 fF (the 5/4.5 um load and the next gate, at an assumed 2.9 fF/um^2) by half the supply: with an assumed k'p of 30 uA/V^2 and |Vt| of 1 V it carries about 5 uA, which gives 23 ns against the simulated 31 to 34 ns. The sense of each figure (late edge after early edge) is pinned by the unit tests on canned edges.

Charge injection (design review D2)
-----------------------------------

``make charge`` runs each integrator alone (bench/studies/charge) with the filter's own switch cells and clock generator, ideal capacitors of the planned values and a one-pole op-amp of gain 1e4 with the OTA's unity-gain frequency and about its input capacitance. A step of +100 mV and one of -100 mV are applied in turn on C6 (Nagaraj-86) or C3 (Ki-89), and the per-period increment of the sampled output is fitted over 14 periods. Half the difference of the two increments, over the exact charge model's, gives the effective capacitor; their mean is the offset that the switches inject.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Capacitor
     - Effective error (%)
     - Offset (uV per period)
   * - tt
     - C6
     - -0.0126
     - +2108
   * - tt
     - C3
     - -0.0108
     - +772
   * - ss_cold
     - C6
     - -0.0133
     - +1910
   * - ss_cold
     - C3
     - -0.0117
     - +701
   * - ff_hot
     - C6
     - -0.0081
     - +2033
   * - ff_hot
     - C3
     - -0.0058
     - +748

All six are within the 0.02 % line of the notch error budget. The first switch sizes did not meet it. With every NMOS switch at 1/0.5 um and transmission gates of 1/0.5 and 2/0.5 um (``make charge`` on an uncommitted state before commit 83f0366), the errors were -0.051 % (C6) and -0.049 % (C3) at tt, -0.059 % and -0.058 % at ss_cold and -0.024 % and -0.023 % at ff_hot. Exploratory runs of bench/studies/charge/nagaraj.sp at tt with one switch instance made four times wider, which are not kept in the repository, located the cause. Widening only the summing-node switch of C6 moved its error to -0.200 %, while widening either switch to vcm of the same branch left it at -0.048 %. The channel charge of the first switch to open on a sampled input splits between the two sides, and the share through the input capacitor depends on the resistance of the signal-side transmission gate, which follows the signal. The fix is the ``nsum`` cell (0.42/0.5 um) for every first-opening switch whose other plate is driven through a gate (C6, C5, C4 and C3 on the summing side, and C3 on its vcm side in phase 2), and transmission gates of 2/0.5 and 4/0.5 um.

Two bench details matter. A sample-and-hold of 1 nF hung directly on the op-amp output loaded the one-pole model so that it never settled (a C6 error of +10 %), so the hold capacitors sit behind an ideal buffer in every bench. A plain VCVS op-amp of gain 1e4 with 0.1 fF at its input followed the switch charge on the open summing node with kilovolts during the non-overlap and stopped the run, hence the one-pole model.

First proof at tt
-----------------

``make tones`` applies 100 mV tones at 49.5, 50 and 50.5 Hz for 170 periods each, starting from the z-model's steady state (.ic on the integrator nodes), and one run of the same length with vin at vcm. The latter's samples are taken off the tone runs before the fit, because the filter settles from its own offsets through the poles, which sit near 50 Hz. The fit holds a tone, an offset and the free response of the z-model's poles. The notch is the root of the quadratic through the three complex gains.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Tone
     - Schematic (dB)
     - Without the reference run (dB)
     - z-model (dB)
   * - 49.5 Hz
     - -36.28
     - -35.94
     - -33.99
   * - 50 Hz
     - -46.10
     - -46.03
     - -76.89
   * - 50.5 Hz
     - -32.17
     - -32.32
     - -33.96

The notch of the schematic lies at 49.881 Hz (-0.238 %) with 46.1 dB of attenuation at 50 Hz, inside the specification's 49.5 to 50.5 Hz and above its 40 dB. The z-model of the plan at the same A0 (304.49) puts it at 49.9966 Hz with 76.9 dB. Part of the difference is understood. The OTA's input capacitance on x1 and x2 (about 200 fF, which the prewarp does not know) moves the z-model's notch by -0.034 %, and the effective C6 and C3 above by about -0.012 %. The remaining -0.19 % comes from the OTA. ``make tones-one-pole`` runs the same three tones and reference run with the filter's switches and clock generator but a one-pole op-amp of gain 304.49 with 200 fF at its input (bench/studies/onepole_ota.sp) in place of each OTA. It puts the notch at 49.978 Hz (-0.044 %) with 61.0 dB at 50 Hz, which the z-model with that input capacitance and the effective C3 and C6 account for. The transistor OTA therefore acts in the filter as if its gain were about 150, half its DC gain, although an exploratory run of bench/studies/charge/nagaraj.sp at tt with the OTA and the bias in place of the one-pole model (not kept) put that integrator alone, under a held input step, within 0.07 % of the exact charge model at A = 304.49, most of it the switch charge of the sizes of that time. The gate-drain capacitance of the OTA's inverting input pair, which would add to C1 and C2, is not the path: the operating point at tt gives 8 aF. It uses most of the notch budget of +-0.35 %. The cause, the overlap capacitance that the operating point does not show, is found and taken into the prewarp in the next section. Each tone run took 1,340 to 1,440 CPU s for 170 periods, beside three other ngspice runs on two cores.

A first set of tone runs hung the 1 nF hold capacitor directly on vout and read 41.7 dB at 50 Hz. That figure belongs to the bench error described above, not to the filter.

The tt tone with the OTA's capacitances in the prewarp
-----------------------------------------------------

The gate-drain overlap of the OTA's inverting input pair couples each integrator's output to its x node in both phases and lowers the Nagaraj-86 alpha by four times Cgd/C1 ("Z-model and the FGI integrators", The OTA's capacitances). The plan is prewarped for the OTA's A0 and both of its capacitances as the extracted OTA shows them, which gives the C1 and C2 of "Z-model and the FGI integrators" (Prewarp at the OTA's gain and capacitances). The filter's schematic carries the schematic OTA, whose overlap lacks the wiring between vinn and vout that the OTA's layout adds ("OTA", Results). We therefore ran the tone study twice on the renewed plan, once with the schematic netlist as it is and once with the OTA's extracted cell from its last sign-off run in place of the schematic OTA. Each run compares with the z-model at the capacitances of its own OTA.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Notch (Hz)
     - z-model notch (Hz)
     - At 50 Hz (dB)
   * - OTA's extracted cell (``make tones-extracted``)
     - 49.9953 (-0.009 %)
     - 49.9966
     - 60.32
   * - Schematic OTA (``make tones``, z-model by ``wimprew tones --ota-capacitances 144.196 5.360``)
     - 50.0588 (+0.118 %)
     - 50.0546
     - 51.12

With the OTA as it will be placed, the notch at tt lies 0.009 % below 50 Hz, within the 0.1 % asked of this study, and each run lands within 0.008 % of its z-model. The schematic netlist misses by +0.118 % only because its OTA lacks the layout's overlap, as its own z-model predicts. The 50 Hz depth of the extracted run lies 8.5 dB below that of the z-model of the drawn plan (68.8 dB), which does not hold the switches. We have not split that difference further. The gains at 49.5 and 50.5 Hz agree with the z-model within 0.1 dB. Each tone run took 172 to 215 CPU s for 170 periods with trapezoidal integration and Sparse 1.3, four ngspice runs beside each other on the machine's eight cores.

Cost of the simulation (design review D4)
-----------------------------------------

``make probe`` times the filter's netlist at tt with a 50 Hz tone, over 2 and over 12 periods, so that the operating point and the first period drop out of the figure.

.. list-table::
   :header-rows: 1
   :widths: 12 36 16 16 20

   * - reltol
     - Supplies
     - 2 periods (CPU s)
     - 12 periods (CPU s)
     - Per period (CPU s)
   * - 0.001
     - quiet
     - 5.8
     - 20.0
     - 1.43
   * - 0.001
     - 100 mV square, 1 MHz, both rails
     - 18.7
     - 111.8
     - 9.31
   * - 0.0001
     - quiet
     - 7.6
     - 36.5
     - 2.89
   * - 0.0001
     - 100 mV square, 1 MHz, both rails
     - 28.0
     - 174.1
     - 14.60

The probe ran alone on the machine's two cores. At 2.89 CPU s per period (reltol 1e-4, quiet) the response bench of 64 periods costs about 185 CPU s a corner on the schematic, twice the 90 s of the architecture's first estimate, and the ripple bench's 30 periods cost about 440 s. Runs that share the cores with other ngspice runs take up to 1.5 times the CPU seconds. The budgets of the benches built later were set from these figures, and the extracted netlist will cost more.

The square ripple has edges every 500 ns, and each one forces the solver onto small steps. A quiet run needs its rails as plain sources: a pulse source of zero height still places breakpoints on its edges, which made a quiet period cost 4.1 s instead of 1.5 s in a first probe at reltol 1e-3 with the first switch sizes.

Solver settings
---------------

The transistor-level studies and the sign-off use trapezoidal integration with the Sparse 1.3 matrix package of ngspice. For the studies the setting is placed once, in the model header of wimprew/spice.py (``.options method=trap``), and the sign-off sets the same in signoff/notch_filter.toml (``sparse method=trap reltol=1e-4``). Before this, the studies ran KLU and gear. ``make solver`` runs the filter's netlist (here that of commit 3d8714e) at tt under both settings with a 100 mV, 50 Hz tone from the z-model's steady state at reltol 1e-4, for 2 and for 12 clock periods. vout is compared at the end of every phase 1 over the 12 periods, and the cost per period is taken from the difference of the two lengths.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 14 14 12

   * - Setting
     - Options
     - Largest vout difference (uV)
     - 2 periods (CPU s)
     - 12 periods (CPU s)
     - Per period (CPU s)
   * - KLU, gear
     - ``klu method=gear``
     - reference
     - 24.9
     - 143.7
     - 11.88
   * - Sparse 1.3, trap
     - ``method=trap``
     - 0.80
     - 2.5
     - 12.1
     - 0.96

The two settings agree within the study's limit of 1 uV, and the largest difference is on the first sample. Most of the saving comes from the matrix package. An exploratory run of all four pairings through the same study code (not kept in the repository) gave 10.3 (trap) and 14.1 (gear) CPU s per period with KLU against 1.0 and 1.5 with Sparse.

The charge benches keep their tighter tolerances (reltol 1e-5, abstol 1e-12, vntol 1e-7) under the same setting. With it the effective errors of ``make charge`` move by at most 0.0011 % and the Ki-89 offsets by less than 0.1 uV per period, but the Nagaraj-86 offset falls by 544 uV per period at every corner (+2108 to +1563 uV at tt, +1910 to +1366 at ss_cold, +2033 to +1489 at ff_hot). Exploratory runs at tt, which are not kept in the repository, show that the change follows the matrix package, not the integration method or the tolerances. Under KLU that bench reaches its operating point only by source stepping, after both kinds of gmin stepping fail, and its offset then grows with gmin 2.6 times as fast as under Sparse. Where gmin stepping succeeds (Ki-89, or Nagaraj-86 at gmin = 1e-11) the two packages agree, so we take the KLU figures for an artifact of that path. Under Sparse the offset is linear in gmin, from +1225 uV per period at gmin = 1e-15 to +4615 at 1e-11, so about 340 uV of the figure at the default 1e-12 belongs to gmin. The charge table above was taken with KLU.

Start-up (design review D11)
----------------------------

The bias starts alone at every corner with both ramps (above). A start of the whole filter from 0 V (uic) with vdda ramped in 1 us and then vddd does not complete. Once vddd ramps, ngspice advances in steps of about 0.5 ns at roughly 0.1 CPU s each, and 2.8 us were simulated in 300 CPU s, while a normal period costs about 2 CPU s. Before vddd is up the switches are off and the OTA input node x1 follows vdda to about 3.2 V through the input pair's gate capacitance. Bounding clk and clr by vddd and adding 1e12 ohm shunts did not change the step size. That start was listed as ``miss:filter_startup`` until the startup bench found a way through it (Start-up from 0 V, below).

Supply rejection at 1 kHz
-------------------------

bench/notch_filter/psrr.sp is the bench of the psrr_1khz row, run by ``signoff run signoff/notch_filter.toml`` at all five corners. It starts from the z-model's steady state for a 1 kHz tone (.ic on both integrators, written by ``make benches`` into build/bench/state_1000hz.sp). vin carries a 100 mV, 1 kHz tone and both rails carry a 100 mV, 1 kHz sine in series with their DC sources. The deck runs twice, the second time with the ripple negated, and samples vout at the end of phase 1 through an ideal buffer and a 1 nF hold. The post script (``python3 -m wimprew.psrr``) drops the first period, takes half the sum of the two records as the signal's share and half their difference as the supply's, and fits each 1 kHz amplitude beside an offset and the free response of the z-model's poles. The difference cancels the offset charge that the switches inject every period. psrr_1khz_db is input-referred, the signal gain over the supply gain.

The script prints the residual of both fits but judges neither. It exits non-zero only on a missing, garbled or short record, and a dead filter still prints its small gains as figures, because a voided run would catch no fault ("Design review", D10).

The table gives the figure with the input pair's well on vdda and on the tail node, from 12-period records unless stated. The tail column is the sign-off run on this netlist, the vdda column is ``make psrr-wells`` (the same tree with bench/notch_filter/well_on_vdda.patch applied to the sizing code, so the capacitor plan is the same), and the last column is ``make psrr-study``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Well on vdda (dB)
     - Well on tail (dB)
     - Well on tail, 100 periods (dB)
     - Signal gain
   * - tt
     - 30.79
     - 56.27
     - 56.38
     - 1.0015
   * - ss_cold
     - 30.83
     - 52.41
     - 52.63
     - 1.0020
   * - ff_hot
     - 29.02
     - 49.86
     - 50.00
     - 1.0006
   * - fs_hot
     - 32.53
     - 54.84
     - 54.87
     - 1.0019
   * - sf_cold
     - 29.68
     - 52.97
     - 52.98
     - 1.0008

Every corner meets the specification's 40 dB with the well on the tail, by 9.9 dB at ff_hot. The plan prewarped for the OTA's capacitances (above) moves these by at most 0.01 dB (56.27, 52.42, 49.87, 54.85 and 52.97 dB in the same order, from ``signoff run signoff/notch_filter.toml`` on that plan). The well on vdda reproduces the design review's probe within 0.5 dB ("Design review", M4). With the well on the tail the figures are 2.7 to 6.6 dB below that probe's 59.0, 56.5 and 57.9 dB at tt, ff_hot and sf_cold. The split by rail at tt (``make psrr-rails``, and the same two runs in the copy of ``make psrr-wells``) shows where the rest of the supply gain now comes from.

.. list-table::
   :header-rows: 1

   * - Ripple on
     - Well on vdda (dB)
     - Well on tail (dB)
   * - both rails
     - 30.79
     - 56.27
   * - vdda only
     - 31.17
     - 65.94
   * - vddd only
     - 57.96
     - 59.69

With the well on the tail, vddd now carries two thirds of the supply gain (1.04e-3 of 1.54e-3), so the switches' charge is the leading path. The two rails' supply gains add to within 0.3 % of the gain with both rippled, so the paths add in phase. Our vddd-only figure with the well on vdda is 58.0 dB, where the probe gave 63 to 66 dB. The cause of that difference is not found.

Record length
~~~~~~~~~~~~~

``make psrr-study`` runs the bench for 100 periods at every corner and fits the first N periods of each record for N from 9 to 100. The fit over the first 12 periods gives exactly the figures of the 12-period sign-off runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 9 periods (dB)
     - 12 periods (dB)
     - 100 periods (dB)
     - Shortest within 0.5 dB
   * - tt
     - 56.88
     - 56.27
     - 56.38
     - 9
   * - ss_cold
     - 55.46
     - 52.41
     - 52.63
     - 12
   * - ff_hot
     - 52.26
     - 49.86
     - 50.00
     - 12
   * - fs_hot
     - 55.00
     - 54.84
     - 54.87
     - 9
   * - sf_cold
     - 53.08
     - 52.97
     - 52.98
     - 9

The shortest record that holds the figure within 0.5 dB of the 100-period record at every corner is 12 periods, and the sign-off uses it. At 12 periods the figure reads 0.01 to 0.22 dB low. At the two 3.0 V corners, ss_cold and ff_hot, the supply fit leaves 19 to 21 uV rms against 0.7 to 6.0 uV elsewhere, and 9 periods read 2.3 to 2.8 dB high. The residual grows with the tone, so we take it for a product of the tone and the ripple, which survives the difference of the two runs as a DC and a 2 kHz term. With a 10 mV tone at ff_hot (``signoff sim signoff/notch_filter.toml psrr --corner ff_hot --schematic --at amplitude=0.01``) it falls to 2.0 uV, and the 12-period figure becomes 49.98 dB.

The second method, a plain DFT of the 100-period records, is in "Cross-checks".

Response at every corner
------------------------

bench/notch_filter/response.sp is the bench of the rows notch_frequency, attenuation_50hz, passband_5hz and passband_500hz and of the stretch row notch_spread_mc. It starts from the z-model's steady state for a 100 mV, 50 Hz tone (build/bench/state_50hz.sp, written by ``make benches``). vin carries that tone and a new level for every half period, uniform within +-100 mV from a fixed seed (build/bench/levels.sp, written by ``wimprew levels``). Each level switches 1 us after its clock edge. The deck runs twice, the second time with ``alterparam`` turning the sign of the amplitude, which negates the levels, the tone and the .ic state together. v1, vout and vin are held 20 ns before every clock edge, that is at the end of each phase, behind ideal buffers.

The post script (``python3 -m wimprew.response``) takes half the difference of the two runs, which cancels the switches' offset charge, and fits the model of ``wimprew.identify`` by linear least squares: v1 and vout at the end of phase 1 of the next period from their present values and the input at the end of both phases at lags -1, 0 and +1, eight terms a row with no constant. The first period is left out while the OTAs settle from the .ic state. The figures are computed from the fitted matrices for a continuous tone at its true sampling instants, the gains against the ideal z-model (ideal capacitors, infinite gain). The script exits non-zero on a missing, garbled or short record, on a second run that is not the first negated, and on a fit residual above 2 uV. A dead or detuned filter gets its figures printed.

The holds close before the edge because the early phase's falling edge kicks v1 and vout with the summing switches' charge, and the OTA is still settling from that kick when the late phase falls. Holds on the late phases left a residual of 3.1 to 11 uV and put the notch at tt 2.7 % low at 12 periods. With the holds 20 ns ahead of the edge the residual is 0.11 to 0.36 uV at every corner and mismatch sample.

The sign-off run of ``.ci/run`` on commit 5111c55 (16 periods a run) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch (Hz)
     - At 50 Hz (dB)
     - Gain error at 5 Hz (dB)
     - Gain error at 500 Hz (dB)
     - Residual (uV)
   * - tt
     - 50.0607
     - 50.88
     - -0.0125
     - 0.0330
     - 0.17
   * - ss_cold
     - 50.0617
     - 51.80
     - -0.0037
     - 0.0346
     - 0.23
   * - ff_hot
     - 50.0367
     - 53.50
     - -0.0114
     - 0.0296
     - 0.21
   * - fs_hot
     - 50.0727
     - 49.04
     - -0.0160
     - 0.0352
     - 0.20
   * - sf_cold
     - 50.0368
     - 56.21
     - -0.0045
     - 0.0297
     - 0.23

Every row is met on the schematic, the notch by 0.43 Hz and the attenuation by 9.0 dB at fs_hot. The notch lies above 50 Hz at every corner because the schematic OTA lacks the gate-drain overlap that the prewarp takes from the OTA's layout (see The tt tone with the OTA's capacitances in the prewarp). The 40 mismatch samples at tt give a notch of 50.0648 Hz mean with a sigma of 0.0162 Hz, so 0.049 Hz (0.097 %) at 3 sigma, and 47.4 to 53.6 dB at 50 Hz. That is a sigma over the mean of 3.2e-4, a fifth of the maximum of the stretch row notch_spread_mc (1.6666e-3, 0.5 % at 3 sigma). ``make mc SEEDS=300`` (300 samples at tt on the same deck, commit 5111c55) gives 50.0603 Hz mean, a sigma of 0.0165 Hz and so 0.050 Hz (0.099 %) at 3 sigma, with every sample between 50.014 and 50.103 Hz and 47.2 to 56.1 dB at 50 Hz. That is the capacitor mismatch line of the notch budget (0.1 % at 3 sigma) with the OTAs' and switches' mismatch in it. The 300 samples took 13,970 CPU s.

The long record (``make characterise``, 64 periods a run, the datasheet's figures) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch (Hz)
     - At 50 Hz (dB)
     - Gain error at 5 Hz (dB)
     - Gain error at 500 Hz (dB)
   * - tt
     - 50.0594
     - 50.90
     - -0.0133
     - 0.0331
   * - ss_cold
     - 50.0649
     - 51.47
     - -0.0042
     - 0.0346
   * - ff_hot
     - 50.0387
     - 53.75
     - -0.0117
     - 0.0296
   * - fs_hot
     - 50.0726
     - 49.19
     - -0.0158
     - 0.0353
   * - sf_cold
     - 50.0376
     - 55.76
     - -0.0049
     - 0.0297

The short record lies within -0.006 to +0.003 % of the long one at every corner. At tt the direct tone of ``make tones`` on the same filter and plan put the notch at 50.0588 Hz (above), so the short record reads +0.004 % and the long one +0.001 % from it, inside the short record's 0.05 % line. The same tone read 51.12 dB at 50 Hz, against 50.88 dB from the short record and 50.90 dB from the long one. The gains at 5 and 500 Hz have no second method yet: the direct 500 Hz tone of the cross-checks is not built (``unbuilt:crosscheck``).

Record length and the simulator's error
---------------------------------------

``make simulator-error`` runs the deck at tt for 64 periods at reltol 1e-4 and at 1e-6 and writes the difference of the two, at the sampling instants, to tests/cases/response/simulator_error.json. It is 0.23 uV rms on v1 and 0.50 uV on vout. The fit's tests add it to z-model data from the deck's own stimulus, with a charge each period that moves v1 by 1.54 mV and vout by 0.70 mV in a single run. ``python3 -m wimprew.response --fit-study`` prints the errors per record length, for the drawn plan and for C1 detuned to 55 and 40 dB at 50 Hz:

.. list-table::
   :header-rows: 1

   * - Periods
     - Notch error (%)
     - Attenuation error near 69 dB (dB)
     - near 55 dB (dB)
     - near 40 dB (dB)
   * - 12
     - +0.167
     - -30.1
     - -16.2
     - -2.51
   * - 14
     - +0.193
     - -24.5
     - -9.58
     - +2.05
   * - 16
     - +0.047
     - -18.0
     - -4.35
     - +0.43
   * - 18
     - +0.008
     - -28.8
     - -15.2
     - -3.12
   * - 20
     - +0.058
     - -26.8
     - -13.1
     - -1.64
   * - 24
     - -0.012
     - -21.0
     - -8.20
     - -0.90
   * - 32
     - -0.012
     - -7.40
     - -1.61
     - -0.25
   * - 64
     - +0.001
     - -0.47
     - +0.06
     - +0.02

The notch error is the worst of the three depths. 16 periods is the shortest record within 0.05 %, and the sign-off uses it. 12 periods, as first planned, reads +0.17 %. The error does not fall steadily with the record (20 periods read +0.058 %), so 16 periods passes the line by a small margin, on one measured error at tt. The attenuation of a deep notch reads low, which errs on the safe side. Near 40 dB the short record reads 0.43 dB high. Applied as white error of the same size (0.3 uV) to other stimuli, the 16-period pair scatters by up to 1.1 % (median 0.23 %). The simulator's error on this stimulus is far from white, and the short record holds only because of that. This case is listed in signoff/pending as ``miss:response_white_error``. The long record holds 0.01 % either way.

With a single run and no constant term the fit leaves more than 200 uV of residual, so it is refused. At 10 periods the eight terms are fitted exactly and no residual is left to judge, so the script refuses records that short. A z-model with C6 sampling vin in phase 2 (the second review's first case) reads 34.5 dB at 50 Hz through the same fit, and the filter's arrangement reads 138 dB.

Supply current
--------------

bench/notch_filter/supply.sp holds clr for the operating point, releases it a quarter period from a clock edge, and averages the charge drawn from vdda and vddd over four whole clock periods after the first. idd_ua is the sum of both. The same run prints idd_op_ua, the supply current of the operating point with clr held, which ``make crosscheck`` compares with it. At tt the filter draws 8.613 uA, of which 8.304 uA on vdda (the two OTAs and the bias, equal to the operating point within 0.1 nA) and 0.310 uA on vddd (the clock generator's and switches' dynamic current), against the specification's 100 uA. A run costs 5.6 CPU s.

Clear
-----

bench/notch_filter/clear.sp starts with both integrators charged (the .ic state and the operating point put v1 and vout 0.96 to 1.32 V from vcm), asserts clr for one period from a quarter period into period 2 with the clock running, and releases it as a 100 mV, 50 Hz tone crosses zero. The holds are those of the response bench. The post script (``python3 -m wimprew.clear``) compares v1 and vout at the end of each phase 1 from the release on with the z-model's response from rest to the sampled tone, and prints the difference two periods after clr rises (v1_error_mv, vout_error_mv) and the largest vout difference over the nine periods from the release (release_error_mv). The rows clear_v1 and clear_vout are the project's own, within the 20 mV of startup_output. While the filter had no layout they were stretch rows held by two [[goal]] entries, because an own binding row would have failed on the missing layout. With the layout they are binding rows at every corner on the extracted filter, and the goals are gone. After extraction v1 is 8.5 to 15.2 mV and vout 1.6 to 2.9 mV from the cleared response (``signoff run signoff/notch_filter.toml`` on the tree of the commit that brings the layout).

.. list-table::
   :header-rows: 1

   * - Corner
     - v1 (mV)
     - vout (mV)
     - vout after release, largest (mV)
   * - tt
     - 13.6
     - 1.36
     - 6.9
   * - ss_cold
     - 9.1
     - 0.94
     - 5.5
   * - ff_hot
     - 13.7
     - 1.31
     - 7.5
   * - fs_hot
     - 13.7
     - 1.18
     - 6.3
   * - sf_cold
     - 19.1
     - 2.12
     - 8.5

These come from ``signoff sim signoff/notch_filter.toml clear --schematic`` on commit e970f69. The errors do not depend on the charge before clr (sf_cold gives 19.06 mV on v1 with the .ic charge at 0, 0.25 and 0.5 V), so the clear is complete, and what is left is the charge that the clear switches inject as clr falls plus the switches' offset drift on v1 (1.85 mV a period at sf_cold). The v1 row is met by only 0.9 mV at sf_cold. A clear switch across C2 wired open (tests/faults/c2_clear_open.patch, applied to a copy by ``tests/test_clear_fault.py``) leaves vout 228 mV off at tt and the row missed. A run costs 17 CPU s.

Start-up from 0 V
-----------------

bench/notch_filter/startup.sp is the bench of the rows startup_bias and startup_output. The transient starts with every node at 0 V (uic) and ramps one rail after the other, each in ``ramp`` (1 us by default), vdda first or, with ``vddd_first = 1``, vddd first; the second rail starts as the first is up. Nothing is added to the filter. The bench drives it as a chip would:

- vcm is a controlled source that follows vdda and gives 1.2 V once vdda is up, as a reference on the analog rail does; vin sits at vcm.
- The clock stays low until vddd is up and starts at the first whole period after it, so its edges fall on whole periods.
- clr follows vddd while held, and falls a quarter period after a rising clock edge, at least 2 ms after both rails are up.

No row reads the deck's own measures (qdda, vout_judged, vcm_judged), which signoff prints as well. The deck writes the last instant and the count of steps of the start, the charge drawn from vdda over the clock period that ends 2 ms after both rails are up, and vout - vcm at the end of phase 1 two periods after clr falls, and then runs the operating point with the rails and clr at their DC values, after the start so that it cannot seed it. The post script (``python3 -m wimprew.startup``) prints bias_ratio, the start's mean vdda current over the operating point's, and vout_error_mv, the magnitude of vout - vcm. vdda feeds only the bias cell and the two OTAs, whose tails mirror it, so its current is the bias current at the filter's pins, which a layout's extracted netlist keeps. The output's settled value is vcm: with vin at vcm, the cleared filter's response from rest is zero, as in the clear bench.

The solver runs at reltol 1e-3 and abstol 1e-10 with steps of at most 1.2 us, and stops after a fixed count of steps (12,000 plus 3.5 a microsecond of ramp, 1.6 to 2.6 times the most a healthy run takes). A stall therefore leaves a record cut short, and the post script refuses it; a stall is never a pass.

The rows startup_bias and startup_output judge the deck's own case, 1 us ramps with vdda first. The project's own rows startup_bias_slow and startup_output_slow (``at = {ramp = 1e-3}``) and startup_bias_vddd_first and startup_output_vddd_first (vddd first, 1 us and 1 ms) hold the other three cases to the same limits, so ``signoff run`` judges all four at every corner, 20 runs that the bias and output rows share. ``make crossings`` runs the 10 ms ramps with each rail first at every corner outside CI, and ``python3 -m wimprew.startup --worst`` prints the worst run of each figure against the specification's limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_ratio, 1 us and 1 ms, both orders
     - vout_error_mv, 1 us and 1 ms, both orders
     - bias_ratio, 10 ms
     - vout_error_mv, 10 ms
     - CPU s of a 10 ms run
   * - tt
     - 1.00000 to 1.00000
     - 2.29 to 2.32
     - 1.00000 to 1.00001
     - 2.28 to 2.29
     - 37 to 67
   * - ss_cold
     - 0.99999 to 1.00000
     - 1.60 to 1.60
     - 1.00000 to 1.00001
     - 1.60 to 1.60
     - 43 to 72
   * - ff_hot
     - 1.00000 to 1.00000
     - 2.26 to 2.36
     - 1.00000 to 1.00000
     - 2.25 to 2.34
     - 41 to 74
   * - fs_hot
     - 1.00000 to 1.00000
     - 2.06 to 2.15
     - 1.00000 to 1.00000
     - 2.06 to 2.12
     - 41 to 71
   * - sf_cold
     - 0.99996 to 0.99999
     - 3.41 to 3.43
     - 0.99999 to 1.00000
     - 3.42 to 3.43
     - 33 to 67

The 1 us and 1 ms columns come from ``signoff sim signoff/notch_filter.toml startup --schematic`` on the tree of the commit that brings this table, 335 CPU s for the 20 runs on two cores, 16.8 s a run (12 to 26 s each when the deck runs in ngspice alone). The 10 ms columns come from ``make crossings`` on the same tree (527 CPU s for the ten runs on six cores), and the CPU s of a 10 ms run from the deck run by ngspice alone, four runs at a time. Every run starts, and the bias is within 4e-5 of its operating point 2 ms after the rails are up. The start's vdda current at tt, 8.3035 uA, is the supply bench's 8.304 uA on vdda, a separate run with the clock running from the operating point. vout sits 1.6 to 3.4 mV from vcm two periods after clr falls, which we take for the charge that the clear switches inject as clr falls, as in the clear bench.

``make crossings`` on the tree of commit 3df02a0, whose clear switches across C1 and C2 are NMOS, ran nine of the ten 10 ms starts (bias_ratio 0.99999 to 1.00000, vout_error_mv 1.82 to 3.73). The tenth, fs_hot with vddd first, stopped at its count of steps at 7.85 ms, so it gave no figure (``miss:startup_fs_hot_vddd_first_10ms``). The sign-off's 1 us and 1 ms starts all ran on the extracted filter ("The filter after extraction").

The arrangement was found on ngspice runs of the same deck outside the sign-off, at all five corners with 1 us, 1 ms and 10 ms ramps in both orders:

- With vcm following the higher rail and the clock held until vddd is up, all 30 cases started, but ff_hot with vddd first and 10 ms ramps cost 172 CPU s, against 33 to 74 s for the other 10 ms runs.
- With vcm following vdda and the clock held, all 30 started, the costliest 10 ms run took 74 CPU s and ff_hot with vddd first 41 s. The bench keeps this arrangement (``vcm_higher = 0``; 1 selects the other).
- In the first study ("Wimprew architecture", Start-up in ngspice) vcm also followed vdda, and ff_hot and fs_hot with vddd first and 10 ms ramps stalled. What differs here is the clock held until vddd is up, with its edges on whole periods, and clr following vddd. The same deck with the clock running from the start (``clock_start = 0``, an ideal source at full swing while vddd ramps) finished ff_hot with vddd first and 10 ms ramps in 145 CPU s and 40,752 steps, while fs_hot had reached only 6.0 ms after 30,000 steps and 392 CPU s, the crawl of the first study. With the clock held both finish in 41 CPU s. These probe runs were made by ngspice alone on the deck with the parameters changed, and are not repeated by a make target.

The bench sees a dead bias. With the bias cell's start-up kick removed (tests/faults/bias_startup_removed.patch, the [[fault]] bias_startup_removed), the loop stays in its zero-current state at ss_cold and sf_cold (a ratio within 2e-5 of zero), starts half way at tt (0.52) and is started by leakage at ff_hot and fs_hot (1.000), so startup_bias fails. The output row does not see it: with vin at vcm and both OTAs off, vout stays 2.0 mV from vcm at ss_cold and sf_cold, inside the 20 mV. The output row shows that the cleared filter leaves vcm cleanly, not that it runs. The bias row carries that; the response bench voids a dead filter's run rather than failing its rows (``miss:response_dead_filter``).

Supply ripple at 1 MHz
----------------------

bench/notch_filter/ripple.sp is the bench of the stretch row psrr_1mhz_square, judged at tt only, as the row's locked corners say. Both rails carry a square of 100 mV amplitude (200 mV from trough to crest) at 1 MHz about their DC value; vin stays at vcm and the run starts from the z-model's state at rest (build/bench/state_50hz.sp with its amplitude at 0). The square's edges sit 150 ns after each clock edge and every 500 ns from there, so none falls within 90 ns of a switch edge. Since 1 MHz is exactly 120 fs, every period sees the same 240 edges at the same instants, and the ripple aliases to DC: it shows as a steady shift of v1 and vout. The deck runs twice, the second time with the square negated, and holds v1 and vout 20 ns before the end of phase 1, as the response bench does. Half the difference of the two records cancels the offset charge that the switches inject every period, which is the same in both runs (1.5 mV a period on v1).

The post script (``python3 -m wimprew.ripple``) fits x[n+1] = A x[n] + c to the half difference from the second period on, with A the z-model's state matrix of v1 and vout (fitted to noise-free z-model data of the drawn plan), so c is what the ripple adds to each state every period. The steady shift is (I - A)^-1 c. psrr_1mhz_db is input-referred: 20 log10(|H(0)| x 100 mV / |shift of vout|), with H(0) = 0.9996 the z-model's gain at DC, that is the gain of a signal at the alias frequency over the gain of the ripple. The script also prints shift_uv (vout), v1_shift_uv, step_uv (c of vout) and fit_residual_uv, the rms of the steps about their mean. It exits non-zero on a missing, garbled or short record and on a residual above 3 uV, and prints the figures of a dead filter (a shift below 1e-12 V reads as 1e-12 V).

The square's edges make the solver's error the largest term. Each run sets reltol in its control block, the second again after ``reset``, which returns every option to the netlist's: a first version set it only once, so its second run ran at the sign-off's 1e-4, and it read 50.72 dB at tt with 3.6 uV of residual. ``make ripple-reltol`` runs the deck at tt for 8 periods at three tolerances, each with the kit's ngspice start-up lines as the sign-off has them, and fits the first 6 and all 8 periods:

.. list-table::
   :header-rows: 1

   * - reltol
     - Periods fitted
     - psrr_1mhz (dB)
     - Shift of vout (uV)
     - Shift of v1 (uV)
     - Residual (uV)
     - CPU s of the 8-period deck
   * - 1e-4
     - 6
     - 55.13
     - -175.0
     - +524.7
     - 4.84
     - 384
   * - 1e-4
     - 8
     - 55.98
     - -158.8
     - +541.1
     - 4.55
     - 384
   * - 1e-5
     - 6
     - 51.39
     - -269.3
     - +386.4
     - 0.51
     - 700
   * - 1e-5
     - 8
     - 52.12
     - -247.7
     - +408.3
     - 1.05
     - 700
   * - 1e-6
     - 6
     - 51.41
     - -268.9
     - +369.7
     - 0.24
     - 1,294
   * - 1e-6
     - 8
     - 51.43
     - -268.3
     - +370.4
     - 0.21
     - 1,294

The sign-off run (``signoff sim signoff/notch_filter.toml ripple --corner tt --schematic``) reads 51.39 dB, -269.3 uV and 0.51 uV, the same as the study's first 6 periods at 1e-5. At 1e-4 the figure reads 3.7 to 4.6 dB high; at 1e-5 the 6-period figure is within 0.02 dB of 1e-6 and the 8-period one 0.7 dB high, so the record is kept at 6 periods. Without the kit's start-up lines (its HSPICE compatibility mode) the same study read 51.74 and 51.49 dB at 1e-5 and 51.35 and 51.36 dB at 1e-6, so the mode moves the figure by less than the solver's error at 1e-5. The post script's bound of 3 uV on the residual lies between the 0.1 to 1.3 uV of every run at 1e-5 (both rails and each alone, with and without the mode) and the 4.6 to 6.4 uV of the runs at 1e-4.

``make ripple-rails`` puts the square on one rail at a time (the ``vdda_share`` and ``vddd_share`` parameters):

.. list-table::
   :header-rows: 1

   * - Ripple on
     - psrr_1mhz (dB)
     - Shift of vout (uV)
     - Shift of v1 (uV)
     - Residual (uV)
     - CPU s
   * - both rails
     - 51.39
     - -269.3
     - +386.4
     - 0.51
     - 531
   * - vdda only
     - 39.15
     - +1101.8
     - +1941.2
     - 0.64
     - 522
   * - vddd only
     - 37.44
     - -1341.6
     - -1520.7
     - 0.10
     - 396

All three are ``signoff sim`` runs at tt on the tree of the commit that brings this table, one after the other on one core, while other runs used four to six of the machine's other cores. The rails' shifts add to -240 uV against -269 uV with both rippled, so the two paths nearly add, and they have opposite signs: each alone would read 37 to 39 dB, and together they cancel to 51.4 dB. The figure therefore rests on a difference of two paths that do not track each other over process, and the other corners, which the row does not judge, may read well below it.

- vddd moves the channel charge of every switch at its turn-off, because the gates of the n-channel switches swing to vddd. The level of the square at each turn-off is the same in every period, so the charge change is a constant charge a period into the summing nodes. By hand, with about 0.1 fC a switch for 100 mV (the estimate for a 1/0.5 um switch in "Wimprew architecture", Supply ripple through the switches) and four switches on the first summing node, the first integrator takes up to 0.4 fC a period; at DC it is balanced through C5 (one unit, 207 fF) by vout, which then moves by up to 1.9 mV. The run gives 1.34 mV.
- vdda reaches the OTAs' outputs through the tails and their capacitances at each edge of the square, and the OTAs recover with their slowest closed-loop mode (887 ns at tt, "Output noise" below). The last edge before the end of phase 1 falls 350 ns before it, so part of each kick is still there when the phase ends, with the same sign in every period. We take this for the vdda path; it is not split further.

The ripple run costs 531 CPU s at tt, against the 300 s of the architecture's table: both runs need reltol 1e-5, and 1e-4 reads 4 to 5 dB high.

Output noise
------------

The stretch row output_noise is the rms of vout at the end of phase 1, integrated from DC to fs/2. The noise bench is a command (``python3 -m wimprew.noise``) that computes it at each corner from the z-model of the drawn plan, with that corner's A0, cin, cgd, MiM unit and temperature. Three shares add as variances:

- kT/C of the switches. In each phase the network is solved as a linear RC circuit, every switch a 10 kohm resistor with its thermal noise and every OTA a single-pole transconductor of the corner's gm and A0 driving the plates on its output. The node covariance at the end of the phase (a Lyapunov equation, in which a charge held by a floating node takes no noise) is frozen into the capacitor charges and carried from period to period by the z-model's charge maps.
- The OTA's white noise, sampled in the same way. Its density is the lowest input-referred density of the OTA's ``.noise`` above fs/2 where the open loop still has gain, and each phase's own closed-loop bandwidth folds it into DC to fs/2.
- The OTA's flicker noise, the excess over that floor from 1 Hz to fs/2, as an error at each amplifier input in both phases, with the phase-2 value half a period late. The holding capacitors store and remove part of it, as they do the op-amp's offset.

``.noise`` runs on the OTA alone with its bias cell and the OTA bench's DC servo (bench/notch_filter/noise.sp), never with switches in the circuit, because the kit's fully-on nfet_g5v0d10v5 shows negative thermal noise. A second OTA on the bias cell's other output, its output held by 1 F, gives gm. The command fails on a missing or garbled spectrum, a missing gm, or a phase that does not settle to 1/15 of a half period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (uV rms)
     - kT/C (uV)
     - OTA white (uV)
     - OTA flicker (uV)
     - White density (nV/rtHz)
     - gm (uS)
   * - tt
     - 191.7
     - 71.8
     - 177.4
     - 11.4
     - 77.4
     - 12.33
   * - ss_cold
     - 154.8
     - 58.3
     - 143.0
     - 10.7
     - 75.4
     - 9.87
   * - ff_hot
     - 230.3
     - 85.9
     - 213.3
     - 12.1
     - 77.6
     - 14.80
   * - fs_hot
     - 190.1
     - 72.7
     - 175.3
     - 11.7
     - 85.2
     - 11.69
   * - sf_cold
     - 190.3
     - 69.1
     - 177.0
     - 11.1
     - 67.6
     - 13.37

These come from ``signoff sim signoff/notch_filter.toml noise --schematic`` on the tree of the commit that brings this table (13.3 CPU s for the five corners). ``python3 -m wimprew.noise --worst FOLDERS`` prints every corner and the greatest, here ff_hot. The OTA's own white noise dominates: at 1 uA of bias its gm is only about 12 uS, so its input-referred density is about 77 nV/rtHz, and the slowest closed-loop mode (887 ns at tt) samples it over about 0.2 MHz. The kT/C share alone is 58 to 86 uV, below the 115 uV that the first estimate gave. It moves little with the switch resistance while R C stays well below the OTA's time constant (69.7 and 77.3 uV at tt with 3 and 30 kohm). The bench does not model the hold of the response bench (100 ohm and 1 nF), which filters the sampled value a little, nor a second pole of the OTA. A corner costs about 2.6 CPU s, most of it in Python and 0.4 to 0.6 s in ngspice.

The filter after extraction
---------------------------

The specification binds after extraction. ``signoff run signoff/notch_filter.toml`` on the tree of the commit that brings this table (on six of the machine's cores, outside .ci/run) judged every row on the extracted filter at the five corners, 16 of 16 spec items met, the benches taking 1,102 s:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
     - Least margin
     - Our own target
   * - notch_frequency (Hz)
     - 49.5 to 50.5
     - 49.9948
     - 50.0257
     - 49.9684
     - 50.0214
     - 49.9678
     - 0.4678 at sf_cold
     - within 0.1 % (49.95 to 50.05): met
   * - attenuation_50hz (dB)
     - at least 40
     - 62.08
     - 57.91
     - 56.26
     - 59.44
     - 56.44
     - 16.26 at ff_hot
     - at least 55: met
   * - psrr_1khz (dB)
     - at least 40
     - 56.18
     - 49.77
     - 47.29
     - 55.24
     - 53.81
     - 7.29 at ff_hot
     - at least 60: missed at every corner
   * - passband_5hz (dB)
     - -0.5 to 0.5
     - +0.0207
     - +0.0184
     - +0.0252
     - +0.0174
     - +0.0239
     - 0.4748 at ff_hot
     -
   * - passband_500hz (dB)
     - -0.5 to 0.5
     - +0.0216
     - +0.0244
     - +0.0165
     - +0.0252
     - +0.0166
     - 0.4748 at fs_hot
     -
   * - supply_current (uA)
     - at most 100
     - 8.65
     - 5.34
     - 12.69
     - 9.31
     - 8.32
     - 87.31 at ff_hot
     - at most 20: met
   * - startup_bias
     - 0.9 to 1.1
     - 0.99999
     - 1.00001
     - 1.00001
     - 0.99999
     - 1.00001
     - 0.09999 at tt
     -
   * - startup_output (mV)
     - at most 20
     - 2.27
     - 1.72
     - 2.18
     - 2.08
     - 2.84
     - 17.16 at sf_cold
     -
   * - clear_v1 (mV)
     - at most 20 (our own row)
     - 12.87
     - 9.50
     - 13.63
     - 12.67
     - 16.48
     - 3.52 at sf_cold
     -
   * - clear_vout (mV)
     - at most 20 (our own row)
     - 1.38
     - 1.02
     - 1.29
     - 1.31
     - 2.10
     - 17.90 at sf_cold
     -

The rows psrr_1khz_vdda and psrr_1khz_vddd (1 kHz ripple on one rail alone, at least 40 dB) have no line in the table, because the psrr bench ripples vdda and vddd together and prints neither figure. Both stand pending.

The area is 68,597 um2 (326.94 x 209.81 um) against the specification's 100,000 um2, 8,597 um2 over our own target of 60,000 um2 ("Layout of the filter", The filter). The project's own start-up rows for the other ramps and rail orders hold the same limits with room to spare: the bias within 3e-5 of its operating point and the output 1.69 to 3.36 mV from vcm (worst with 1 ms ramps, vddd first, at sf_cold). The stretch rows print 3 sigma of 0.0504 Hz (0.10 %) about a mean of 50.000 Hz over the 40 mismatch samples at tt, a sigma over the mean of 3.4e-4 against the 1.6666e-3 of notch_spread_mc; output noise of 154.8 to 230.4 uV; and 24.67 dB of 1 MHz square-ripple rejection at tt. ``make mc SEEDS=300`` on the extracted filter (commit 3df02a0, 3,479 s on eight cores, the crossings beside it for the first 15 minutes) gives 49.9972 Hz mean with a sigma of 0.0155 Hz, so 0.0465 Hz (0.093 %) at 3 sigma beside the 0.0504 Hz of the 40 samples, every sample between 49.935 and 50.038 Hz and 51.4 to 62.7 dB at 50 Hz, with no run voided. That is the capacitor mismatch line of the notch budget (0.1 % at 3 sigma) with the OTAs' and switches' mismatch in it, as on the schematic (0.099 %).

The notch is within 0.065 % of 50 Hz at every corner, inside the budget's 0.42 % and our own 0.1 %. That follows from three changes of the layout and the prewarp, each in "Layout of the filter": the capacitor array's lanes ordered by kind (Capacitor array), the summing-node capacitance of the extraction folded into the prewarp (Couplings after extraction), and the clear switches and gate lines rearranged (Supply rejection after extraction). Before them (commit b775423) the extracted filter missed notch_frequency (51.90 to 52.38 Hz), attenuation_50hz (20.1 to 22.1 dB), psrr_1khz (39.5 dB at ff_hot) and passband_5hz (+0.71 to +0.90 dB). psrr_1khz meets the specification by 7.3 dB at ff_hot and misses our own 60 dB at every corner; the worst corners are the two at 3.0 V. The schematic, which lacks the wiring that the prewarp now folds in, puts the notch at 50.101 Hz with 47.3 dB at tt (``signoff sim signoff/notch_filter.toml response --corner tt --schematic --samples 0``, this tree).

Crossings
---------

``make crossings`` runs the response bench on the extracted filter at every combination of the five processes, 3.0 and 3.6 V, -40 and 85 C and both passive corners: the locked corners and the 36 others of signoff/crossings.toml, whose names give process, supply, temperature and passive corner. On the tree of commit 3df02a0 (``signoff sim signoff/crossings.toml response --samples 0``, beside ``make mc SEEDS=300`` on the machine's eight cores) every row holds at every crossing: the notch at 49.9578 to 50.0354 Hz (-0.084 to +0.071 %), 54.39 to 64.85 dB at 50 Hz, the 5 Hz gain +0.017 to +0.025 dB and the 500 Hz gain +0.016 to +0.026 dB from the ideal z-model. Our own target of 55 dB at 50 Hz misses at ff_3v6_m40_low (54.39 dB), the only crossing below it. The post script voided the run at sf_3v0_85_low for a fit residual of 2.29 uV, above its bound of 2 uV, so signoff counts the rows as not measured there (``miss:crossings_sf_3v0_85_low``); the figures that the script printed before it stopped are in the table, all within the rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Notch (Hz)
     - At 50 Hz (dB)
     - Gain error at 5 Hz (dB)
     - Gain error at 500 Hz (dB)
     - Residual (uV)
   * - tt
     - 49.9948
     - 62.08
     - +0.0207
     - +0.0216
     - 0.97
   * - ss_cold
     - 50.0257
     - 57.91
     - +0.0184
     - +0.0244
     - 0.74
   * - ff_hot
     - 49.9684
     - 56.26
     - +0.0252
     - +0.0165
     - 0.39
   * - fs_hot
     - 50.0214
     - 59.44
     - +0.0174
     - +0.0252
     - 0.65
   * - sf_cold
     - 49.9678
     - 56.44
     - +0.0239
     - +0.0166
     - 1.16
   * - ff_3v0_85_high
     - 50.0188
     - 60.45
     - +0.0184
     - +0.0247
     - 0.82
   * - ff_3v0_m40_high
     - 50.0238
     - 58.06
     - +0.0197
     - +0.0234
     - 0.56
   * - ff_3v0_m40_low
     - 49.9649
     - 55.52
     - +0.0229
     - +0.0158
     - 0.22
   * - ff_3v6_85_high
     - 50.0208
     - 59.43
     - +0.0173
     - +0.0249
     - 0.77
   * - ff_3v6_85_low
     - 49.9645
     - 55.77
     - +0.0228
     - +0.0165
     - 0.60
   * - ff_3v6_m40_high
     - 50.0157
     - 60.69
     - +0.0175
     - +0.0236
     - 1.27
   * - ff_3v6_m40_low
     - 49.9578
     - 54.39
     - +0.0224
     - +0.0159
     - 1.15
   * - fs_3v0_85_high
     - 50.0254
     - 58.33
     - +0.0182
     - +0.0251
     - 0.25
   * - fs_3v0_85_low
     - 49.9744
     - 57.29
     - +0.0233
     - +0.0170
     - 0.15
   * - fs_3v0_m40_high
     - 50.0220
     - 58.90
     - +0.0176
     - +0.0240
     - 0.57
   * - fs_3v0_m40_low
     - 49.9739
     - 56.73
     - +0.0255
     - +0.0163
     - 0.29
   * - fs_3v6_85_low
     - 49.9712
     - 56.95
     - +0.0232
     - +0.0170
     - 0.38
   * - fs_3v6_m40_high
     - 50.0251
     - 57.43
     - +0.0185
     - +0.0249
     - 0.82
   * - fs_3v6_m40_low
     - 49.9680
     - 55.89
     - +0.0241
     - +0.0165
     - 0.26
   * - sf_3v0_85_high
     - 50.0354
     - 55.79
     - +0.0179
     - +0.0256
     - 1.71
   * - sf_3v0_85_low (voided)
     - 49.9874
     - 58.85
     - +0.0219
     - +0.0175
     - 2.29
   * - sf_3v0_m40_high
     - 50.0188
     - 59.93
     - +0.0193
     - +0.0241
     - 1.16
   * - sf_3v0_m40_low
     - 49.9617
     - 55.00
     - +0.0232
     - +0.0165
     - 0.88
   * - sf_3v6_85_high
     - 50.0238
     - 58.68
     - +0.0199
     - +0.0256
     - 0.95
   * - sf_3v6_85_low
     - 49.9671
     - 55.87
     - +0.0242
     - +0.0174
     - 0.59
   * - sf_3v6_m40_high
     - 50.0173
     - 59.43
     - +0.0185
     - +0.0242
     - 0.87
   * - ss_3v0_85_high
     - 50.0301
     - 57.02
     - +0.0187
     - +0.0258
     - 0.16
   * - ss_3v0_85_low
     - 49.9789
     - 57.75
     - +0.0237
     - +0.0178
     - 0.18
   * - ss_3v0_m40_low
     - 49.9775
     - 57.43
     - +0.0242
     - +0.0170
     - 0.52
   * - ss_3v6_85_high
     - 50.0222
     - 59.16
     - +0.0192
     - +0.0259
     - 0.87
   * - ss_3v6_85_low
     - 49.9772
     - 57.77
     - +0.0218
     - +0.0178
     - 0.62
   * - ss_3v6_m40_high
     - 50.0199
     - 59.54
     - +0.0196
     - +0.0248
     - 1.18
   * - ss_3v6_m40_low
     - 49.9772
     - 57.52
     - +0.0234
     - +0.0171
     - 1.39
   * - tt_3v0_85_high
     - 50.0065
     - 64.85
     - +0.0197
     - +0.0253
     - 1.17
   * - tt_3v0_85_low
     - 49.9744
     - 57.00
     - +0.0236
     - +0.0172
     - 0.24
   * - tt_3v0_m40_high
     - 50.0146
     - 60.98
     - +0.0190
     - +0.0239
     - 0.62
   * - tt_3v0_m40_low
     - 49.9752
     - 56.83
     - +0.0244
     - +0.0164
     - 0.40
   * - tt_3v6_85_high
     - 50.0268
     - 58.05
     - +0.0184
     - +0.0254
     - 0.77
   * - tt_3v6_85_low
     - 49.9699
     - 56.38
     - +0.0240
     - +0.0172
     - 0.74
   * - tt_3v6_m40_high
     - 50.0237
     - 58.89
     - +0.0196
     - +0.0241
     - 1.42
   * - tt_3v6_m40_low
     - 49.9696
     - 56.60
     - +0.0233
     - +0.0165
     - 0.82

Faults of the filter
--------------------

Eight faults are [[fault]] entries of signoff/notch_filter.toml, each a patch that signoff applies to a copy of the project. The three on the schematic were first judged on the schematic items of their rows, before the filter was laid out:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Predicted ("Z-model and the FGI integrators", Fault predictions)
     - Seen at tt on the schematic
     - Fails
   * - c1_unit_removed
     - the capacitor plan draws C1 with one unit fewer
     - 50.981 Hz (+1.96 %), 28.1 dB
     - 51.048 Hz (+1.97 % from 50.061 Hz), 27.5 dB
     - notch_frequency
   * - ki89_phase_swapped
     - C4 and C5 take vout at the end of phase 2 and give their charge in phase 1
     - 50.466 Hz (+0.93 %), 31.2 dB
     - 50.506 Hz (+0.89 %), 30.9 dB
     - attenuation_50hz
   * - ota_bias_to_vdda
     - the OTAs' bias node tied to vdda, both tails off
     - psrr_1khz 50 to 55 dB, by hand in the patch
     - 46.7 dB (signal -5.4 dB, supply -52.1 dB), 43.5 dB at sf_cold
     - none

The figures seen come from ``signoff sim signoff/notch_filter.toml response --corner tt --schematic --samples 0`` on a patched copy, and for ota_bias_to_vdda from ``signoff sim signoff/notch_filter.toml psrr --schematic`` on a copy of commit d4f413b with the patch applied.

With the layout in the configuration, every fault is built with ``make renew netlist benches layout`` and judged on the extracted filter. ``signoff run signoff/notch_filter.toml`` on six cores judged them as follows, on the working tree that became commit 3df02a0 before its last two changes: array_lanes_unshielded was not yet in the configuration and was run by hand on a copy of the tree with its patch applied (``make wiringcheck``), and guard_ring_deleted errored because the filter's GDS still held the unused inverter as a second top cell, which the ring check read. Commit 3df02a0 leaves the inverter out, and ``make ringcheck`` passes on its clean tree. The .ci/run of commit c9ac6ee judged all eight, with the same outcome for the other six.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Seen on the extracted filter
   * - nagaraj_ch_dropped
     - wimprew/prewarp.py leaves Ch out of the Nagaraj sum
     - tests/test_prewarp.py::test_worked_example
     - caught
   * - bias_startup_removed
     - the bias cell without its start-up device MS3
     - startup_bias
     - caught
   * - c1_unit_removed
     - the capacitor plan draws C1 with one unit fewer
     - notch_frequency
     - caught
   * - ki89_phase_swapped
     - C4 and C5 take vout at the end of phase 2 and give their charge in phase 1
     - attenuation_50hz
     - 31.16 to 31.57 dB at every corner, but the post script voids tt and ff_hot (fit residual 2.45 and 2.09 uV, above its 2 uV bound), so signoff reads an error and not a fail; pending as ``notch_filter:faults:ki89_phase_swapped``
   * - ota_bias_to_vdda
     - the OTAs' bias node tied to vdda, both tails off
     - psrr_1khz
     - 40.6 to 49.0 dB, met, so not caught; pending as ``notch_filter:faults:ota_bias_to_vdda``
   * - c2_unit_removed
     - layout/cap_array.py draws the first whole unit of C2 as a dummy, so the schematic keeps the planned count
     - lvs of the filter
     - caught
   * - guard_ring_deleted
     - layout/assemble.py leaves out the p+ ring around the OTAs and the bias
     - ``make ringcheck``: "no closed p+ ring around bias, ota and ota"
     - caught in the .ci/run of commit c9ac6ee
   * - array_lanes_unshielded
     - layout/cap_array.py drops the two vss wires around the quiet wires in the lanes that carry driven bottom plates
     - ``make wiringcheck``: "beyond the budget"
     - hp2 to v1 44.9 fF, to vin 37.0 fF; the wiring moves the z-model's notch by -0.135 %; caught in the .ci/run of commit c9ac6ee

With both tails off the OTAs' outputs float, and the filter becomes a passive network of capacitors and switches. The tone still reaches vout through C7 and C2, about one half, as estimated. The ripple reaches it 5 to 10 dB more strongly than the estimate of the junction and overlap paths, so psrr_1khz lands at 43.5 to 49.9 dB over the corners and stays above its limit of 40 dB. The response bench on the same copy voids the run instead of failing its rows, because the dead filter leaves 461 uV of fit residual (tests/cases/response/dead_filter, ``miss:response_dead_filter``). A designer learns of a dead filter from the response rows as "not measured", which fails the sign-off but catches no fault.

Bench budget
------------

CPU seconds of each sign-off bench under ``taskset -c 0,1``, measured with ``time`` on ``signoff sim signoff/notch_filter.toml BENCH --schematic`` alone on the two cores. The clock generator's bench is timed on its extracted cell with ``signoff sim signoff/cells.toml clockgen``. The layout checks of the filter are the seconds that signoff gave for each in the .ci/run of commit b775423 under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Runs and periods
     - CPU s a corner
     - CPU s in all
     - Wall (s)
   * - psrr
     - 5
     - 2 x 12
     - 30
     - 150
     - 92
   * - response
     - 5 and 40 samples at tt
     - 2 x 16
     - 41
     - about 2,100
     - about 1,060
   * - supply
     - 5
     - 1 x 5
     - 5.6
     - 28
     -
   * - clear
     - 5
     - 1 x 12.5
     - 17
     - 86
     -
   * - startup
     - 5, 4 cases each
     - 1 x 2 to 4.4 ms
     - 67
     - 335
     - 176
   * - ripple
     - tt
     - 2 x 6.5
     - 531
     - 531
     - 531
   * - noise
     - 5
     - one .noise of the OTA
     - 2.7
     - 13
     - 13
   * - clockgen (signoff/cells.toml)
     - 5
     - 1 x 2, extracted clock generator alone
     - 5.2
     - 26
     - 15
   * - DRC of the filter, KLayout and Magic
     - 1
     - one run of each deck
     -
     -
     - 16
   * - LVS of the filter
     - 1
     - one extraction and netgen
     -
     -
     - 4
   * - extraction of the filter
     - 1
     - one Magic run
     -
     -
     - 3

The psrr bench costs 1.25 CPU s a period, within its target of 2 x 30 s a corner. The response deck costs 41.4 CPU s at tt (``signoff sim signoff/notch_filter.toml response --corner tt --schematic --samples 0`` alone on one core), within its target of 50 s for both runs, and its 45 runs take about 2,100 CPU s against the 2,250 of the architecture's table without the fault runs, which are not built yet. The response total and wall time are the filter's sign-off less its psrr runs. A whole ``.ci/run`` on a fresh clone of commit 5111c55 under ``taskset -c 0,1`` took 1,205 s (2,348 CPU s), of which the filter's sign-off took 1,157 s. With the supply and clear benches and the two fault runs, commit e970f69 took 1,467 s (2,834 CPU s), of which the filter's sign-off took 1,402 s (1,141 s of benches and 261 s of faults), against the 45 minutes allowed. Over the whole run the two cores were busy 1.93 of the time, so the filter's own run keeps both cores nearly full. The tests take 40 s, 26 s of them the clear fault's copy. The 100-period records of ``make psrr-study`` cost 220 CPU s a corner (five runs beside each other on eight cores).

The whole ``.ci/run`` on a fresh clone of commit 5506817 under ``taskset -c 0,1`` passed in 2,809 s, over the 45 minutes (2,700 s) that the two-core budget allows and within the limit of 60: install 10 s, size 7, netlist 1, benches 5, layout 3, ringcheck 1, tests 68, the OTA's sign-off 15, the cells' 25, the filter's 2,674 (2,069 s of benches and 604 s of faults) and the brown-out monitor's 0. A sign-off of the filter on four of the machine's other cores ran beside it for part of the time. The benches of issues 13 and 14 (ripple 531 CPU s, startup 335) and the fault runs (604 s) are the growth since commit e970f69.

With the layout in the configuration every bench runs on the extracted filter, which Magic gives with 667 capacitors and the diffusion areas of every transistor. One run at tt of each bench with ``signoff sim signoff/notch_filter.toml BENCH --corner tt --samples 0``, with and without ``--schematic``, each alone on one core while other runs used the machine's other cores, took (CPU s, extracted against schematic): response 81.9 against 66.8, psrr 61.5 against 51.0, startup 48.0 against 40.8, clear 34.2 against 19.6 and supply 9.8 against 5.3. Each extracted figure includes about 4 s of extraction, which the sign-off does once. A period therefore costs about 1.2 times the schematic's. The ripple run took 478 CPU s extracted. These schematic figures are higher than those of the table, which were measured on another machine. On six free cores DRC of the filter took 11 s, LVS 3 s and the extraction 3 s.

The whole ``.ci/run`` on a fresh clone of commit b94d98e (schematic benches) under ``taskset -c 0,1`` passed in 2,393 s: install 7 s, size 6, netlist 1, benches 4, layout 3, ringcheck 0, tests 54, the OTA's sign-off 12, the cells' 24, the filter's 2,280 (1,769 s of benches and 511 s of faults) and the brown-out monitor's 1. The filter's sign-off on the extracted netlist took 1,495 s on six cores (1,084 s of benches and 411 s of faults), while that .ci/run used the other two.

With every bench on the extracted filter, the whole ``.ci/run`` on a fresh clone of commit b775423 under ``taskset -c 0,1`` passed in 3,379 s: install 6 s, size 5, netlist 1, benches 3, layout 3, ringcheck 1, tests 59, the OTA's sign-off 16, the cells' 28, the filter's 3,255 (2,560 s of benches and 694 s of faults) and the brown-out monitor's 1. This is 11 minutes over the 45 minutes that the two-core budget allows, and within the limit of 60. The benches grew by 791 s, more than the 350 s or so that a period's 1.2 times the schematic's cost would give. Short runs on the machine's other cores (tests, layout builds and two response decks) went on beside it for part of the time, and the rest of the growth was not traced. The faults grew by 183 s, because c1_unit_removed, ki89_phase_swapped and ota_bias_to_vdda still simulate their rows at every corner (about 7 minutes, beside each other) before signoff reports that those rows miss without them. The cost of a period on the extracted filter is where the time has to come back from: at tt the extracted response deck has 837 equations against the schematic's 777, about the same number of timepoints (6,371 against 6,230 over 4.5 periods), and 19 % more load time and 62 % more factor time per timepoint. Neither ``.save`` of only the probed nodes (72.2 against 72.0 CPU s) nor KLU in place of the sparse solver (78.0 s) made a run cheaper.

The .ci/run of commit 5e88177 (the design of commit b775423) on a fresh clone under ``taskset -c 0,1`` passed in 3,625 s, over the 60 minutes by 25 s: install 10 s, tools 1, size 8, netlist 0, benches 5, layout 4, ringcheck 1, tests 73, the OTA's sign-off 13, the cells' 32, the filter's 3,477 (2,718 s of benches and 758 s of faults) and the brown-out monitor's 1. Two sign-offs of the filter and other runs used the machine's other six cores for most of that time, against the 3,379 s of commit b775423's run.

With every row met on the extracted filter and all eight faults judged, the .ci/run of commit c9ac6ee on a fresh clone under ``taskset -c 0,1``, with nothing else on the machine, passed in 3,114 s: install 8 s, tools 0, size 8, netlist 0, benches 5, layout 4, ringcheck 1, wiringcheck 7, tests 66, the OTA's sign-off 15, the cells' 30, the filter's 2,969 (2,355 s of benches and 614 s of faults) and the brown-out monitor's 0. That is 414 s over the 45 minutes of the two-core budget and within the limit of 60.

A clock period's cost on the extracted filter against the schematic's, from ngspice's ``rusage all`` after the first of the two runs of the response deck at tt (16.5 periods), each run folder copied from ``signoff sim`` and run by ngspice pinned to one core while sign-off runs used six other cores, on the tree of commit 3df02a0:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Equations
     - Accepted timepoints
     - Rejected timepoints
     - Analysis (s)
     - Load (s)
     - Factor (s)
     - Solve (s)
   * - extracted
     - 816
     - 23,067
     - 7,919
     - 43.0
     - 31.4
     - 6.1
     - 2.1
   * - schematic
     - 756
     - 22,528
     - 7,508
     - 25.6
     - 19.4
     - 3.1
     - 1.1

So a period costs 1.68 times the schematic's, about 2.6 CPU s, with the same number of timepoints: the loads of the device models take 73 % of it, and the extracted transistors carry their diffusion areas and perimeters, so every junction capacitance is evaluated. Three settings were tried on the extracted deck, each on the same run folder: ``method=gear maxord=2`` took 30,494 accepted timepoints and 98.6 s for both runs against 74.6 s; ``.option bypass=1`` took 15 % less time but left a fit residual of 24.8 uV (the bound is 2 uV) and put the notch at 50.60 Hz, so it is wrong; and a linear resistance ramp in the holds' switches (``log=FALSE``) stopped at 2 us with a timestep too small. The first place that the runs point to is the bench's own sample-and-hold: the same deck without its six ideal holds took 12,834 accepted and 4,248 rejected timepoints and 25.0 s of analysis, 42 % less, while the deck with only the holds of phase 1 (or only those of v1 and vout) still took 21,925 to 22,383. The fit needs the values at the end of each phase; reading them another way (vin is known from the stimulus; v1 and vout from ``meas`` at the instants) would have to be held to the same simulator error as the holds before it replaces them, and is not done here.

The order of the benches in signoff/notch_filter.toml does not set the order of the runs. A .ci/run of commit 3efc888, which listed the benches longest run first, was stopped after 13 minutes. Its run folders, by time of creation, show the response runs at the five corners first, then the psrr, supply and startup runs, and then the 40 Monte Carlo samples of the response bench at tt, two at a time. This follows the order of the specification's rows (the locked rows first) and not that of the benches, so the reorder was reverted. Where the ripple run falls in that order was not seen before the run was stopped. The fault runs take one run at a time, and no key of the configuration sets that.
