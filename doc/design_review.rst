Design review
=============

The architecture was reviewed before design work began. The reviewers had only the
specification, the locked limits and the architecture, and each finding below comes with a
failing case worked by hand. The architecture was changed for every finding, and no limit was
eased. The last column gives the test or run that covers each finding and its result so far.
Runs named ``lane tt`` are ``signoff sim signoff/stirna.toml lane --corner tt`` on the
schematic.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, and result
   * - S1
     - First CTLE stage collectors at vcc - 0.4 V put its VCE at 1.65 to 1.75 V at ff and
       ss_cold once signal and common-mode noise move the bases.
     - First stage output common mode vcc - 0.65 V through a shared resistor, swing within
       0.1 V a side. Second stage at vcc - 0.4 V.
     - Row hbt_vce_max, printed at every corner by the lane: 1.39 V at tt and 1.46 V at
       ss_cold. The ff lane has no operating point yet (pending).
       The ctle bench prints the CTLE devices' VCE over input common mode 1.7 +/- 0.125 V
       (1.29 to 1.52 V at the top, all four corners).
   * - S2
     - Two tap DACs for three tap pairs: the monitor's LMS runs away or the odd tap doubles.
     - Three matched unsigned tap DACs on one code.
     - Two tap DACs are built, one per data half; the monitor half and its DAC are not built
       yet. Logic bench cases lms_tt and lms_ss on the tt and ss transistor pulse sets: the tap
       settles within 2 codes of the model's optimum at the trained CTLE code (both pass).
   * - S3
     - Calibration with the sender sending and the tap live ends on a code set by the data.
     - A cal input on dfe_half removes the main pair's drive; taps disabled, threshold at mid
       code during calibration.
     - The cal input is built (the main tail's cascodes steer each half tail to its own load).
       The offset bench calibrates through it with the logic's search and PRBS at the inputs:
       5.4 mV worst after trim over 8 samples at tt (row offset_after_trim, met). Calibration leaves out the main pair's own offset, which carries no current in
       cal mode. Logic bench case calibration_conditions: 158 words in cal mode with the tap
       never on and the threshold never off code 32 (pass).
   * - S4
     - One 4 GHz phase can't sample both half-rate streams.
     - Both div2 latch outputs are ports; the even demultiplexer takes one, the odd the other.
     - Lane rows prbs_typical and prbs_every_corner compare all eight 2 Gb/s lines and every
       tree output. Both demultiplexers' second stages run on the one 2 GHz divider (see R2
       below), and the lane is error-free at all four corners: 0 errors in 248 line bits and 198 to 212 tree bits at each of tt, ss, ss_cold and ff.
   * - S5
     - A six-step search always ends, so a calibration that can't succeed is never flagged.
     - Out of range decided at the end of the search, with a separate watchdog.
     - Logic bench cases calibration_out_of_range (offsets beyond the trim range end at codes
       63 and 0, flagged, end codes kept) and watchdog (a monitor stuck from reset and one stuck
       after calibration), both pass.
   * - S6
     - Trees clocked from a kit flip-flop at 2 GHz sample the 2 Gb/s lines at a moving edge,
       and only the 2 Gb/s lines were compared.
     - A third div2 makes 1 GHz in CML, converted by a copy of the data converter. The lane
       compares every tree output.
     - The lane compares the complete tree's eight outputs and the seven first stages' two
       outputs each, and counts their errors.
   * - S7
     - Mismatch in the level shift puts 4 to 6 mV across the bases, which no loop removes.
     - A centring step after LMS takes the midpoint of the +1 and -1 levels off the trims.
     - Logic bench case centring: a 4 mV front-end offset on the model leaves -0.5 mV at the
       monitor (pass). With the front end staged for a linear summer, the offset bench's frontend_mv
       is 1.7 to 20.5 mV over its 8 samples at tt, inside the trims' range of about 37 mV.
   * - S8
     - CI time left out the pulse responses and the fault reruns.
     - One long pulse and short pulses per code, faults aimed at short benches, and the lane's
       cost measured.
     - The lane prints its CPU seconds per UI (figure cpu_s_per_ui). The first lane measured
       5.7 to 8.0, against the architecture's 1 to 5. With breakpoint-free sources, a 5 ps step
       cap and KLU (see R5 below) it costs 1.69, 1.95, 2.10 and 2.20 at tt, ss, ss_cold and ff.
       The faults aim at the ctle bench and the model bench's input noise.
       A clean-clone ``.ci/run`` of the first lane took 1160 s and 66.7 CPU minutes on 8 cores,
       tests included. The model and lane benches each simulate one 300 UI pulse and 60 UI at
       each of the 16 codes with the clock held, about 4 CPU minutes a corner. The logic fault
       reruns one logic bench case (about 17 CPU s). The dfe bench (about 14 CPU minutes a
       corner) and the offset bench (40 to 460 CPU s a mismatch sample) are new in the sign-off.
       ``.ci/run`` prints the wall time and CPU minutes of the tests and the sign-off.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, and result
   * - M1
     - At ff the loop needs about 600 uA a side with a 0.95 V sender, its ceiling.
     - Injection to 800 uA, static error under 10 mV.
     - Rows base_cm_error and base_cm_spread, frontend bench. At ff the loop injects 599 uA a
       side with a 0.95 V sender and reaches about 800 uA with a 0.6 V sender. At ss the
       ceiling is about 460 uA against 384 uA needed.
   * - M2
     - The threshold DAC lowers the monitor summer's common mode and squeezes its tap pair.
     - At most 0.25 V on a summer load, summers within 20 mV of each other.
     - The dac bench covers range and DNL. The summers' common modes at codes 0 and 63 are to
       come with the monitor half. The static drop at full tap code is 0.26 V, which is open.
   * - M3
     - The noise budget mixed input-referred and summer-referred noise.
     - The model shapes 1 mV at the input by the front end's noise transfer; G under 1.5.
     - The model bench shapes 1 mV rms of white input noise up to 16 GHz by the front end's
       gain from the pads to the summer at every code. G is 1.1 at code 0 and 4.7 at code 15 at
       tt, so the front end does not keep G under 1.5 at its upper codes. Row input_noise: the
       front end's own noise is 325 uV rms at the input at tt and 495 uV at ss (met).
   * - M4
     - The register port's clock was not brought out.
     - clk_125 is an output.
     - Logic bench cases reset_outputs_known (0 unknown output bits) and registers, both
       driving the register port on clk_125, which is an output (pass).
   * - M5
     - Words in flight after a threshold step are charged to the new code.
     - Skip a fixed number of words after every code change.
     - Logic bench case scan_bathtub: every code within 4 sigma of the model's bathtub, walls at
       the model's (pass). A one-cycle skip also passes in this bench, so the case does not prove
       the skip's length.
   * - M6
     - Unequal tap loads on the two masters.
     - A dummy tap pair on the even master.
     - The lane puts tap_dummy on the even master, and another on the odd master in place of
       the monitor's tap pair until the monitor half is built. The dfe bench with all three
       halves is not yet in sign-off (see signoff/pending).
   * - M7
     - Second-stage CTLE switches had 0.3 V of overdrive.
     - S1 lowers the emitters, switch size follows the code-0 boost.
     - Row ctle_boost_lowest: 0.8 dB at tt, 1.07 to 1.19 dB at ss and ss_cold.

