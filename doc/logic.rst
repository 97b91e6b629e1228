Training logic
==============

The logic in ``rtl/`` takes the 64 tree outputs and the 8 monitor bits at 250 MHz, trains the
analog codes from them and checks the PRBS. Everything after the capture stage runs on
``clk_125``, which the logic divides from ``clk_250`` and brings out, so the register port can be
driven from it.

Data path
---------

The capture stage registers ``data`` and ``monitor`` on the falling edge of ``clk_250``, half a
cycle from the edge that the trees launch them on, and puts the data into time order: line L
carries word positions 8k + 2L for L < 4 and 8k + 2(L - 4) + 1 for L >= 4, and ``data[8L + k]``
is its bit k. The demultiplexers deliver them that way: each odd line carries the bit one UI
after its even line's, and all eight lines change on the same 2 GHz clock edge. The gearbox
holds the earlier word from the ``clk_250`` edge where ``clk_125`` falls, and a 128-bit
register on ``clk_125`` takes both words, so everything behind it has a whole ``clk_125``
period. Reset is asserted asynchronously and released through two
flip-flops on the edge of the registers it frees: the falling edge of ``clk_250`` for the capture
registers, the rising edge for the divider and the gearbox, and then ``clk_125``. The capture
registers need their own synchroniser because the pin's release arrives late after the rising
edge and leaves less than half a ``clk_250`` cycle of recovery before the falling one.

The PRBS checker seeds its reference from the received bits and locks after three clean words.
From then on it runs its own reference, so a bit error is counted once, not three times as in a
self-synchronising checker. A word with more than 32 of its 128 bits wrong drops the lock. A
reference with no ones in it never counts as a clean word and drops the lock too, because an
all-zero history predicts all zeros and a dead link held at 0 would otherwise lock and count as
error free. Both counters saturate. The reference is built from the squared recurrences
b[n] = b[n - 96] ^ b[n - 112] (PRBS-7) and b[n] = b[n - 112] ^ b[n - 124] (PRBS-31), which keep it
two XORs deep, and the count of wrong bits is registered in quarters, to keep its paths short at
125 MHz.

Training
--------

Training starts after reset and after a restart, and runs these steps in order:

1. Every data line and the monitor line must show a 1 and a 0 with the sender sending, the taps
   disabled and the trims and threshold at 32. A line that doesn't within 1,024 ``clk_125``
   cycles sets its slicer's watchdog bit and the trainer halts.
2. Calibration asserts ``cal_mode``, keeps the taps disabled and the threshold at 32, and runs two
   binary searches on all three trims at once, MSB first. Each step counts 128 decisions of the
   slicer (line 0 of each half, and the monitor). The first search clears the bit when more than
   32 are ones and ends at the code where a quarter of the decisions are ones. The second clears
   it above 96 and ends where three quarters are. Each trim is then set midway between its two
   codes, rounded up. A slicer whose two searches end at the same end code (0 or 63) is out of
   range and keeps that code.
3. Alignment finds the monitor's delay against even line 0, from 0 to 7 monitor samples (8 UI
   each), as the first delay with at most 16 disagreements in 128 samples. A monitor that never
   matches sets the monitor's watchdog bit after 1,024 cycles.
4. LMS runs 256 windows. The threshold follows the +1 level (the monitor decides against the
   data bits that are 1), and the monitor's decision is the error sign. The tap steps on every
   window's vote of the error against the previous bit. The CTLE code steps on the error against
   the bit two back, summed over windows until it passes 32 (96 in the second half). The last 64
   windows hold the CTLE code, and the tap ends at the mean of its codes over them.
5. Centring tracks the +1 level and then the -1 level for 96 windows each, with the tap and CTLE
   code held, and adds up the last 64 threshold codes of each. Their midpoint, scaled by
   ``CENTRE[7:0]``, comes off all three trims, and the threshold is left at half the eye above
   mid code. Centring then runs a second time from there and takes off what the first pass left.
   While it tracks a level, the monitor's trim is dithered around its code.
6. The codes freeze until a restart or a scan.

The mean matters because the monitor's latch decides at random within its sensitivity of the
threshold (5 mV in the model), so the tap's vote has no slope within a few codes of h1 and the
last code of a sign-sign walk can sit 4 codes off. The walk is unbiased inside that band, so its
mean lands on h1. The centring step takes its levels as means for the same reason.

The same band is why calibration looks for two points. Inside it the fraction of ones stays at
one half, so a majority search stops anywhere in the band and leaves up to the whole sensitivity
(5 mV) at the slicer. The quarter and three-quarter points lie at the band's two edges, where the
noise gives the fraction a slope, and their midpoint is the slicer's centre to within about a
trim step.

