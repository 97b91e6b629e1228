Crossed corners
===============

In the locked corners slow transistors come with slow passives and low supplies, and fast ones
with fast passives and high supplies. The specification allows any mix of process, supply
(5% either way) and junction temperature (-40 to 105 C). We add nine such crossings to the
locked corners in ``signoff/crossed.toml`` and run the short benches there. That file includes
the locked limits unchanged, and ``signoff sim --corner`` judges every row of a bench at the
corner it is given. The sign-off and CI never run it (the ``signoff`` target skips it), and
``make crossed`` does.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - rppd and MIM
     - vdd
     - vcc
     - Temperature
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 105 C
   * - ff_hot_high
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 2.625 V
     - 105 C
   * - ss_high
     - ss
     - wcs
     - wcs
     - 1.26 V
     - 2.625 V
     - 105 C
   * - ss_bcs
     - ss
     - wcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 105 C
   * - ff_wcs
     - ff
     - bcs
     - wcs
     - 1.26 V
     - 2.625 V
     - -40 C
   * - tt_wcs
     - tt
     - typ
     - wcs
     - 1.2 V
     - 2.5 V
     - 27 C
   * - tt_bcs
     - tt
     - typ
     - bcs
     - 1.2 V
     - 2.5 V
     - 27 C
   * - sf
     - sf
     - typ
     - typ
     - 1.2 V
     - 2.5 V
     - 27 C
   * - fs
     - fs
     - typ
     - typ
     - 1.2 V
     - 2.5 V
     - 27 C

Slow and cold is the locked ss_cold. The kit has mixed MOS corners (sf, fs) but no mixed HBT
or passive corners beyond bcs and wcs, and the HBTs follow the MOS process as in the locked
corners.

Running it
----------

``make crossed`` runs ``signoff sim -j 1 signoff/crossed.toml BENCH --corner CORNER`` for each
bench and crossing in turn, with its own folder ``build/crossed/BENCH/CORNER`` and log
``build/crossed/BENCH.CORNER.log``, and appends each run's CPU time to
``build/crossed/cpu.txt``. ``CROSSINGS`` narrows the corners and ``CROSSED_DFE`` names the
crossings where the dfe bench runs (ff_hot_low and ss_high by default). Two runs can go side by
side by splitting ``CROSSINGS`` between two calls. The target fails if any run misses a row or
fails.

The frontend bench runs its 6 mismatch samples for cm_to_diff, as at the locked corners. The
dac bench runs without its 8 mismatch samples (``--samples 0``), so dac_dnl_mismatch is not
judged here. The offset bench runs three fixed-seed samples at each crossing, as at the locked
slow and fast corners. The channel needs no corner. The lane bench runs the model bench first,
so the model is not run on its own here. ``CROSSED_BENCHES`` narrows the benches, and
``make crossed CROSSINGS=ss_bcs CROSSED_BENCHES=lane`` runs the lane alone at one crossing.

Results
-------

The figures below are from the schematic, printed by ``make crossed CROSSED_DFE=`` on the circuits
with the front end staged for a linear summer, the 48 um injection devices and the trims on
trim_dac, before the summer's tails and calibration switches were enlarged (which the ctle and
frontend benches do not hold). Every figure meets its row.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row (limit)
     - ff_hot_low
     - ff_hot_high
     - ss_high
     - ss_bcs
     - ff_wcs
     - tt_wcs
     - tt_bcs
     - sf
     - fs
   * - ctle_boost_lowest (at most 4 dB)
     - 1.32
     - 1.22
     - 2.06
     - 1.41
     - 1.83
     - 1.98
     - 1.24
     - 1.66
     - 1.56
   * - ctle_boost_highest (at least 12 dB)
     - 15.01
     - 15.38
     - 14.91
     - 13.03
     - 21.19
     - 17.85
     - 16.14
     - 16.80
     - 17.33
   * - cm_gain_spread (at most 1 dB)
     - 0.049
     - 0.058
     - 0.046
     - 0.051
     - 0.028
     - 0.033
     - 0.044
     - 0.038
     - 0.039
   * - cm_to_diff, worst of 6 samples (at most -25 dB)
     - -56.9
     - -56.8
     - -56.5
     - -56.9
     - -56.6
     - -56.6
     - -56.9
     - -56.7
     - -56.8
   * - base_cm_spread (at most 20 mV)
     - 4.1
     - 4.1
     - 4.1
     - 5.6
     - 1.8
     - 2.5
     - 3.1
     - 2.4
     - 3.3
   * - base_cm_error (at most 100 mV)
     - 86.1
     - 86.7
     - 86.6
     - 87.9
     - 85.9
     - 1.5
     - 1.7
     - 1.4
     - 1.7
   * - slicer_sensitivity (at most 5 mV)
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

