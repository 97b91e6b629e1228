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
judged here. The channel needs no corner, and the lane, model and offset benches cost too much
to run here.

Results
-------

The figures below are from the schematic, printed by ``make crossed`` on this revision's
circuits, with the calls split over two streams. The tt_wcs and sf runs were repeated once
``as_printed`` was added (see below), with the same figures. A figure in bold misses its row.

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
     - 0.67
     - 0.55
     - 1.03
     - 0.69
     - 0.88
     - 1.02
     - 0.55
     - 0.83
     - 0.73
   * - ctle_boost_highest (at least 12 dB)
     - 13.36
     - 13.68
     - 13.01
     - **11.42**
     - 19.09
     - 15.86
     - 14.39
     - 14.95
     - 15.44
   * - cm_gain_spread (at most 1 dB)
     - 0.059
     - 0.066
     - 0.054
     - 0.056
     - 0.035
     - 0.042
     - 0.054
     - 0.047
     - 0.046
   * - cm_to_diff, worst of 6 samples (at most -25 dB)
     - -57.0
     - -57.0
     - -56.6
     - -57.0
     - -56.5
     - -56.6
     - -57.0
     - -56.7
     - -56.8
   * - base_cm_spread (at most 20 mV)
     - 8.6
     - 11.6
     - 12.6
     - 17.5
     - 2.4
     - 4.2
     - 7.1
     - 3.8
     - 8.5
   * - base_cm_error (at most 100 mV)
     - 91.0
     - 86.1
     - 86.0
     - **100.2**
     - 85.6
     - 3.0
     - 6.0
     - 2.7
     - 7.2
   * - dac_range (at least 150 mV)
     - 164.3
     - 172.1
     - 151.6
     - **133.5**
     - 191.9
     - 166.0
     - 165.2
     - 158.8
     - 172.5
   * - dac_dnl (at most 0.5 LSB)
     - 0.003
     - 0.001
     - 0.002
     - 0.004
     - 0.001
     - 0.001
     - 0.002
     - 0.002
     - 0.001
   * - slicer_sensitivity (at most 5 mV)
     - **no figure**
     - not run
     - **no figure**
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

The dfe bench ran where it seemed most likely to break: ff_hot_low, the least headroom on fast
silicon, and ss_high, the slow hot corner at which it already fails at ss. At ff_hot_low its
first operating point failed, and at ss_high the halves missed a bit at the full cursor after
the bench's training moved a1 negative, as at ss. With a 1 Gohm shunt on every node, tried in
a scratch copy of the bench, ff_hot_low found its operating point and then stopped on the
bench's own check of the decision instant. The design notes (Crossed corners) give the
cause of each miss and the proposed mend. Every miss is at ss_bcs or in the dfe bench. Among
the frontend's mismatch samples the base common-mode error reached 101.7 to 108.8 mV at
ff_hot_low, ff_hot_high, ss_high, ss_bcs and ff_wcs, but the base_cm_error row judges only the
run without mismatch.

Near the typical supply the base common mode lands within 3 mV of 1.7 V, which signoff takes
for a figure printed without its prefix, so ``signoff/crossed.toml`` lists
``base_cm_error_mv`` in the frontend bench's ``as_printed``. The locked tt corner reads 4.1 mV
and is not caught by that test.

Cost
----

The 27 short runs took 10 to 32 CPU s each, 493 CPU s in all. The dfe bench took 98 CPU s at
ff_hot_low, where it stopped at its first operating point, and 306 CPU s at ss_high, where it
stopped after training. The trials in the design notes took about 26 CPU minutes more, 13 of
them in the dfe bench with the shunt.