The CTLE loop's objective is a zero second post-cursor. Sign-sign LMS on the error against the
bit two back settles where h2 at the sampling phase changes sign, so the trained code is one of
the two codes that bracket the zero of h2. On the model's pulse sets at the link's sampling phase
h2 crosses zero at code 4.71 at tt and 4.24 at ss. A vote on any other bit settles elsewhere
(h3 crosses zero near code 7.6 at tt), and a CTLE step of the wrong sign runs the code to an end.

The midpoint that centring measures is the front end's offset plus the monitor's own calibration
residual, and all three trims move by the same code. Each data slicer therefore ends with its own
calibration residual less the monitor's. We rely on calibration to keep both small, rather than
measuring the data slicers on live data, where the open eye leaves no samples near their
thresholds.

Each window skips 4 ``clk_125`` cycles (8 words) after the last code change and then counts 8
cycles (16 monitor samples a cycle), so no word is charged to the code before. The scan
sequencer steps the threshold over the 64 codes, counts 32 cycles at each, and holds each result
in ``SCAN`` until it is acknowledged.

The centring scale is the threshold step over the trim step in sixteenths. The pulse sets measure
that ratio as 5.05 at tt (6.00 mV over 1.19 mV) and 6.09 at ss (5.86 mV over 0.96 mV). The reset
value of 89 (5.56) lies between them, so the scale is off by about 10% at either corner. One pass
would leave a tenth of the front end's offset, 2.6 mV of the 26 mV seen in a tt mismatch sample,
and the second pass cuts that to a tenth of the first pass's remainder. Software can write a
measured ratio, but the testbench trains with the reset value.

What is left after two passes comes mostly from the levels themselves. The threshold steps by
6 mV, and where a level has little spread it alternates between two codes, so the mean of the walk
sticks at the half code between them wherever the level lies. Centring therefore dithers the
monitor's trim by -3 to +3 codes in a cycle of 8 windows, about one threshold step with a mean of
zero, and the mean then resolves the level below half a code. With means over 16 windows and no
dither the front end's remainder reached 2.7 mV in one of seven noise seeds at tt, and 2.06 mV
with offsets in the pulse set. With means over 64 windows and the dither it stayed within 0.9 mV
over seeds 1 to 7 on the committed pulse sets and within 1.6 mV with offsets in them (seeds 1, 4
and 7), and every slicer ended within 1.6 mV.

Ports
-----

=====================================================================  ====  =====  ==========================================
Port                                                                   Dir   Width  Meaning
=====================================================================  ====  =====  ==========================================
``clk_250``, ``rst_n``                                                 in    1      capture clock, asynchronous reset
``data``, ``monitor``                                                  in    64, 8  tree outputs
``ctle_code``                                                          out   4      CTLE code of both stages
``tap_code``, ``trim_even``, ``trim_odd``, ``trim_monitor``            out   6      tap and trim codes (trims 32 at zero)
``threshold``                                                          out   6      monitor threshold (32 at zero)
``cal_mode``, ``tap_enable``                                           out   1      calibration input, tap DAC enable
``clk_125``                                                            out   1      word clock of the register port
``reg_addr``, ``reg_wdata``, ``reg_write``                             in    8, 32  register port on ``clk_125``
``reg_rdata``                                                          out   32     read data, one cycle after ``reg_addr``
``cal_status``                                                         out   6      bit 2s out of range, 2s + 1 watchdog
=====================================================================  ====  =====  ==========================================

Slicer s is 0 for even, 1 for odd and 2 for the monitor.

Registers
---------

=======  ========  ===================================================================================
Address  Name      Fields
=======  ========  ===================================================================================
0x00     ID        ``0x5354524E`` (read only)
0x04     CONTROL   [0] PRBS-31 (else PRBS-7), [7:4] CTLE code a restart begins with (8); write 1 to
                   [8] restart, [9] clear the counters, [10] start a scan
0x08     CODES     [3:0] CTLE, [13:8] tap, [21:16] threshold, [24] cal_mode (read only),
                   [25] tap_enable; written only while frozen or halted
0x0C     TRIMS     [5:0] even, [13:8] odd, [21:16] monitor; written only while frozen or halted
0x10     STATUS    [3:0] state, [9:4] cal_status, [14:12] monitor delay, [16] PRBS lock,
                   [17] scan result waiting
0x14     ERRORS    bit errors while locked (saturating)
0x18     WORDS     128-bit words checked while locked (saturating)
0x1C     SCAN      [15:0] disagreements in 512 samples, [21:16] threshold code, [31] waiting;
                   any write takes the result and moves to the next code
0x20     CENTRE    [7:0] centring scale (89), [23:16] trim step of the last centring (signed)
0x24     LEVELS    [9:0] and [25:16] +1 and -1 levels of the last centring pass, in 1/16 of a
                   threshold code
0x28     SCRATCH   read and write
=======  ========  ===================================================================================