The dfe bench ran at ff_hot_low and ss_high, where it seemed most likely to break
(``signoff sim -j 1 signoff/crossed.toml dfe --corner CORNER``, schematic). Before the summer was
re-staged it gave no figure at either. With two bits of the other value after each bit under
test, on the circuits of commit fb6795f, it reads a sensitivity of 6.06 mV at ff_hot_low and
18.31 mV at ss_high, which both miss slicer_sensitivity, as tt and ss do (7.93 and 20.49 mV).
The loop delay is 42.3 and 67.0 ps against 45 ps, and the window 0 and 0.286 UI. With the
earlier pattern the same corners read 4.07 and 13.10 mV. The CTLE boost and base common-mode misses that the first run of
the crossings found at ss_bcs (11.42 dB and 100.2 mV) are mended (design notes). Among the
frontend's mismatch samples the base common-mode error reaches about 109 mV at the fast hot
crossings, but the base_cm_error row judges only the run without mismatch.

Near the typical supply the base common mode lands within 3 mV of 1.7 V, which signoff takes
for a figure printed without its prefix, so both configurations list ``base_cm_error_mv`` in the
frontend bench's ``as_printed``.

Dac bench
~~~~~~~~~

The dac bench runs one DC sweep for each value of code[5:3], each from its own power-up ramp,
and joins the eight for the 64 codes. With all codes in one sweep it found no operating point at
ff_hot_low, ff_hot_high, sf and fs. The figures below are from the schematic, on the circuits of
the sign-off at 920e4a4, with ``signoff sim -j 1 signoff/crossed.toml dac --corner CORNER
--samples 0`` run at each crossing as ``make crossed`` runs it. Every crossing completes and
meets both rows.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - dac_range (at least 150 mV)
     - dac_dnl (at most 0.5 LSB)
     - CPU time
   * - ff_hot_low
     - 192.9
     - 0.009
     - 73 s
   * - ff_hot_high
     - 199.9
     - 0.010
     - 59 s
   * - ss_high
     - 184.4
     - 0.020
     - 71 s
   * - ss_bcs
     - 184.4
     - 0.022
     - 70 s
   * - ff_wcs
     - 194.0
     - 0.005
     - 83 s
   * - tt_wcs
     - 184.4
     - 0.011
     - 64 s
   * - tt_bcs
     - 186.6
     - 0.011
     - 63 s
   * - sf
     - 185.1
     - 0.011
     - 67 s
   * - fs
     - 185.9
     - 0.011
     - 69 s

The same bench at the locked corners, with 8 mismatch samples at each, completed every run. Over
the samples the DNL reads 0.028 to 0.060 LSB at tt, where dac_dnl_mismatch is judged, and at most
0.069, 0.077 and 0.064 LSB at ss, ss_cold and ff. At tt the run without mismatch prints the
same 16 figures as the single sweep to four digits.

Offset bench
~~~~~~~~~~~~

