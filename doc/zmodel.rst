Z-model and the FGI integrators
===============================

Both integrators of the notch use one switch arrangement. Phase 1 integrates and phase 2 holds. The Nagaraj-86 integrator has a small holding capacitor and is read at the end of phase 2. The Ki-89 integrator holds on a copy of its integrating capacitor (Ch = C2) and is read at the end of phase 1. The figures of the FGI paper ("Reduction of the gain errors in finite gain insensitive switched-capacitor integrator pair") were lost in its copy and the cited letters were not available to us, so the arrangement was rebuilt from the description of Fig. 1 in section 2 and from the alpha and beta given there. The exact charge model of this arrangement (``wimprew.zmodel.step_alpha_beta``) gives the Ki-89 alpha and beta of (10) exactly and the Nagaraj-86 beta of (1) exactly, and the VCVS benches below agree with it.

Switch arrangement
------------------

Node s is the summing node, x the op-amp input and vcm the analog ground.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Element
     - Phase 1 (integrate)
     - Phase 2 (hold)
   * - C2
     - s to output
     - s to output, s joined to x
   * - Ch
     - x to s
     - x to vcm
   * - Inverting input branch
     - input to s
     - both plates at vcm
   * - Non-inverting input branch
     - vcm to s
     - input to vcm
   * - Unswitched branch (C7)
     - input to s
     - input to s (joined to x)

In phase 2 the op-amp holds its output on C2 while Ch stores the error voltage at x. In phase 1 Ch sits between s and x, so s sees only the change of that error over half a period.

In the biquad, C6 (from vin) and C5 (from v2) are inverting branches of the Nagaraj-86 integrator. C3 is a non-inverting branch from v1, C4 an inverting branch from v2 (damping) and C7 the unswitched branch from vin, all into the Ki-89 integrator. Because both integrators take their input charge in phase 1, C6 samples vin at the end of phase 1, when vout is read.

Alpha of the Nagaraj-86 integrator
----------------------------------

The copied alpha of (1) carries a factor (1 + 1/A) in its numerator, and its first-order gain error, (Kh + sum K)/A, disagrees with (4), (8) and Table 1. The circuit decides it. Its alpha is

``alpha = (1 + 1/A) / [(1 + (1 + sum K)/A) (1 + (1 + Kh)/A)]``

so the numerator is right and the first factor of the denominator has lost its ``1 +`` in the copy. The first-order gain error is then (1 + Kh + sum K)/A, as (4), (8) and Table 1 need, and the copied beta, ``1 - alpha sum K / (A^2 (1 + 1/A))``, holds exactly with this alpha. The z-model and the prewarp use this form (``nagaraj_alpha_beta(..., "circuit")``).

With this alpha the exact prewarp condition is the quadratic (2), read with C2p restored on its C2 term, with A0 (A0 + 1) in place of A0^2 in its last term. The two roots differ by about 1e-7 unit, so the tool keeps (2) as read.

The tool solves (2), and (10) for Ki-89, twice. sympy takes the exact binary value of every input as a rational and returns the larger root exactly, and numpy's root must agree with it within 1e-9. The two agree within 1e-14 for A0 from 1 + 1e-9 to 1e9 (tests/test_inputs.py). Rounding 1/A0 to a short rational, as an earlier version did, lost the root above A0 = 1.25e7. Just above A0 = 1 the Ki-89 root of this biquad is negative (-1.2556 units at A0 = 1.000001), and the prewarp refuses it and names the gain.

The bench runs one integrator alone with the filter's ideal values (C1 = 26.277786, Ch1 = 1, C5 = C6 = 1) and a 10 mV step on C6, and fits y[n] = beta y[n-1] + g to 200 samples read at the end of phase 2 (``make vcvs``, build/vcvs/report.json):

.. list-table::
   :header-rows: 1

   * - A
     - alpha, bench
     - alpha, circuit form
     - alpha, copied form
     - 1 - beta, bench
     - 1 - beta, circuit form
   * - 30
     - 0.9641869
     - 0.9641882
     - 0.9962465
     - 7.94e-5
     - 7.89e-5
   * - 100
     - 0.9889804
     - 0.9889808
     - 0.9988631
     - 7.60e-6
     - 7.45e-6
   * - 1000
     - 0.9988870
     - 0.9988871
     - 0.9998859
     - 9.07e-8
     - 7.60e-8

