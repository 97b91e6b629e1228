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
is its bit k. The gearbox holds the earlier word from the ``clk_250`` edge where
``clk_125`` falls, and a 128-bit register on ``clk_125`` takes both words, so everything behind
it has a whole ``clk_125`` period. Reset is asserted asynchronously and released through two
flip-flops on each clock.

The PRBS checker seeds its reference from the received bits and locks after three clean words.
From then on it runs its own reference, so a bit error is counted once, not three times as in a
self-synchronising checker. A word with more than 32 of its 128 bits wrong drops the lock. Both
counters saturate. The reference is built from the squared recurrences b[n] = b[n - 96] ^ b[n - 112]
(PRBS-7) and b[n] = b[n - 112] ^ b[n - 124] (PRBS-31), which keep it two XORs deep, and the count
of wrong bits is registered in quarters, to keep its paths short at 125 MHz.

Training
--------

Training starts after reset and after a restart, and runs these steps in order:

1. Every data line and the monitor line must show a 1 and a 0 with the sender sending, the taps
   disabled and the trims and threshold at 32. A line that doesn't within 1,024 ``clk_125``
   cycles sets its slicer's watchdog bit and the trainer halts.
2. Calibration asserts ``cal_mode``, keeps the taps disabled and the threshold at 32, and searches
   all three trims at once, MSB first. Each step counts 128 decisions of the slicer (line 0 of each
   half, and the monitor) and clears the bit on a majority of ones. A search that ends at 0 or 63
   takes one more count at 0 or 62, and if that decision matches the one at the end code, the
   slicer is out of range and keeps its end code.
3. Alignment finds the monitor's delay against even line 0, from 0 to 7 monitor samples (8 UI
   each), as the first delay with at most 16 disagreements in 128 samples. A monitor that never
   matches sets the monitor's watchdog bit after 1,024 cycles.
4. LMS runs 256 windows. The threshold follows the +1 level (the monitor decides against the
   data bits that are 1), and the monitor's decision is the error sign. The tap steps on every
   window's vote of the error against the previous bit. The CTLE code steps on the error against
   the bit two back, summed over windows until it passes 32 (96 in the second half). The last 64
   windows hold the CTLE code, and the tap ends at the mean of its codes over them.
5. Centring tracks the +1 level and then the -1 level for 48 windows each, with the tap and CTLE
   code held, and adds up the last 16 threshold codes of each. Their midpoint, scaled by
   ``CENTRE[7:0]``, comes off all three trims. The threshold is then left at half the eye above
   mid code.
6. The codes freeze until a restart or a scan.

The mean matters because the monitor's latch decides at random within its sensitivity of the
threshold (5 mV in the model), so the tap's vote has no slope within a few codes of h1 and the
last code of a sign-sign walk can sit 4 codes off. The walk is unbiased inside that band, so its
mean lands on h1. The centring step takes its levels as means for the same reason.

Each window skips 4 ``clk_125`` cycles (8 words) after the last code change and then counts 8
cycles (16 monitor samples a cycle), so no word is charged to the code before. The scan
sequencer steps the threshold over the 64 codes, counts 32 cycles at each, and holds each result
in ``SCAN`` until it is acknowledged.

The centring scale is the threshold step over the trim step in sixteenths. Its reset value of
72 (4.5) follows the steer_dac units (5.6 uA for the threshold, 1.25 uA for the trims). A
testbench with a pulse set writes ``round(16 * threshold_lsb_v / trim_lsb_v)`` before training
reaches centring.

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
0x08     CODES     [3:0] CTLE, [13:8] tap, [21:16] threshold, [24] cal_mode, [25] tap_enable;
                   written only while frozen or halted
0x0C     TRIMS     [5:0] even, [13:8] odd, [21:16] monitor; written only while frozen or halted
0x10     STATUS    [3:0] state, [9:4] cal_status, [14:12] monitor delay, [16] PRBS lock,
                   [17] scan result waiting
0x14     ERRORS    bit errors while locked (saturating)
0x18     WORDS     128-bit words checked while locked (saturating)
0x1C     SCAN      [15:0] disagreements in 512 samples, [21:16] threshold code, [31] waiting;
                   any write takes the result and moves to the next code
0x20     CENTRE    [7:0] centring scale (72), [23:16] trim step of the last centring (signed)
0x24     LEVELS    [9:0] and [25:16] sums of the last 16 threshold codes on the +1 and -1 levels
0x28     SCRATCH   read and write
=======  ========  ===================================================================================

The states are 0 line check, 1 calibration, 2 end-code check, 3 alignment, 4 LMS, 5 and 6
centring, 7 trim update, 8 frozen, 9 and 10 scan, 11 halted.

Testbench
---------

``tb/run.py`` (``make logic``, or the sign-off bench ``logic``) builds the logic in Icarus and runs
the cocotb cases in ``tb/test_logic.py`` against the link model. The model loop gives the logic
one model word on every ``clk_250`` edge with the codes the logic drives at that edge. The
pulse sets are ``tests/cases/pulses_tt.json`` and ``pulses_ss.json``, or the files named in
``STIRNA_PULSES_TT`` and ``STIRNA_PULSES_SS``, and the synthetic set while neither exists. The
link samples at the model's peak-distortion phase. Each case writes a record to
``build/logic/results`` and ``make training-plot`` draws the lms_tt record to
``doc/plots/training_tt.png``.

``tb/train.py PULSES.json`` trains the logic alone on a pulse set, at the model's best phase or at
``--phase-ps``, and prints the frozen codes as ``name = value`` lines (``ctle_code``,
``tap_code``, ``threshold_code``, the three trims, ``cal_status`` and the PRBS errors counted in
the 2,000 words after training). It exits non-zero if training halts or the simulation fails.