The states are 0 line check, 1 and 2 the calibration's quarter and three-quarter searches,
3 alignment, 4 LMS, 5 and 6 centring, 7 trim update, 8 frozen, 9 and 10 scan, 11 halted. A halt
leaves ``tap_enable`` as it was (low from the line check), so a tap written after a halt reaches
the DAC only with bit 25 of the same write set.

Testbench
---------

``tb/run.py`` (``make logic``, or the sign-off bench ``logic``) builds the logic in Icarus and runs
the cocotb cases in ``tb/test_logic.py`` against the link model. The model loop gives the logic
one model word on every ``clk_250`` edge with the codes the logic drives at that edge. The
pulse sets are ``tests/cases/pulses_tt.json`` and ``pulses_ss.json``, or the files named in
``STIRNA_PULSES_TT`` and ``STIRNA_PULSES_SS``. The link samples at the model's peak-distortion
phase, with the noise and latch decisions drawn from seed 1 (``STIRNA_LOGIC_SEED`` sets another).
Each case writes a record to ``build/logic/results`` and ``make training-plot`` draws the lms_tt
record to ``doc/plots/training_tt.png``.

Slicer offsets before trim of 9.5, -12 and 6.5 mV (even, odd, monitor) at tt and -11, 7 and
-12 mV at ss are added through the link in the LMS and centring cases, on top of whatever the
pulse set carries. The centring cases add a front-end offset of 8 mV at tt and -8 mV at ss. The
calibration limit is half the latch's sensitivity plus one trim step, 3.69 mV at tt and 3.46 mV at
ss.

=============================  ==================================================================
Case                           Passes when
=============================  ==================================================================
reset_outputs_known            no output bit is X or Z after reset
registers                      fields read back, read-only fields ignore writes, codes and
                               ``tap_enable`` are written only after a halt
calibration                    three slicers with offsets end within the calibration limit
calibration_conditions         the taps are off and the threshold at 32 while ``cal_mode`` is on
calibration_out_of_range       each slicer beyond either end of the trim range sets its bit and
                               keeps its end code, in two runs with opposite offsets
watchdog                       each slicer's lines held at 0 and at 1 from reset set its own
                               watchdog bit, and the monitor held at either level after
                               calibration sets the monitor's
prbs7_errors, prbs31_errors    every injected bit error is counted once
dead_link                      data held at 0 after lock drops the lock and counts no word, and
                               live data relocks with no error
lms_tt, lms_ss                 the CTLE code is within one code of the zero of h2, the tap within
                               2 codes of its optimum at that CTLE code, and the link is error free
centring_tt, centring_ss       with the reset scale, at most 2 mV of the front end's offset is
                               left and every slicer is within the calibration limit
retraining                     after the CTLE's codes move up by 4, a restart moves the CTLE code
                               by 4 +/- 1 to the new zero of h2
scan_bathtub                   the threshold scan follows the model's monitor bathtub
=============================  ==================================================================

The bench's figures with noise seed 1 are below, on the committed pulse sets and on the same
sets with slicer offsets of 12.3, -15.3 and 2.5 mV (tt) and -3.9, -1.1 and 10.0 mV (ss) written
into them. Offsets are in mV at the summer, for the even, odd and monitor slicers.

=====================================  ====================  ====================  ====================  ====================
Figure                                 tt                    ss                    tt, set offsets       ss, set offsets
=====================================  ====================  ====================  ====================  ====================
CTLE code (zero of h2)                 4 (4.71)              5 (4.24)              5 (4.71)              4 (4.24)
Tap code (optimum at that CTLE code)   4 (4)                 6 (6)                 2 (2)                 7 (7)
Slicers after calibration              -0.91, 0.18, -0.90                          -0.55, 0.30, -0.76
Front end left after centring          -0.32                 -0.31                 -0.32                 -0.31
Slicers after centring                 -0.32, -0.44, -0.95   -0.74, -0.04, -0.78   -1.15, -0.32, -0.81   -0.81, -1.09, -0.41
CTLE code on retraining (+4 codes)     5 to 9                                      4 to 9
=====================================  ====================  ====================  ====================  ====================

Two planted bugs in ``tests/faults`` are applied to a copy of the tree by
``tests/test_logic_faults.py`` and by the sign-off's fault runs, and each must make one case
miss: ``logic_ctle_step.patch``, a CTLE step of the wrong sign, makes lms_tt miss, and
``logic_tap_sign.patch``, a tap vote of the wrong sign, makes lms_ss miss.

``tb/train.py PULSES.json`` trains the logic alone on a pulse set, at the model's best phase or at
``--phase-ps``, and prints the frozen codes as ``name = value`` lines (``ctle_code``,
``tap_code``, ``threshold_code``, the three trims, ``cal_status`` and the PRBS errors counted in
the 2,000 words after training). It exits non-zero if training halts or the simulation fails.