The bench's alpha lies within 1.4e-6 of the circuit form and 3.3 % from the copied form at A = 30. At A = 1000, 1 - beta is below what the bench resolves, since the 1 TOhm shunts of the ideal switches leak charge at a comparable rate. Read at the end of phase 1 instead, the same output gives 0.99529 at A = 30, so the output in phase 1 is not the held value.

Ki-89 integrator and the unswitched C7
--------------------------------------

With its switched inputs only (C3 driven, C4 at vcm), the Ki-89 bench gives alpha 0.9653597, 0.9893496 and 0.9989246 at A = 30, 100 and 1000, against 0.9653605, 0.9893499 and 0.9989247 from (10). With the unswitched C7 on its summing node, the integrator no longer follows (10) with C7 counted in sum K:

.. list-table::
   :header-rows: 1

   * - A
     - alpha, bench
     - alpha, charge model
     - alpha, (10) with C7 in sum K
     - 1 - beta, bench
     - 1 - beta, charge model
     - 1 - beta, (10)
   * - 30
     - 0.9635563
     - 0.9635572
     - 0.9347087
     - 1.46e-4
     - 1.46e-4
     - 1.07e-3
   * - 100
     - 0.9891634
     - 0.9891637
     - 0.9794745
     - 1.48e-5
     - 1.47e-5
     - 1.05e-4
   * - 1000
     - 0.9989226
     - 0.9989227
     - 0.9979088
     - 1.64e-7
     - 1.54e-7
     - 1.09e-6

C7 stays charged on s and x in both phases, so it does not act as a switched input. We therefore keep two forms of the biquad in ``wimprew.zmodel``:

- The alpha-beta form (``biquad_transfer``) builds H(z) from the two integrators' alpha and beta, with C7 counted in the Ki-89 sum as in (18). It reproduces every notch frequency and 50 Hz figure of the FGI row of Table 1 and of Table 2 to the printed digits (``make prewarp PAPER=<the paper's copied text>`` prints them side by side). The copied Nagaraj-86 alpha would put the unprewarped notch at 49.972 Hz, far from Table 1.
- The circuit form (``biquad_network`` with ``Response``) is the exact charge model of the rebuilt arrangement. It matches ngspice, and the project uses it for every prediction.

The two forms differ by -0.019 % in the notch at A = 100 after the prewarp of (17) and (18), and by -0.006 % at the OTA's A0(tt). This residue is inside the 0.15 % finite-gain line of the budget.

The OTA's capacitances
----------------------

The transistor OTA adds two capacitances at its inverting input x. Its input capacitance Ci (gate to source, tail and well) sits from x to vcm, and the gate-drain overlap Cg of the inverting half of its pair sits from the output v to x. Both are present in both phases. The z-model takes them as they are, and the OTA bench measures both at every corner ("OTA", Results).

With the output v = -A x, x' and v' the values at the end of the previous phase 2 (where s is joined to x), and uk the input of branch k, charge conservation in the Nagaraj-86 integrator gives, at the end of phase 1,

- node s: C2 (s - v) + Ch (s - x) + sum Ck (s - uk) = C2 (x' - v') - Ch x'
- node x: Ch (x - s) + Ci x + Cg (x - v) = (Ch + Ci) x' + Cg (x' - v')

and at the end of phase 2, with X and V = -A X the new values,

- node x: C2 (X - V) + (Ch + Ci) X + Cg (X - V) = C2 (s - v) + Ch (x - s) + Ci x + Cg (x - v).

The Ki-89 equations differ only in their branches: Ch equals C2, a non-inverting branch brings -Ck uk' onto s from its sample in phase 2, and C7 carries its charge from x in phase 2 to s in phase 1. ``wimprew.zmodel`` writes these balances for every floating node of a network (``Network``), so the same code serves both integrators and the biquad. The two capacitances are added by ``ota_capacitances``.

Solved to first order in 1/A, Ci and Cg, with K the switched inputs over the integrating capacitor and Kh = Ch/C2, alpha becomes

- Nagaraj-86: alpha = 1 - (1 + Kh + K)/A - (2 + K/Kh) (Cg + Ci/A)/C2
- Ki-89: alpha = 1 - (1 + K)/A - (2 + K) (Cg + Ci/A)/C2

