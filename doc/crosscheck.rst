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
