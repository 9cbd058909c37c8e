Design review
=============

We keep one entry here for each finding of the review of the architecture ("Wimprew architecture"), with its failing case, the fix and what carries it. The OTA, the prewarp, the z-model, the capacitor plan, the filter's schematic and its PSRR and response benches are built. Where the last column names a part that is not built yet, that part will carry the finding.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - D1
     - The zeros sit 0.0377 rad from z = 1, so a generic least-squares fit of H(z) scatters the notch by 27 % at 10 uV of sample error and reads 18 to 45 dB at 50 Hz for an ideal notch of 138 dB. A transistor-level run is 15 to 40 uV off at its sampling instants, and the residual never trips the poor-fit exit.
     - high
     - Structured output-error fit (notch and pole angle and radius, gain, offset) started from the z-model, which holds the notch within 0.01 % at 30 uV. A measurement line of 0.01 % in the budget and one direct 50 Hz tone as the cross-check.
     - The response bench's fit (``wimprew.identify``) with its tests on z-model data: noise-free, with the switches' charge each period and with the simulator's error measured on the bench's own stimulus ("Schematic-level runs of the notch filter", Response at every corner). The finding's output-error fit was replaced by the state-space fit of R1 and R5. The direct 50 Hz tone of the cross-checks is not built (``unbuilt:crosscheck``), and ``make tones`` stands in for it at tt.
   * - D2
     - With only two phases, the signal-side and summing-side switches of a branch open on the same edge. Their charge moves the effective C3 and C6 by about -0.65 % at tt and -0.12 % at ss_cold, which puts the notch at 49.67 Hz with 37.7 dB and leaves a corner spread of 0.5 % that no single prewarp removes.
     - high
     - Early copies of both phases, falling about 30 ns ahead, drive every summing-side and vcm-side switch. A charge-injection line of 0.02 % in the budget.
     - ``make charge`` ("Schematic-level runs of the notch filter", Charge injection): with the filter's switch cells and clock generator, effective C6 and C3 are within the line at tt, ss_cold and ff_hot. The first switch sizes missed it through the signal-dependent split of the first-opening switch's charge, and the ``nsum`` cell of 0.42/0.5 um mends it.
   * - D3
     - Magic's MiM generator silently clamps lengths under 2.0 um. At a typical A0 of 46 dB, C1p needs a piece of 0.132 unit (1.19 um) and C2p, Ch2 and C4 need pieces of 0.003 and 0.0096 unit (negative lengths). Rounding or clamping moves the notch by 0.11 to 0.25 %, and LVS can still pass after parallel merging.
     - high
     - A fraction under 0.212 is drawn as one lengthened unit of 1 + f. The plan refuses any length outside 2 to 30 um, and the layout script checks the drawn length.
     - ``tests/test_capplan.py`` sweeps A0 from 40 to 55 dB and the summing-node capacitance from 0 to 2 units, with cases just past 2 um and 30 um. The committed plan draws C4 as one unit lengthened to 10.095 um. layout/cap_array.py reads back the length of every piece that Magic drew and stops when it differs from the plan. Magic also drew lengths that are odd multiples of 5 nm 5 nm long, which layout/mim_devices.tcl trims ("Layout of the filter", Capacitor array).
   * - D4
     - A probe of 112 kit devices took 1.08 s per clock period at reltol 1e-3 and 3.27 s with the 1 MHz square. The first bench plan then came to about 17,100 CPU seconds, 45 to 50 minutes on 8 cores against a target of 30 and a limit of 60.
     - high
     - Bench budgets set from the seconds per period of the real netlist. The 1 MHz square in its own bench at tt, tone runs from the z-model's steady state, a shorter response bench and a total near 6,000 CPU seconds.
     - ``make probe`` on the filter's schematic netlist gives the seconds per period with and without the 1 MHz square ("Schematic-level runs of the notch filter", Cost of the simulation). The budget table is set from it as the benches are built. The step times are printed by ``.ci/run`` on every run.
   * - D5
     - Direct sines as cross-checks need about 1,930 periods at 5 Hz (35 minutes in one ngspice process) and 13 minutes at 50 Hz, and a trnoise check of the integrated noise takes hours.
     - high
     - The 500 Hz gain and the notch are checked with single tones from the z-model's steady state, and the noise on the VCVS and ideal-switch netlist against a kT/C sum by hand. All of it runs in ``make crosscheck`` outside CI.
     - The single tones and the noise check are not built and are listed in signoff/pending as ``unbuilt:crosscheck`` and ``unbuilt:output_noise``. ``make crosscheck`` compares the OTA bench with hand figures ("OTA", Cross-check) and the PSRR fit with a DFT of a long record ("Cross-checks", PSRR at 1 kHz).
   * - D6
     - The threshold difference of nfet_g5v0d10v5 and nfet_05v0_nvt drifts by about -0.43 mV/K and 1 % with process. With the divider set at tt, the falling trip reaches 2.975 V at ss_cold and the rising trip 3.025 V or more, so clr is never released at 3.0 V, and 100 mV of ripple dips below the falling trip.
     - high
     - Derived binding rows in the locked limits for a falling trip of at most 2.90 V, a rising trip of at most 2.97 V and no clr glitch at 3.0 V under either ripple. Reference current densities chosen for a flat response over temperature, and the divider set over all corners.
     - The trip bench at every corner and the bench with monitor and filter together at ss_cold and ff_hot (brown-out monitor).
   * - D7
     - On a stub configuration, signoff found nothing failing under the pending rows of the stretch rows, lef, rebuilt and ``faults:*`` and ended SIGNOFF FAIL. A stretch row never fails, so its pending row is always stale.
     - medium
     - The lock keeps its wildcards (``notch_filter:faults:*``, ``miss:*``, ``brownout:spec:*``) and the first layout's check rows, but the project's copy of signoff/pending holds only rows under which something fails. Stretch rows get none, and spec rows are locked as ``ROW*`` so they also match the ``ROW/schematic`` item while the filter is unbuilt.
     - The project's copy of signoff/pending drops the filter's layout check rows and its ``faults:*`` wildcard while the filter has no layout and no [[fault]] entry. The notch_filter and brownout runs end SIGNOFF OPEN with the lock passing.
   * - D8
     - The notch zeros do not depend on C2. A C2 unit removed through the shared plan changes schematic and layout alike, so LVS passes, and only the poles and the 500 Hz gain move, inside every binding row.
     - medium
     - The fault is planted in the layout script only, so LVS sees 24.73 against 25.73 units (3.9 % against a 1 % match). The same removal through the plan is recorded here as caught by no binding row. Our own C1-unit fault through the plan moves the notch instead.
     - The z-model predicts both removals ("Z-model and the FGI integrators", Fault predictions): C2 moves the poles and the 500 Hz gain with the notch unchanged, and C1 moves the notch. [[fault]] c2_unit_removed, a patch to the array's layout script, fails the lvs of cap_array in signoff/cells.toml (C2 2,504.7 against 2,604.7 um2 of capm). [[fault]] c1_unit_removed, a patch to the capacitor plan, fails notch_frequency on the schematic (51.048 Hz at tt, +1.97 %).
   * - D9
     - In the ideal z-model, reading v2 half a period late or early through C4 and C5 moves only the poles. The notch stays at 138 dB and the 500 Hz gain moves by 0.16 dB either way. The real FGI output in phase 2 is not the held value, so the outcome depends on the rebuilt circuit.
     - medium
     - The fault is predicted on the VCVS bench before its entry is written. The entry names the item the prediction shows, or the fault is listed as a miss with that reason.
     - The prediction in "Z-model and the FGI integrators" (Fault predictions): in the rebuilt circuit the late reading moves the notch and fails attenuation_50hz, which the VCVS biquad confirms, so the entry names attenuation_50hz. [[fault]] ki89_phase_swapped, a patch to the filter generator, fails it on the schematic (30.9 dB at tt, with the notch at 50.506 Hz).
   * - D10
     - With the bias node at vdda, the 10/2 um tails carry 10 to 40 fA at every corner. The tone still reaches vout through C7 and C2 (-6 to -20 dB) and the ripple through junction and overlap capacitance (-40 to -50 dB), so psrr_1khz lands near 25 to 45 dB and may pass. A post script that exits voids the run, and a void run catches nothing.
     - medium
     - The PSRR post script prints small gains as figures and never exits on a dead filter. The fault's PSRR is estimated by hand first, and if the row still passes the fault is listed as a miss with the estimate.
     - ``test_a_dead_filter_still_gives_figures`` and ``test_a_flat_record_prints_the_floor`` (tests/test_psrr.py): the post script prints both small gains and exits 0. The [[fault]] ota_bias_to_vdda runs at every corner and the row stays met at 43.5 to 49.9 dB against 50 to 55 dB estimated by hand, so the fault is listed (``notch_filter:faults:ota_bias_to_vdda``). The response bench voids the same dead filter by its fit residual (``miss:response_dead_filter``).
   * - D11
     - Every bench starts from an operating point that ngspice finds whether or not the start-up branch works. At ss_cold and 3.0 V the PMOS-diode and NMOS-diode loop needs about 2.3 V plus its resistor drop, below about 2 V clr is undefined, and the rails can rise in either order.
     - medium
     - A startup bench from 0 V (uic) with 1 us and 10 ms ramps and each rail first in turn, at every corner. Derived binding rows for the bias current at 2 ms (within 10 %) and the output two periods after clr falls (within 20 mV). The monitor asserts clr while its own bias is missing.
     - The bias starts from 0 V at every corner with both ramps (``make blocks``, "Schematic-level runs of the notch filter", Bias and clock generator). The startup bench (bench/notch_filter/startup.sp) with startup_bias and startup_output and the project's rows for the other ramps and orders, met at every corner with 1 us and 1 ms ramps in both rail orders, and the 10 ms ramps in ``make crossings`` ("Schematic-level runs of the notch filter", Start-up from 0 V). The [[fault]] bias_startup_removed, with the bias cell's start-up kick removed, fails startup_bias. clr during power-up on the trip bench (brown-out monitor), not built (``unbuilt:brownout``).
   * - D12
     - A typical A0 of 46 dB with a floor of 42 dB moves the notch by 0.557 x (1/126 - 1/200) = 0.163 %, over the 0.15 % line. A plain 5T probe gave 44.3 dB at tt and 41.2 dB at ff_hot, already 0.147 % from that one corner.
     - medium
     - The dB floor is replaced by 1/A - 1/A0(tt) at most 0.00269 at every corner and crossing, checked from the measured A0 table. If it fails, the OTA gets more gain and no other line is loosened.
     - The OTA. Its bench measures A0 at every locked corner, and the dc_gain row of signoff/ota.toml (figure ota.a0_db) holds it at 43 dB or more. The prewarp's corner check takes the z-model's notch at every corner, with that corner's A0 and OTA capacitances, within 0.15 % of 50 Hz, which holds 1/A - 1/A0(tt) and the capacitances' spread together ("Z-model and the FGI integrators", Prewarp at the OTA's gain and capacitances). It is tested just past 0.15 % on both sides and with the worst corner in both orders.
   * - D13
     - The architecture's text put the poles at 50.5 Hz and the gain above the notch at 1.019, where the rebuilt z-model gives 50.000 Hz, Q = 1.000 and -0.044 dB at 500 Hz. The supply figure was described as the mean of the two rails' currents. A 100 mV ripple on vddd moves each switch's charge by about 0.1 fC, about -46 dB input-referred for one summing-node switch and -34 dB for four in phase, which would fail psrr_1khz.
     - low
     - The text is corrected, and the supply figure is the sum of the mean vdda and vddd currents. The ripple risk stays open, so the PSRR bench runs at schematic level before any layout.
     - ``test_ideal_values_give_the_notch_at_50_hz`` holds the rebuilt z-model to these figures. The PSRR bench at every corner, on the schematic before any layout: with vddd alone rippled at tt the row still passes, although the switches' charge is the leading path ("Schematic-level runs of the notch filter", Supply rejection at 1 kHz). The supply bench's supply_current row at every corner ("Schematic-level runs of the notch filter", Supply current).

The review also found these sound, so they need no entry: leakage of an off switch at 85 C (about 145 fA, 42 uV on Ch1 over a phase), input-pair headroom at ss_cold, settling (tau 3.4 us), capacitor mismatch (0.100 % of the notch at 3 sigma), kT/C noise (about 115 uV rms), supply current (about 30 uA) and area (46,000 to 61,000 um\ :sup:`2`).

Findings of the revised architecture's review
---------------------------------------------

The review of the revised architecture added findings M1 to M4 and R1 to R5, and all of them are carried.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Carried by
   * - M1
     - The first transistor tone at tt put the notch well below the z-model's ("Schematic-level runs of the notch filter", First proof at tt). The gate-drain overlap of the OTA's inverting input pair couples each integrator's output to its x node in both phases and lowers the Nagaraj-86 alpha by about 0.38 %, and BSIM4's operating-point cgd (8 aF) does not show it.
     - high
     - The OTA bench measures the input and gate-drain capacitances at every corner, ``wimprew gain`` carries them into the gain table, and the z-model and the prewarp take both ("Z-model and the FGI integrators", Prewarp at the OTA's gain and capacitances). The corner check is the z-model's notch at every corner within 0.15 %.
     - The VCVS biquad at gain 100 with 0, 5 and 50 fF of gate-drain capacitance against the z-model ("Z-model and the FGI integrators", The biquad at VCVS gain 100, and ``test_zmodel_matches_ngspice_with_the_ota_capacitances``). The tt tone with the OTA's extracted cell ("Schematic-level runs of the notch filter", The tt tone with the OTA's capacitances in the prewarp, ``make tones-extracted``). The rows gate_drain_capacitance and input_capacitance of signoff/ota.toml. The response rows at every corner, met on the schematic by the sign-off's response bench.
   * - M2
     - KLU with gear integration cost more than ten times the CPU seconds a clock period of the filter at tt that trapezoidal integration with Sparse 1.3 costs at the same reltol.
     - medium
     - Trapezoidal integration with Sparse 1.3 at reltol 1e-4 for every transistor-level study, set once in the model header, as the sign-off already sets it.
     - ``make solver`` ("Schematic-level runs of the notch filter", Solver settings), which holds vout within the study's limit over 12 periods with both settings and gives the seconds per period.
   * - M3
     - From 0 V the whole filter's run takes steps of about 0.5 ns once vddd ramps (2.8 us in 300 CPU s). The stall is in Newton iterations while vddd is low and vcm and vin sit at a fixed 1.2 V, and a clr edge 0.08 ps from a clk edge stopped three of four runs.
     - medium
     - The bench drives the filter as a chip would: vcm and vin follow vdda, the clock stays low until vddd is up and starts on a whole period, clr follows vddd while held and falls a quarter period from any clock edge, and the start runs at reltol 1e-3. Nothing is added to the filter.
     - The startup bench (bench/notch_filter/startup.sp) in the filter's sign-off: the rows startup_bias and startup_output and the project's rows for the other ramps and orders, met at every corner with 1 us and 1 ms ramps in both rail orders on the schematic ("Schematic-level runs of the notch filter", Start-up from 0 V). The post script refuses a run cut short by the deck's count of steps, with a test.
   * - M4
     - On the schematic netlist, a 100 mV, 1 kHz sine on both rails gives psrr_1khz of 29.5 to 32.8 dB over the corners, against the specification's 40 dB. The path is the second OTA's input pair, whose n-well sits on vdda.
     - high
     - The input pair sits in its own n-well, tied to the tail node, in both OTAs (schematic from the sizing code, and the OTA layout with a second well).
     - The psrr bench in the filter's sign-off, which meets psrr_1khz at every corner and misses it with the well on vdda (``make psrr-wells``, "Schematic-level runs of the notch filter", Supply rejection at 1 kHz). The OTA stays signed off with its new layout ("OTA", Results).
   * - R1
     - A linear state-space fit over 16 periods of v1 and vout, with a few +-100 mV steps and a 50 Hz tone, scatters the notch by 0.14 to 1.4 % at 1 uV of white sample error.
     - high
     - A new random level on vin for every half period, switched 1 us after each clock edge, plus the 50 Hz tone, and a model with the input at the end of both phases at lags -1, 0 and +1.
     - ``tests/test_identify.py``: noise-free z-model data fit to rounding, and the deck's own stimulus with the switches' charge and the measured simulator error holds the notch within 0.05 % at the short record (16 periods) and 0.01 % at the long one (64), at notch depths of 69, 55 and 40 dB. The short record against the long one at every corner and against the direct tone at tt ("Schematic-level runs of the notch filter", Response at every corner, and Record length and the simulator's error). White error of the same size still scatters the short record (``miss:response_white_error``).
   * - R2
     - Run 55 times at 127 periods, the response deck alone would take about 16,000 CPU s against 2,500.
     - high
     - The short record of two runs, each a few periods long, about 50 CPU s for the deck. The Monte Carlo count and the binding rows stay.
     - The bench budget table ("Schematic-level runs of the notch filter", Bench budget): 41.4 CPU s a deck at 16 periods, and the step times of ``.ci/run`` under ``taskset -c 0,1``, 20 minutes in all with the 40 samples.
   * - R3
     - 1 us ramps cost about 10 CPU s and 10 ms ramps 27 to 58 CPU s, so the 20 runs needed about 1,200 CPU s against 600. ff_hot and fs_hot with vddd first still stalled with vcm following vdda, and the arrangements that carried them cost 166 to 235 CPU s each.
     - high
     - One arrangement for every case. The sign-off uses 1 us and 1 ms ramps, with a target of 20 CPU s a run and 400 in all, and ``make crossings`` adds the 10 ms ramps.
     - The 20 sign-off runs cost 335 CPU s, 16.8 s a run, and ``make crossings`` starts all ten 10 ms runs with the same arrangement, the costliest in 74 CPU s ("Schematic-level runs of the notch filter", Start-up from 0 V, and Bench budget).
   * - R4
     - 900 plus 5,000 CPU s take 49 minutes on two fully busy cores, and the notch budget's lines added up to 0.38 % while its text claimed 0.35 %.
     - medium
     - The budget is wall time on two cores, with the parallel factor of the filter's run written beside the step times. The notch budget carries the short record's measurement line of 0.05 % and adds up to 0.42 %.
     - The step times of ``.ci/run`` under ``taskset -c 0,1`` and its parallel factor of 1.95 in the bench budget. The short record holds its 0.05 % line in the fit's tests and against the long record at every corner.
   * - R5
     - The switches inject a constant charge every period (1.54 mV a period on v1 and 0.70 mV on vout). With it, the eight-term model of a single run puts the notch 11.5 % off, and a constant term only brings it to -0.12 to +0.29 %.
     - high
     - Two runs of opposite sign, the second with the levels, the tone and the .ic state negated, fitted on half their difference without a constant.
     - ``tests/test_identify.py``: a single run with that charge leaves more than 200 uV of residual and is refused by the post script's 2 uV limit, and a pair holds the notch. The post script refuses a second run that is not the first negated.


Cases from a second review
--------------------------

A second reading of the architecture found three more cases, by reading alone. The first is carried by the response bench and the third by the clear bench. The monitor that must keep the second is not built, and that case is listed in signoff/pending under the key in the first column.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Key
     - Case
     - Rule
   * - review2_continuous_tone (carried)
     - The architecture never says in which phase C6 samples vin. If C6 samples in phase 2 while C7 and vout are read at the end of phase 1, a continuous tone sees the numerator ``C7 (1 - z^-1)^2 + (C3 C6 / C1) z^(-1/2)`` in place of ``z^-1``. At 50 Hz the half-period skew is 0.0188 rad, which with Q = 1 leaves a gain of 0.0188 (34.5 dB of attenuation). A bench that holds vin between steps samples the same value in both phases, so its fit sees ``z^-1`` and the row passes at every corner.
     - C6 samples vin at the end of phase 1, when vout is read ("Z-model and the FGI integrators", Switch arrangement). The response bench carries a continuous 50 Hz tone and computes the figures for a continuous tone at its true sampling instants. ``test_c6_sampling_in_phase_2_reads_below_40_db`` runs the same fit on a z-model with C6 sampling in phase 2, which reads 34.5 dB, and on the filter's arrangement, which reads 138 dB.
   * - miss:review2_clr_release
     - With both rails rising in 1 us, the monitor's bias can be up after 100 us while the filter's bias takes up to 2 ms, which startup_bias still allows. For about 16 clock periods the switches run with weak OTAs and C1 and C2 collect wrong charge, which decays with the 6.4 ms pole time constant. The output must be within 20 mV two periods after clr falls, but the startup bench drives clr itself and can pass.
     - clr is held until both rails and the filter's bias are good, or for a guaranteed delay of more than 2 ms after both rails are up. startup_output is measured with the monitor driving clr.
   * - review2_clear_rows (carried)
     - No sign-off row shows that clr clears the integrators. A clear switch across C2 wired wrongly in both schematic and layout passes LVS, the response, PSRR and supply benches run with clr low, and the startup bench starts from 0 V with C2 already empty. The clear bench has no named figure and no row.
     - Starting from charged integrators, the clear bench (bench/notch_filter/clear.sp) prints both integrator outputs two periods after clr is asserted, against the cleared filter's response from rest, and the largest error after release. The rows clear_v1 and clear_vout are binding at every corner on the extracted filter (8.5 to 15.2 mV and 1.6 to 2.9 mV). ``tests/test_clear_fault.py`` plants a clear switch across C2 wired open in a copy and sees the vout row missed (228 mV at tt).