(``ota_alpha_error``). The input capacitance is one more grounded branch divided by the gain, as the closed forms expect. The overlap is not divided by the gain: in phase 1 the output moves with the integrated charge, and Cg pulls x while s floats on the small holding capacitor, so its error is multiplied by the input charge over Ch. In the Nagaraj-86 integrator of the notch (K/Kh = 2) that makes 4 Cg/C1, about -0.38 % at 0.025 unit, and in the Ki-89 integrator about -0.20 %. The test ``test_first_order_ota_error_against_the_charge_model`` holds both forms to 2 % of the exact charge model at Ci = 0.9 and Cg = 0.0025 unit. Because the zeros follow the first integrator, an input capacitance of 188 fF and an overlap of 5.2 fF put the notch of the design prewarped for A0 alone at 49.877 Hz (-0.25 %) in the z-model, with 46.2 dB at 50 Hz. This is close to where the first transistor tone put it ("Schematic-level runs of the notch filter", First proof at tt).

The biquad at VCVS gain 100
---------------------------

The whole biquad runs with ideal switches and two VCVS op-amps of gain 100, from the circuit form's steady state, under a continuous 100 mV, 50 Hz tone for 100 periods. The tone's complex amplitude is fitted beside the free response of the model's poles and an offset, and the notch is taken as 50 - Re(H(50)/H'(50)) with the model's slope (``make vcvs``):

.. list-table::
   :header-rows: 1

   * - Capacitors
     - Notch, bench (Hz)
     - Notch, z-model (Hz)
     - At 50 Hz, bench (dB)
     - At 50 Hz, z-model (dB)
   * - Prewarped at A0 = 100 (C1p = 25.987907, C2p = 25.732571)
     - 49.99062
     - 49.99058
     - 68.51
     - 68.47
   * - Ideal values (C1 = C2)
     - 49.71375
     - 49.71456
     - 38.88
     - 38.87

The test ``test_zmodel_matches_ngspice_at_gain_100`` holds the prewarped case to 0.01 % in the notch and 1 dB at 50 Hz. For the unprewarped case the notch lies 0.29 Hz from the tone, where the linear estimate is worth about 0.002 %.

The same bench takes the OTA's capacitances as plain capacitors around each VCVS op-amp (cin from x to ground, cgd from the output to x). With the prewarp of A0 = 100, the OTA's input capacitance at tt ("OTA", Results) on a 206.58 fF unit and three gate-drain capacitances, the bench follows the circuit form (``make vcvs``). Both notch columns use the one-tone estimate, which the far notch at 50 fF needs, and the z-model's own minimum is given beside them.

.. list-table::
   :header-rows: 1

   * - cgd (fF)
     - Notch, bench (Hz)
     - Notch, z-model (Hz)
     - z-model minimum (Hz)
     - At 50 Hz, bench (dB)
     - At 50 Hz, z-model (dB)
   * - 0
     - 49.95975
     - 49.95971
     - 49.95974
     - 55.79
     - 55.78
   * - 5
     - 49.85772
     - 49.85768
     - 49.85814
     - 44.83
     - 44.83
   * - 50
     - 49.05528
     - 49.05528
     - 49.07446
     - 28.66
     - 28.66

The large value moves the notch down by 0.9 Hz on the bench as in the model, so the sign of the overlap's effect is the one the model gives. ``test_zmodel_matches_ngspice_with_the_ota_capacitances`` holds all three to 0.01 % and 1 dB.

The decks (bench/studies/vcvs) use XSPICE switches of 100 Ohm and 1 TOhm, a sample-and-hold of 1 nF on each output, gear integration at reltol 1e-7 and 0.1 fF on each op-amp input. Without that capacitance the x node and the holding capacitor float together when phase 1 ends and the transient solver stalls.

Prewarp at the OTA's gain and capacitances
------------------------------------------

The design prewarps at the OTA's A0 and its input and gate-drain capacitances at tt, all from the extracted OTA bench ("OTA", Results) through the gain table design/ota_gain.json. A0(tt) is the first row of the corner check below. At the tt unit of 206.58 fF the two capacitances are 0.7249 and 0.03986 unit. The closed forms (3) and (11) give C1p = 26.182498 and C2p = 26.098565 for the gain alone. The exact root of (2) agrees with (3) to 1e-6 and the first-order forms lie 3e-4 and 6e-4 lower.

