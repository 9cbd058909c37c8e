Cross-checks
============

Each figure that our own scripts compute from a simulation is compared once, at tt, with a second method. ``make crosscheck`` runs them all outside CI. The OTA's A0, unity-gain frequency and capacitances against hand figures are in "OTA" (Cross-check).

Fitted figures of the filter
----------------------------

The figures of the response and supply benches are compared at tt on the schematic netlist, each with a second method of its own. The response bench's notch, 50 Hz attenuation and 500 Hz gain are set against direct tones on the filter deck. Each tone starts from the z-model's steady state for the drawn plan at the typical A0, with the OTA's input and gate-drain capacitances, and a run without input is subtracted from it to remove the filter's own settling from its offsets. The notch is taken from the 50 Hz tone alone as 50 - Re(H(50)/H'(50)), where H is the measured response and H' the slope of the z-model's response at 50 Hz. On the z-model with C1 detuned by 1 %, where the true notch lies 0.25 Hz from 50 Hz, this is within 0.002 Hz of it. The 500 Hz gain is compared with the ideal z-model as the response bench compares it. The 5 Hz gain has no tone of its own and shares the 500 Hz gain's method.

The supply bench prints both of its figures in one run. The operating point is taken with clr asserted and the clock at rest, so idd_ua must read above idd_op_ua by the clock's dynamic current on vddd.

``make crosscheck`` runs both benches with ``signoff sim`` and then ``python3 -m wimprew.filtercheck``, which runs the tones in build/crosscheck/filter and writes the table below, here from the tree of commit e970f69. It exits non-zero when a difference is outside its limit or an input is missing. The limits are tight enough to catch a factor of 2 or a swapped sense. The PSRR row repeats the tt figures of the next section.

.. include:: crosscheck_table.rst

PSRR at 1 kHz
-------------

The sign-off figure comes from the 12-period records of bench/notch_filter/psrr.sp, fitted beside an offset and the free response of the z-model's poles. The second method is a plain DFT of a 100-period run of the same deck, with no model at all. It skips the first 25 samples after the settling period and sums over the largest whole number of 25-sample blocks, each of which holds exactly three cycles of 1 kHz, so the offset drops out. The two must agree within 1 dB, which a factor of 2 in either gain (6 dB) cannot meet. ``make crosscheck`` prints the comparison at tt and ``make psrr-study`` at every corner (``python3 -m wimprew.psrr --study``, which exits non-zero when they disagree).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fit, 12 periods (dB)
     - DFT, 50 samples of 100 periods (dB)
     - Difference (dB)
   * - tt
     - 56.266
     - 56.503
     - -0.237
   * - ss_cold
     - 52.407
     - 52.708
     - -0.300
   * - ff_hot
     - 49.860
     - 50.108
     - -0.248
   * - fs_hot
     - 54.842
     - 54.975
     - -0.133
   * - sf_cold
     - 52.967
     - 53.112
     - -0.144

The figures come from ``make psrr-study`` on the schematic netlist of the commit that brings this note. The DFT reads the signal gain about 1 % high (1.0117 at tt against the fit's 1.0015), which we put down to the free response of the poles near 50 Hz leaking into its 1 kHz bin, while its supply gains agree with the 100-period fit within 0.5 % at every corner. Each difference in the table is the short record's own error ("Schematic-level runs of the notch filter", Record length) plus that 1 % of signal gain. The sense is fixed by the tests, which swap the signal and supply records and see the figure change sign.

Wiring of the extracted filter
------------------------------

``python3 -m wimprew.couplings`` (``make summing``, ``make wiringcheck``) predicts what the extracted filter's wiring does to the notch from the z-model alone ("Layout of the filter", Couplings after extraction). Its second method is the response bench on the same extracted filter. The strongest case is the layout of commit b775423, whose capacitor array ran hp1 beside a6 (20.4 fF, a C6 of 10 % more in phase 1) and hp2 beside v1, vin and vout. A work tree of that commit, built and extracted with ``signoff run ... --only pex`` and read by the script of the tree of the commit that brings this note, gives at tt:

.. list-table::
   :header-rows: 1

   * - Layout
     - z-model with the extracted wiring
     - Response bench on the extracted filter
   * - commit b775423
     - 52.1217 Hz, 21.1 dB at 50 Hz
     - 52.1207 Hz, 21.13 dB (the .ci/run of commit 5e88177, which has the same design)
   * - lanes ordered by kind, before the fold
     - 49.9643 Hz
     - 49.9580 Hz
   * - this tree
     - 50.0015 Hz, 58.5 dB
     - 49.9948 Hz, 62.1 dB (``signoff sim signoff/notch_filter.toml response --corner tt --samples 0``)

The model follows a shift of +4.25 % to 0.002 % and lies 0.013 % above the bench in the two later layouts, about the short record's own scatter (0.05 % line of the budget). A sign or factor-of-2 error in the mapping of a net to its phase nodes would show at the first row; the unit tests also hold each capacitor's plate pair against the same capacitor made larger in the biquad.

Output noise
------------

The noise model of ``wimprew.noise`` is set against a transient noise run of the VCVS and ideal-switch biquad (bench/studies/noise/biquad_trnoise.sp, ``make noise-trnoise``) at tt, with A0 = 306.3, the tt cin and cgd, the 206.6 fF unit and 300 K. Every switch is an ideal switch in series with a resistor and a trnoise source of 4kTR, one sample every 25 ns. The resistances are 1 Mohm, except 20 Mohm for h1i, h2i, sx1 and sx2, which see a few hundredths of a unit through the amplifiers' loop, and 100 kohm for h2h, which sees Ch2 alone. Every mode of both phases then lies between 0.12 and 1.4 us, so it settles within the 60 us phase, and the noise is white to five times beyond the fastest mode. The model is evaluated with the same resistances and ideal amplifiers.

The samples of v1 (end of phase 2) and vout (end of phase 1) are strongly correlated by the poles, so a plain rms would need thousands of periods. We compare instead the variance of the one-period innovation, the residual of a least-squares fit of (v1, vout) of each period on the period before, which the model predicts exactly from its own autocovariances. 260 periods are run and the first 20 left out, which leaves 240 innovations and about 9 % standard error in variance. The check fails when either variance is off the model's by more than a factor of 1.4, which a factor of 2 cannot meet.

.. list-table::
   :header-rows: 1

   * - Run
     - v1 innovation (uV rms)
     - vout innovation (uV rms)
     - v1 variance over the model's
     - vout variance over the model's
     - ngspice CPU s
   * - model
     - 2332.4
     - 991.3
     -
     -
     -
   * - 1
     - 2200.6
     - 1048.1
     - 0.890
     - 1.118
     - 181
   * - 2
     - 2389.9
     - 1031.1
     - 1.050
     - 1.082
     - 189
   * - 3
     - 2297.6
     - 1039.9
     - 0.970
     - 1.100
     - 198
   * - 4
     - 2126.4
     - 979.4
     - 0.831
     - 0.976
     - 180

The four runs are ``python3 -m wimprew.noise --trnoise`` (the command of ``make noise-trnoise``) on the tree of the commit that brings this table, each in its own folder on its own core, at the same time. trnoise ignores the seed (signoff's help says so, and ``.option seed`` did not fix it either), so every run draws new noise and the check is a random draw, not a gate: it runs outside CI. Five earlier runs of the same deck and model, whose records were not kept, gave v1 variance ratios of 1.01, 0.88, 0.80, 0.742 and 0.705, the last below the bound of 1/1.4, and vout ratios of 0.97 to 1.15. Over all nine runs v1 averages 0.875 of the model's variance, about four standard errors of the mean below 1, so the model overstates v1's direct share by about 12 % in variance (6 % in rms), while vout agrees within its scatter. A factor of 2 or a share left out would show in every run. The cause of the v1 excess is not found.

With ideal amplifiers nearly all of this noise is read directly at the end of the phase, not carried by the charges. When x1 or x2 floats, the switch that joins a holding capacitor to its summing node (h1i, h2i) or the summing node to the amplifier input (sx1, sx2) sees only a few hundredths of a unit through the loop, so its kT/C is about 1 mV. The real OTA filters this with its own bandwidth, far below the switches' 1/(2 pi R C), which is why the sign-off figure uses single-pole OTAs and reads 72 uV of kT/C at tt. The check therefore covers the network model, the Lyapunov solution and the carrying of charges by the z-model on the direct share. The share carried by the charges is only about 3 % of the variance here and is not checked on its own.

Start-up
--------

The startup bench's bias_ratio divides the mean vdda current over the clock period that ends 2 ms after both rails are up by the operating point's vdda current with clr held. At tt the start reads 8.3035 uA over 8.3035 uA (``signoff sim signoff/notch_filter.toml startup --schematic`` on the tree of the commit that brings this note), and the supply bench, a separate run from the operating point with the clock running, reads 8.304 uA on vdda ("Schematic-level runs of the notch filter", Supply current). A ratio of 0.5 or 2, or a current taken from the wrong rail (vddd carries 0.31 uA), would show. The fault bias_startup_removed moves the ratio to 0.52 at tt and within 2e-5 of zero at ss_cold and sf_cold ("Schematic-level runs of the notch filter", Start-up from 0 V), so the figure follows the bias and not a fixed value.