Second review
-------------

A second reading of the plan found two more cases, both on parts that are not built yet. The
rule each one sets is recorded here and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, and result
   * - Q1
     - The trees launch their bits on a clk250m rising edge and the logic captures on the same
       edge behind its own clock tree. Bits that change 0.2 to 0.4 ns after the edge, against a
       capture clock 0.3 ns late, mix two words, while the flow passes on an assumed input
       delay and the RTL bench has no delays at all.
     - The capture stage registers the tree outputs on the falling edge of clk_250. The flow
       constrains those inputs with minimum and maximum delays taken from cmos_tree runs at the
       fast and slow corners.
     - Logic and flow, to come (pending item logic_capture_edge).
   * - Q2
     - The 1 mV of input noise has no stated band, so the noise gain G, and with it the timing
       margin, change with the band the .noise run happens to use (G 1.5 over 20 GHz falls to
       0.75 over 80 GHz).
     - The 1 mV is white noise from DC to one stated frequency near the front end's bandwidth,
       and G, the model and input_noise_uv all use that band.
     - Model bench, to come (pending item noise_band).

Review of the first lane
------------------------

The first lane was reviewed as a whole: netlists, pulse responses, eye, the pending list and a
sign-off run on a clean clone. The cable was also compared with a distributed line of the same
per-metre figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, and result
   * - R1
     - The cable's ladder has its L and C scaled down to cut the bulk delay, but not its R and
       G, so its return loss falls to 9.6 dB near 0.44 GHz and half its loss is linear in f.
     - A physically consistent 2 m line, the bulk delay in a lossless T line behind it.
     - The cable is an 8-pole vector fit of the distributed 2 m line, the bulk delay in a
       lossless T line. Row channel_return_loss 39.7 dB and channel_loss 16.26 dB at tt (met).
       The test against the telegrapher's-equation line finds S21 within 0.018 dB from 0.1 to
       16 GHz, and 14.7 of the 16.3 dB at 8 GHz lies in the sqrt(f) term.
   * - R2
     - The trees sample every line on one 1 GHz edge centred on the even lines, and the odd
       lines changed 190 ps later: 11 tree errors in 192 bits at tt.
     - Both second stages run on the one 2 GHz divider, the odd one on its slave output, so
       the odd lines change 125 ps before the even ones in every start-up state (replaced by
       R23).
     - Rows prbs_typical and prbs_every_corner: 0 errors in 248 line bits and 198 to 212 tree bits at each of tt, ss, ss_cold and ff. The lane prints its sampling
       margins: at least 85, 48, 61 and 64 ps at tt, ss, ss_cold and ff.
   * - R3
     - At ff the CML part of the lane found no operating point.
     - One start-up that serves all four corners.
     - With the sine clock source the ff lane finds its operating point with the same steps as
       the other corners and runs error-free. A start-up by supply ramp is not built.
   * - R4
     - The lowest VCE in the lane is 0.07 V at tt: idle tap pairs, latch data pairs at 0.28 V
       and hold pairs near 0.3 V at ss, under the 0.4 V from which the model is fitted.
     - Latch swings and levels that keep every conducting device at 0.4 V or more, and a
       defined emitter level on an idle tap pair.
     - Row hbt_vce_min, met at every corner: 0.51, 0.44, 0.56 and 0.56 V at tt, ss, ss_cold and
       ff in the clean-clone sign-off of 87db3eb, counted only while a transistor carries over 10 uA after 4 ns
       (measure.vce_control, with a test on one npn13G2). The latches swing 0.16 to 0.2 V a side,
       two keeper units hold the idle tap pair's emitter, and npn followers at level K feed the
       converters (design notes).
   * - R5
     - The lane cost 5.7 to 8.0 CPU s a UI, and the ss lane came within minutes of its bench's
       60-minute limit.
     - The lane at 2 CPU s a UI or less at ss, every bench under half of its limit, and the
       sign-off's CPU minutes printed by ``.ci/run``.
     - The pulse decks start from their own operating point and the lane deck from Newton with
       source stepping behind it (design notes). The lane cost 1.69, 1.95, 2.10 and 2.20 CPU s a
       UI at tt, ss, ss_cold and ff with every bench running at once, and `.ci/run` printed 2273 s
       wall and 172.7 CPU minutes for the whole sign-off of 87db3eb. After the second review's
       additions (offset corners, dfe bench on the summer in the lane, code steps) the clean-clone
       sign-off of 913c35f took 2607 s and 196.6 CPU minutes, with the lane at 1.82, 2.11, 2.29 and
       2.27 CPU s a UI beside one other 2-core job, and every bench under half of its limit (lane
       at ss 1630 s of 3600, dfe at ff 836 s and model at ss 777 s of 1800).
   * - R6
     - The clock's feedthrough at the summer is counted as ISI in the pulse responses.
     - Pulses as the difference of two runs with the same clock, or with the clock held.
     - The pulse decks hold the sampling clock (even master tracking) and leave out the clock
       buffer, dividers and demultiplexers, so no clock edge reaches the summer, and the latches
       that hold are guessed in the state a run of zeros leaves. The long response comes from a
       step. Model against transistors on the lane's bits: height within 6.2% and width within
       10.5% at every corner (rows model_height_agreement and model_width_agreement, met).
   * - R7
     - The code rule picks CTLE code 15 at every corner, the end of its range, and the tap
       idles where h1 is negative.
     - The trained CTLE code inside its range at every corner, with a positive h1 for the tap.
     - The front end is staged for a linear summer (design notes, "Pulses from a limiting front
       end"). The logic trains CTLE 5, 5, 4 and 6 with tap 3, 7, 2 and 1 at tt, ss, ss_cold and ff,
       inside both ranges with a positive h1, and the lane runs on those codes. Row timing_margin
       met: 0.58 to 0.65 UI.


Review of the model, the logic and the slicers
----------------------------------------------

The second landing of the model and the logic was reviewed with its circuits, waveforms, model,
logic and a clean-clone sign-off. The findings lie in what the figures left out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by, and result
   * - R8
     - The timing margin took the decision level at 0 V and left out the slicer's offset and
       sensitivity, so pulses scaled to a 3.5 mV eye still gave 0.51 UI.
     - Error rates counted against a band of plus and minus (12 mV + sensitivity), a sample
       inside it counted as an error. The vertical budget becomes row vertical_spare.
     - Model tests: pulses scaled by 1/10 take the margin below zero, and a sample inside the
       band counts as an error. Rows timing_margin and vertical_spare on the model bench
       (figures in the README).
   * - R9
     - Where the eye was closed at the trained phase, the margin was taken around the lowest
       rate anywhere in the UI.
     - The lane samples at the centre of the banded 1e-12 opening at the trained codes, and the
       margin is twice the nearer side less window and duty cycle, failing where the rate at
       that phase is above 1e-12.
     - Model tests: a centre 28 ps off fails the row, and a 5 ps shift costs 0.16 UI. The model
       bench prints the trained and the sampling phase.
   * - R10
     - The noise gain and the tap, trim and threshold steps had no tests.
     - Package functions with known answers.
     - Tests in tests/test_measure.py and tests/test_transfer.py. Six slips planted in a copy
       (LSB divisor, tap sign, noise doubled, gain without its root, 6 dB band edge, weights
       swapped) each failed a test.
   * - R11
     - ``make budget`` searched every code, converted only the noise into time and reused a
       stale pulse set.
     - Budget at the model run's trained codes and phase, 2 x (offset + sensitivity + 7 sigma)
       in time, and a pulse set that depends on the circuits.
     - The model bench writes its setting, ``make budget`` reads it and reruns the model bench
       when a circuit, the channel, the bench or the logic changes. Model test on a known pulse.
   * - R12
     - No logic case checked the CTLE loop.
     - The LMS cases assert the CTLE code against the model's optimum for the loop's objective
       (h2 = 0), and retraining asserts the move's direction and size.
     - Logic bench cases lms_tt, lms_ss and retraining (pass). The swapped CTLE step is a patch
       in tests/faults that a pytest applies to a copy, where lms_tt misses.
   * - R13
     - An all-zero history predicted all zeros, so a dead link read as clean.
     - Lock only from a reference with ones in it, and loss of lock on an all-zero reference.
     - Logic bench case dead_link: no lock and no word counted while the data is held at zero,
       then 0 errors in 1003 words after it returns (pass).
   * - R14
     - Centring took the monitor's correction off all three trims, and the bench gave the logic
       an exact scale.
     - Centring with the reset scale (89, between the measured step ratios of 80.8/16 at tt and
       97.5/16 at ss) in two passes with a dithered monitor trim, all three residuals checked.
     - Logic bench cases centring_tt and centring_ss: the front end within 0.9 mV and each
       slicer within 1.5 mV over seeds 1 to 7 (pass); leaving the data trims out of the
       centring makes both miss.
   * - R15
     - Steering DACs hung on the summer node cut its bandwidth from 18.5 to 2.8 GHz.
     - Trims and threshold behind one npn13G2 cascode a leg, and a fixed sink for the
       threshold's common-mode copy on the data summers.
     - Built with the cascoded summer and measured on the dfe bench (summer 10-90% of 25.3,
       32.9, 25.5 and 21.0 ps at tt, ss, ss_cold and ff with every summer DAC connected). Not in
       the sign-off's lane: on branch cas its lane starts from a power-up and makes no error at
       the four corners, but its offset bench loses the time step in some samples and its
       offset and dfe benches cost 70 and 56 CPU minutes (pending item summer_dac_cascodes).
       On the summer in the lane the same bench reads 23.9, 30.5 and 23.7 ps at tt, ss and
       ss_cold with every DAC on the summer node, and a sensitivity of
       7.93, 20.49, 9.51 and 11.85 mV at tt, ss, ss_cold and ff with two bits of the other
       value after each bit under test (row slicer_sensitivity pending).
   * - R16
     - The tap DAC's keepers stayed on in calibration and the master heated itself, so a
       continuous cal-mode transient decided 0 at every trim code from 20 to 44.
     - Keepers gated by tap_enable with the idle tap pair cut off, a neutralized Nx=2 master
       data pair and an Nx=4 hold pair, and the offset search as one continuous transient.
     - On the cascoded summer a continuous trim sweep follows its trim (switching at 34 up and
       31 down at tt, 38 and 31 at ss). The continuous offset bench from an operating point
       failed in most mismatch samples; from one power-up (branch offcont) it runs at tt, ss
       and ss_cold, but five samples end their split at 12.19 mV after the same steps, where the
       master keeps its last decision past its split, and ff samples 1 and 2 lose their time
       step (pending items summer_dac_cascodes and offset_continuous). Row offset_after_trim on
       the bench that restarts each step.
   * - R17
     - In cal mode the summer's foot fell to 0.18 V at tt and near 0 V at ss.
     - Cal path sized for ss_cold, and the offset held at the slow and fast corners.
     - On the cascoded summer the cal foot is 0.39, 0.32, 0.258 and 0.47 V at tt, ss, ss_cold
       and ff. On the summer in the lane the offset bench prints it as 0.17, 0.13, 0.10 and
       0.23 V. Row offset_after_trim_corners is pending: 0.19 to 5.44 mV at ss_cold, 0.56 to
       2.81 mV at ff and 6.00, 14.63 and 9.66 mV at ss in the clean-clone sign-off of 913c35f,
       where one sample needs more trim than the trims reach and calibration leaves 9.7 mV in
       another.
   * - R23
     - Odd lines carried their bits 2 UI late in the capture's word order, at every corner.
     - Odd first stage on inverted c4i, both second stages on c2i, one lane alignment.
     - Rows prbs_typical and prbs_every_corner: 0 errors in 248 line bits at tt, ss, ss_cold
       and ff (met).
   * - R24
     - At ff the trees sampled odd lines within their flops' setup time.
     - clk1g from the 1 GHz master on inverted c2q, through one buffer.
     - Row tree_sampling_slack: 157.1, 106.7, 112.9 and 135.9 ps (met), 94.3 to 165.1 ps at
       seven crossings.

The minor findings are mended as follows. The 8 GHz clock sines hold their mean until the first
crossing, so the input coupling starts settled (duty-cycle error under 0.1 ps at 4 ns, against 4
to 5 ps). The lane prints the 4 GHz first stage's sampling margin. The noise is counted to each
code's own 3 dB band, and input_noise is measured at the trained code. The pulse sets carry
fixed-seed slicer offsets. The logic's reset release is synchronised to the capture edge, and
tap_enable can be written after a halt. On the cascoded summer the slave tail resistor is 0.50 um
long, the summer ports carry their wire load once and the two wrong reasons are corrected.