The closed forms know neither capacitance, so ``prewarp.ota_prewarp`` then solves for C1 and C2 on the circuit form of the biquad with both capacitances in each OTA, so that its notch and pole frequencies equal those of the closed-form design without them (Newton steps on the two frequencies, to 1e-9). With both capacitances at zero the closed forms stand unchanged, which keeps the worked example at C1p = 25.987907 and C2p = 25.732571. For the OTA above this gives C1 = 25.996418 and C2 = Ch2 = 26.046168 units, 0.71 % and 0.20 % below the closed forms, and the circuit form puts the notch at 49.9969 Hz (-0.006 %) with 68.9 dB at 50 Hz, the poles at 50.085 Hz with Q = 0.999, and -0.018 dB at 500 Hz (``make prewarp``). The 50 Hz depth falls from 77.6 dB because the overlap also moves the first integrator's beta, which no choice of C1 restores.

The corner check takes the z-model's notch at each locked corner, with that corner's A0 and capacitances from the gain table and the MiM unit of its cap corner (179.7 fF at cap low, 233.9 fF at cap high), and holds it within 0.15 % of 50 Hz, the finite-gain and OTA line of the notch budget. The table leaves the capacitances out, because they are those of "OTA" (Results).

.. list-table::
   :header-rows: 1

   * - Corner
     - A0
     - Notch (Hz)
     - Shift
   * - tt
     - 306.26
     - 49.9969
     - -0.006 %
   * - ss_cold
     - 301.76
     - 50.0191
     - +0.038 %
   * - ff_hot
     - 304.01
     - 49.9650
     - -0.070 %
   * - fs_hot
     - 303.55
     - 50.0156
     - +0.031 %
   * - sf_cold
     - 302.24
     - 49.9698
     - -0.060 %

The spread comes mostly from the MiM corners, because the OTA's capacitances stay within 3 % over the corners while the unit moves by 13 %. ff_hot is the worst corner, 0.08 % inside the line.

The gain errors (6), (8), (13) and (15) give a reduction of exactly A0/dA0 = 12.5 at A = A0 -+ 8 %. The integrators' alpha and beta give 12.3 to 12.6 for the same case. The phase errors divide by tan(wT/2) in every form, as (9), (14) and (16) do and as the phase of 1/(1 - beta z^-1) needs. (7) as copied multiplies by it.

Fault predictions
-----------------

Each case is the prewarped design above, at A0(tt) with the OTA's capacitances, in the circuit form (``make vcvs``):

.. list-table::
   :header-rows: 1

   * - Case
     - Notch
     - At 50 Hz
     - Poles, Q
     - At 500 Hz
     - Expected to fail
   * - Design
     - 49.9969 Hz (-0.006 %)
     - 68.9 dB
     - 50.085 Hz, 0.999
     - -0.018 dB
     -
   * - Ki-89 output read at the end of phase 2 by C4 and C5
     - 50.466 Hz (+0.93 %)
     - 31.2 dB
     - 50.865 Hz, 1.022
     - +0.147 dB
     - spec:attenuation_50hz (40 dB). The notch stays inside 49.5 to 50.5 Hz.
   * - One unit off C1, through the plan
     - 50.981 Hz (+1.96 %)
     - 28.1 dB
     - 51.070 Hz, 1.019
     - -0.018 dB
     - spec:notch_frequency and spec:attenuation_50hz
   * - One unit off C2, through the plan
     - 49.9958 Hz (-0.008 %)
     - 68.6 dB
     - 51.053 Hz, 0.980
     - +0.315 dB
     - no binding row, so the fault is planted in the layout only (lvs)

Unlike the ideal z-model of the design review (D9), reading v2 half a period late moves the zeros here. In phase 2 the Ki-89 integrator takes the charge of the unswitched C7 as a plain integrator, so v2 at the end of phase 2 carries a share of vin, which C5 passes to the first integrator. The VCVS biquad at gain 100 confirms the prediction: 31.16 dB at 50 Hz on the bench against 31.16 dB from the z-model.

Sampling instant of vin
-----------------------

C6 samples vin at the end of phase 1, when vout is read. For a continuous 50 Hz tone the circuit form gives 68.9 dB at 50 Hz, and 58.9 dB when vin is stepped at the start of phase 2 and held, as the response bench's stimulus will be (``make vcvs``, with the OTA's capacitances). Both lie above 40 dB, but the two stimuli do not measure the same filter, so the attenuation at 50 Hz must also come from a continuous tone (second review, case 1).