The offset bench ran three samples at each crossing (``signoff sim -j 1 signoff/crossed.toml
offset --corner CORNER --samples 3``, schematic, on the bench of commit 62c2359, whose later
changes act only on a failed transient, which none of these runs met). The worst offset after
calibration of the three samples is below, against 12 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst after calibration
     - Wall time, three samples
   * - ff_hot_low
     - 5.81 mV
     - 258 s
   * - ff_hot_high
     - 1.69, 1.31 and 5.81 mV printed, samples 1 and 2 voided
     - 414 s
   * - ss_high
     - 9.19 mV
     - 289 s
   * - ss_bcs
     - 17.81 mV (two samples over 12 mV)
     - 375 s
   * - ff_wcs
     - 2.81 mV
     - 365 s
   * - tt_wcs
     - 5.81 mV
     - 291 s
   * - tt_bcs
     - 11.06 mV
     - 295 s
   * - sf
     - 5.81 mV
     - 203 s
   * - fs
     - 4.31 mV
     - 219 s

ss_bcs misses the row as ss does, and for the same reasons (design notes, "Offset after
calibration at ss"). At ff_hot_high a transient of samples 1 and 2 stopped on "time step too
small" near the first clock edges, and its rerun at 1 ps steps finished, but signoff voids a run
whose output quotes an ngspice error. A given seed leaves about the same residual at every
crossing (sample 3's even half 5.81 mV at tt_wcs, sf, ff_hot_low and ff_hot_high, 11.06 mV at
tt_bcs).

Lane at the crossings
---------------------

The lane runs at every crossing mainly for the trees' sampling slack, since the crossings part the
CML dividers' delay from the CMOS clock buffering most. The figures below are from the
schematic, printed by ``make crossed CROSSINGS=X CROSSED_BENCHES=lane`` on the circuits of
62f97d3, nine runs side by side, 296 UI each.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - Errors (line and tree bits)
     - tree_sampling_slack (at least 0 ps)
     - Summer eye
     - VCE range
   * - ff_hot_low
     - 0 (248, 212)
     - 153.7 ps, setup side
     - 107.9 mV, 0.861 UI
     - 0.407 to 1.165 V
   * - ss_high
     - 0 (248, 198)
     - 162.5 ps, hold side
     - 93.6 mV, 0.838 UI
     - 0.431 to 1.213 V
   * - ss_bcs
     - 0 (248, 212), voided
     - 94.3 ps, hold side, voided
     - 77.4 mV, 0.846 UI
     - 0.442 to 1.169 V
   * - tt_wcs
     - 0 (248, 212)
     - 149.0 ps, setup side
     - 133.4 mV, 0.846 UI
     - 0.515 to 1.268 V
   * - tt_bcs
     - 0 (248, 212)
     - 165.1 ps, setup side
     - 118.7 mV, 0.850 UI
     - 0.509 to 1.261 V
   * - sf
     - 0 (248, 212)
     - 154.9 ps, setup side
     - 101.6 mV, 0.820 UI
     - 0.515 to 1.268 V
   * - fs
     - 0 (248, 212)
     - 161.8 ps, setup side
     - 130.0 mV, 0.848 UI
     - 0.512 to 1.262 V
   * - ff_hot_high
     - no operating point
     -
     -
     -
   * - ff_wcs
     - no operating point
     -
     -
     -

At ss_bcs the lane's whole-deck operating point failed under KLU and the run without KLU
finished, but signoff voids a run whose output quotes an ngspice error, so its rows read "not
measured" although the bench printed the figures above. At ff_wcs the CML part's operating point
failed with every strategy, and at ff_hot_high the deck that measures the clock delay did, both
in the bias block's npn13G2 (design notes, "Lane operating point at ff_hot_high and ff_wcs"),
so the slack is not known there. The lanes took 584 to 1296 CPU s each.

Cost
----

The 27 short runs took 10 to 32 CPU s each, 493 CPU s in all. The dfe bench took 98 CPU s at
ff_hot_low, where it stopped at its first operating point, and 306 CPU s at ss_high, where it
stopped after training. The trials in the design notes took about 26 CPU minutes more, 13 of
them in the dfe bench with the shunt.

The nine dac runs of the eight-sweep bench took 59 to 83 CPU s each, 619 CPU s in all. The two dfe runs on the circuits of fb6795f took 437 CPU s at ff_hot_low and 596 CPU s at
ss_high.
