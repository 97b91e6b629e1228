Design notes
============

Every failure met while the first lane was built, with its cause and the fix taken. Figures are
from the schematic unless a note says otherwise.

Bias
----

CML tails at 60% of their current
   The hv nMOS cascode (w=2u, gate at vdd) needs about 1.2 V of VGS at 100 uA, which left the lv
   tail under it at a 0.14 V foot. We use 10 um of cascode per 100 uA unit, which gives a 0.29 V
   foot (``doc/tables/mos_gm_id.txt``).

Bias core out of headroom
   An hv pMOS of w=10u l=1u needs 1.47 V of VSG at 100 uA, which saturated the npn in its branch.
   The mirrors are now 40 to 80 um wide at 35 to 62 uA, about 0.85 V of VSG.

npn13G2 VCE out of range in the first bias core
   The 8x npn of the delta-VBE cell sat at 1.8 V VCE at ff under a pMOS diode. A diode-connected
   npn in each branch and an lv nMOS follower in place of an npn follower fixed both branches.

Bias current tracking VBE
   With VBE/R alone the I x R product moved about 10% between ss and ss_cold. A delta-VBE current
   was added and the ratio of the two resistors trimmed until -40 C and 105 C agree.

Front end
---------

Error amplifier VCE under 0.4 V
   An npn pair in the common-mode loop had its collector at the pMOS gate (about 1.0 V) with the
   emitter at 0.9 V. The pair is now hv nMOS, which also removes the base-current offset.

Compensation too large
   With the full pair gain a 2 MHz loop needed about 230 pF. Each input is split into eight
   devices with seven drains to vcc, so 1.15 pF does.

Loop gain too low for the static error
   With l=2u the amplifier gain was about 34 and the base spread 14 mV. l=6u gives 5 mV at tt.

CTLE boost capped at 9.7 dB
   With 50 ohm degeneration, 33 ohm loads and Nx=3 the code-15 boost was 9.7 dB and the DC gain
   -6.7 dB, because the model's internal emitter resistance and 1/gm cap the boost. Nx=6, 85 ohm
   degeneration and a separate load parameter for the second stage give 13 to 17 dB.

CTLE switch width
   8 and 12 um switches traded the code-0 limit against the code-15 limit, because the hv nMOS
   on-resistance doubles at ss with its source near 1 V. A 10 um unit keeps both rows.

DFE and DACs
------------

Summer too slow
   The summer time constant was 30 ps, because the trim DAC's hv steering devices put about
   60 um of drain on each summer node. Their width now scales with the unit current.

Latch pairs under 0.4 V VCE at ss
   With 0.3 V a side the dfe_half master and slave pairs fell to 0.34 to 0.37 V VCE at ss. The
   low point comes just after the clock steers a pair's tail away. Its emitter then floats up,
   and the side whose base is at vcc keeps conducting a few tens of uA while its collector sits
   at the low output, so its VCE is the VBE of that small current (about 0.64 V at ss) less the
   swing and its overshoot. Both latches now swing 0.2 V a side (100 and 170 ohm), which gives
   0.44 V or more at ss in the tap bench.

Idle tap pair with a floating emitter
   At tap code 0, and while the tap DACs are disabled, nothing held itap. The tap pair's emitter
   floated up to its collectors, and the charge currents that the master's edges push through
   it were counted at 0.07 V VCE at tt and -0.09 V at ff. Two DAC units now stay on at every
   code, so the emitter sits a VBE under the higher tap base, and the tap bench gives 0.49 V or
   more at ss at code 0 and with the DAC disabled (0.52 V at ff in the lane, where the tap code
   is 0). The keeper subtracts a fixed h1 of two LSB at every code: 4.5 mV at tt, 3.7 mV at
   ss, 4.3 mV at ss_cold and 5.3 mV at ff on the summer, read from the tap-step operating point
   at code 0. Full scale (63 LSB and the keeper) stays 118 mV at ss, against an h1 of 25 mV.

Threshold range short at ss
   The monitor threshold gave 139 mV at ss against 150 mV (166 mV at tt, 191 mV at ff). Its
   unit (w=0.3u, l=8.95u) was mirrored straight from the bias diode (w=2u, l=0.5u), and a
   mirror of another geometry and another drain voltage moved by -11 to +13% over corners,
   while the bias current times rppd holds within 3.5%. steer_dac now copies the bias diode
   with a device of its own geometry, divides that current by a 4:1 pMOS mirror into a diode
   of unit devices, and holds that diode's drain at the sink feet with a copy of the steering
   device. The unit's I x R on rppd then moves by -7 to +5% over corners
   (``doc/tables/dac_unit.txt``), and most of the -7% at ss_cold is the bias block's own.

Threshold DNL over the mismatch samples
   The binary DAC's DNL was 0.33 to 0.89 LSB over the 8 samples at tt. The kit draws one width
   error of 4 nm a device whatever its multiplier, 1.3% at w=0.3u, which on the 32-unit MSB
   alone is 0.43 LSB rms. The three MSBs are now seven thermometer segments of 8 units from a
   small decoder, and the unit is 4 um wide, so a segment carry is about 0.03 LSB rms.

Unit sink in triode, then too short
   A 2 um by 10 um unit sat in triode at ss (gm/ID 2.5 at a 0.3 V foot), where 24 mV between
   its foot and its diode's drain moved it by 5%. A 6 um by 3 um one carried 8% more than its
   diode at ff for lack of output resistance.
   The unit is 4 um by 6 um, with gm/ID between 6 and 11 over corners.

Monitor summer common mode
   A steering DAC sinks its 64 units at every code, half in each load at code 32, so the
   threshold DAC alone put the monitor summer about 95 mV below the data summers. Each data
   summer takes a threshold DAC held at code 32, which matches the common mode at every code.

DAC bench operating point
   With the thermometer decoder the dac bench found no operating point at ss by Newton, gmin
   or source stepping, nor by ngspice's transient operating point, which took 3.5 CPU minutes
   to fail, while the bench of the binary DAC found one. With 1 Gohm from every node to ground
   (the rshunt option) dynamic gmin stepping finds it at ss in 4 s. The same shunt on the
   inner nodes of the decoder's stacked gates alone did not help, so the cause is not found.
   The shunt draws about 2 nA from a summer node, against 6 uA for one LSB.

DAC bench code steps
   The bench solves each code from the previous code's operating point in one dc sweep. With
   abrupt code bits Newton failed at every code and went to gmin stepping, and at ss the
   operating point was lost at code 36. Bits that ramp over 0.8 of a code in steps of 0.1
   held at ss but lost the operating point at the carry from code 23 to 24 at tt. Steps of
   0.05 hold at tt, ss, ss_cold and ff, and give the same figures at ss as steps of 0.1. Where
   Newton fails at a point, ngspice solves that point again by gmin or source stepping, which
   happened at 1 point at tt and 6 at ff, so a run takes 49 to 130 CPU s.

A failed dac sweep printed a range
   In one mismatch sample the sweep failed at its first point, and the deck still printed
   31000 mV of range and 0 LSB of DNL. A condition on a missing vector is false in ngspice, so
   the branch that stopped the deck was skipped. Each check now sets a flag only where it
   passes, and the deck stops unless the flag is set.

Threshold DNL over the mismatch samples on the dc bench (open)
   Of the 8 samples at tt on the schematic, samples 1, 4 and 7 read 0.030, 0.038 and 0.064 LSB.
   Samples 2, 3, 5 and 8 lost the operating point at a segment carry (codes 7 to 8, 23 to 24
   and 31 to 32), and sample 6 found none at code 0. Ramps that pass half swing at a fifth of their mean slope got
   samples 2 and 3 past those carries, but sample 2 then stalled near code 55 and sample 8
   failed at the carry from 7 to 8. Ramps moved later by 0.025 of a code failed at their new
   midpoints (23.55 and 39.55), so the trouble sits where the changing bits are at half swing
   together. A 100 Mohm shunt found the first operating point of sample 6 in 6 s but did not
   help at the carries, and a nodeset on the bias block and the slave outputs made the first
   operating point fail in samples 6 and 8. The row waited for every sample to complete its
   sweep (see "DAC sweep lost at thermometer carries").

Calibration with the foot in triode
   With the summer at 0.3 mA a side, the offset bench read 19.7 mV after calibration in one of its
   8 samples at tt, and 18.2 mV in another once the tails were enlarged. In cal mode each half-tail
   reaches its own load through a 4 um switch, whose gate sits at vdd like the cascode's. At
   0.27 mA that switch pulled the foot to 0.12 V, against 0.34 V in normal operation, so the tails
   ran in triode at 141 uA and their currents in calibration no longer matched those the slicer
   decides with. The switches are now 8 um (foot 0.18 V in cal mode), and the tails are 4/1.5 um
   units, six times the bias unit's area, because calibration counts their mismatch twice with
   opposite signs. The bench then gave 0.2 to 5.4 mV after calibration over its 8 samples.

Trims on the segmented DAC
   With the segmented steer_dac in the trims as well as the threshold, the offset bench lost its
   operating point in samples 1, 4 and 5 at tt, each time right after the calibration altered a
   trim code (to 36 in sample 1). The same bench with the binary DAC in the trims passed every
   of the six that had run, with 0.9 to 9.2 mV after calibration. The trims need about 37 mV of range and have
   no DNL row, so they went back to the binary design as their own cell, trim_dac, and the
   threshold keeps the segmented steer_dac. The dac bench drives both, as the receiver will.

Bias block at NaN in the short benches
   With the re-staged summer and the trims on trim_dac, the first operating point of the dac
   bench at ss and of the offset bench in some mismatch samples sent the bias block's npn13G2
   thermal nodes to NaN, after which every strategy failed. The lane had met this at -40 C and
   solves the bias block alone first. The offset and dfe benches now do the same and give its
   nodes as .nodeset, and the dac deck, which has no script, carries fixed guesses for the bias
   nodes (the gates of its pMOS mirrors relative to vcc). The dac bench then reads 185.3, 179.9,
   172.5 and 195.6 mV of range at tt, ss, ss_cold and ff.

Threshold DNL on the transient bench
   The transient bench counted a code every 2 ns and read 4.4 LSB of DNL at ss and 0.63 LSB at
   ss_cold for about 6 CPU minutes a run. The dc sweep reads 0.020 and 0.009 LSB there for the
   same DAC, so those readings came from the bench's code windows and not from the DAC. The
   transient bench was replaced by the dc sweep.

Trim sign against the calibration logic
   The calibration clears a trim bit when the slicer decides mostly ones, which assumes that a
   higher code raises the summer. The steer_dac's ip leg sat on sum_p, so a higher code lowered
   it and every search ran to code 0 or 63. The ip leg now takes its current from sum_n in the
   receiver and in the benches. At the lane's code 32 both legs carry 32 units, so the lane is
   unchanged.

Latch offsets that remember the operating point
   The npn13G2 thermal node has a time constant near 5 ns at Nx=1 (rth about 11 kK/W, cth about
   0.43 pF). A latch that is held in one state at the operating point heats one side by several
   kelvin and carries an offset of a few mV through a run of a few ns. In the first offset bench
   the decisions at a fixed input did not change between -2 and +2 mV, and a ramp put the split
   wherever it started. Each half's clock now starts with its master tracking, and every trial
   of the split search holds its level from the operating point on. The slave, which is held at
   the operating point, still leaves about 1 mV of history in the split.

Negative slicer sensitivity
   The dfe bench read the summer at the clock's crossing at the pins, while the latch decides a
   few ps later and the other half's tap is still settling at the crossing, so the lowest
   passing run could show a summer sample of the wrong sign. The odd master was also held at the
   operating point (see above). The bench now measures setup and hold, reads the summer at the
   centre of that window, starts the odd half tracking, and fails where the lowest passing run
   still shows a sample of the wrong sign.

Calibration blind to the main pair
   In calibration the main pair carries no current, so its VBE mismatch is not seen, and each
   half tail goes to the load that the other transistor feeds in normal operation, so tail
   mismatch enters with the opposite sign. The kit draws 10% of emitter area per npn13G2
   whatever its size, which is 3.7 mV rms across a pair at the input and about 4.6 mV at the
   summer. The residual after calibration is therefore mostly the main pair's own offset.

Latch memory larger than 5 mV at ss
   With the tap off and 5 mV either side of zero at the summer, every window slot at ss decided
   the same way. The master's kickback onto the summer depends on its last decision and puts
   about 8 mV on the summer just ahead of the edge, which 5 mV can't overturn. The dfe bench
   then measures the window at 10 mV and prints the level it used. This is not mended.

Tap settling slower than its budget
   The budget gives the DFE loop 20 ps of master clock-to-output and 15 ps of tap settling. At tt
   the master reaches half its swing 21 to 45 ps after its edge with 5 mV at the summer (25 ps
   median), and the tap-only summer needs about 45 ps to cover 90% of its step, which is 2.3
   time constants of the summer node. The loop closes at full cursor only because the master
   already follows its input while it tracks. This is not mended.

h1 training biased and divergent
   The dfe bench trained a1 from the mean of each summer sample times the last sent bit. Over
   the checked bits of the PRBS the present and the last bit are correlated, so that mean carried
   part of the cursor, and a tt run settled with about 20 mV of h1 left at the summer (fitted
   from that run's waves at a1 = 62.7 mV). The mean also assumes that every decision is right. At
   ss the tap at code 32 (83 mV at the summer) outweighed the summer's h1 at a1 = 80 mV, the
   loop missed about half its bits, and the mean read +19 mV where a fit reads -71 mV. a1 went
   to -30 and then -73 mV, and the full-cursor run missed bits. The training now fits each sample
   to the present bit, the last bit and the other master's last decision, which tells the tap
   from h1 wherever decisions go wrong. It steps a1 by the fitted slope or inside a bracket,
   stops within 3 mV of zero and fails after four runs.

Operating point lost at ss_cold in the dfe bench
   Each trial took its own operating point, with the input at its first bit's level. At ss_cold
   the eighth run (cursor 44.2 mV, a1 58.5 mV) failed in Newton, gmin and source stepping at the
   bias core's npn13G2 (NaN in the temperature limiting), and the transient operating point
   ended in "timestep too small" after 10.5 minutes, while the trials before it had converged.
   The same failure came back in trials of other start levels, at ss_cold with -80 mV and the
   taps off, and at ff with the taps on and 0 or +80 mV. Every run with the tap on now takes the
   same operating point, with the input held at -80 mV for the first UI, and a 1 Gohm shunt on
   every node (rshunt) gets it through at all four corners in 2 to 12 s. Where an operating
   point still fails, the bench starts a new session with gmin stepping alone and repeats the
   run.

Operating point lost on the re-staged summer
   With the summer at 0.3 mA a side and about 850 ohm between its tails, the dfe bench's
   transient operating point failed at tt in both sessions (rshunt, then gmin stepping) with
   "timestep too small", and the first NaN was in the bias block and its npn13G2 thermal nodes.
   The lane had met the same failure at -40 C. The bench now takes the bias block's own
   operating point in a short session first and gives every node of it, the thermal nodes
   included, to the deck as .nodeset. The halves' guesses moved to the new common mode (summer
   outputs at vcc - 0.2 V, emitters at vcc - 1.25 V). The first session then converges at tt, ss,
   ss_cold and ff.

Start level that biased the sampling window
   A start at -80 mV holds the masters' data pairs switched before the run, so they start
   several kelvin apart (see Latch offsets that remember the operating point). Every window slot
   of a tt run then read negative, even at 10 mV. The window run, whose tap is off, starts at
   -4 mV, where the master output tilts by 13 to 19 mV at the operating point. A start at 0 V
   left the latches balanced, and that operating point took minutes to fail at ff.

Summer read at one point near the threshold
   The bench read each summer sample at the centre of the sampling window, and near the
   threshold the smallest sample of the lowest passing run went towards zero (2.97 mV at tt and
   0.17 mV at ss) while the slaves still decided every bit. At tt it was bit 26 (0111). The odd
   master decides bit 25 late from its small sample, so its tap reaches the even summer inside
   bit 26's window, and the summer dips for about 10 ps while the even master holds what it
   tracked before. In a run with a 0 V start the dip reached -3.6 mV. The bench now averages the
   summer over the sampling window. A bit decided right from an average of the wrong sign is
   left out of the figure and counted (carried_bits), which can only raise the figure, and more
   than a tenth of the checked bits carried that way fails the run. Averaging alone still read
   0.4 mV at ss, so the bit that sets the figure must also keep its summer on the right side
   through its whole window, or the run fails.

Summer not settled within the sampling window
   Measured at 5 mV (10 mV at ss), the latch's sampling window is 25.7 ps at tt (0.41 UI),
   31.5 ps at ss, 37.0 ps at ss_cold and 9.0 ps at ff, so at the slow corners the summer is still
   moving inside it on the smallest bits. At tt the bit that sets the figure (bit 13, 0011)
   swings from -16.7 to +26.6 mV inside its window (7.5 mV averaged), at ss_cold bit 13 from
   -25.4 to +34.3 mV (4.3 mV), and at ss bit 43 stays within -2.2 to +3.3 mV and is still decided
   right. The latch's decision there does not follow any one summer level, and the dfe bench
   fails at tt, ss and ss_cold. It gives a figure only at ff, 6.23 mV, where the bit that sets it
   stays between 5.1 and 6.8 mV through its window. The summer's
   delay (13 to 15 ps) and the tap's settling (41 to 47 ps against 15 ps, see Tap settling
   slower than its budget) must both fall for the sensitivity to be read at the slow corners.

   The re-staged summer (cursor gain 0.83 at tt and 0.72 at ss) halves the summer's delay to 7 to
   9 ps, and the bench still stops here at tt, ss and ss_cold. The window is 15.0 ps at tt
   (0.24 UI), 21.5 ps at ss at 10 mV (0.34 UI) and 23.5 ps at ss_cold (0.38 UI). Training ends
   at a1 = 100 mV at tt and ss_cold and 111.1 mV at ss. The lowest passing runs are at cursors of
   26.29, 24.47 and 25.45 mV, with 1.24, 3.60 and 1.23 mV averaged on the bit that sets the
   figure, but that bit swings from -5.2 to 7.2, -31.4 to 35.3 and -8.5 to 12.2 mV inside its
   window. The failing run just below loses the loop (smallest sample near -170 mV at tt and
   ss_cold), as in Sensitivity set by the tap loop. This is not mended.

Sampling window below the slots' resolution at ff
   On the re-staged summer at ff, with 5 mV either side of zero, the master went from one full
   swing to the other between neighbouring slots, 6 ps apart, on both the setup and the hold
   side. Interpolated between those slots, setup (-0.53 ps) and hold (-2.39 ps) overlapped by
   2.9 ps, and the bench then stopped in training on a negative averaging window. The overlap
   lies within the slots' own uncertainty, so it is no reading. The bench now fails there with
   that reason, and does not go on to 10 and 20 mV, which could only narrow the window. Slots a
   few ps apart around both crossings, in a second window run, are the likely mend. This is not
   mended.

Sensitivity set by the tap loop
   The runs near the threshold are lost at bit 14 (0110) after the slow decision on bit 13, so
   the figure measures the loop as much as the latch. The threshold also moves with the thermal
   state that a run starts from: at tt it lay at a cursor of 22.2 mV with a 0 V start and 28.6 mV
   with the -80 mV start. This is not mended.

Window slots out of order
   Three slots of the window source had their corners out of time order (ngspice warned of
   non-increasing PWL time points), so those slots did not hold the levels intended. The setup
   slots now run from -6 to +60 ps and the hold slots from -30 to +36 ps, and a test checks that
   every source rises in time.

DFE bench too slow
   A corner took 16 to 17 minutes. The sources were PWL V sources with a breakpoint at every
   corner (4,773 time points in a 60-UI run with a 1 ps cap), and the window, two training runs,
   the full-cursor run and 9 search runs were 13 runs of 60 UI. The sources are now B sources of
   pwl(time, ...), the step is capped at 2 ps (1,908 time points, no summer sample moved by more
   than 0.04 mV against 1 ps), the search runs stop after the PRBS part (44 of 60 UI), and the
   last training run is the full-cursor run. A corner now takes 9 to 11 runs and 260 to 350 CPU
   s, and 4.8 to 6.7 minutes of wall time with two corners running at once.

   On the re-staged summer a corner costs 62 CPU s at ff, where the bench stops at its window,
   273 to 320 CPU s at tt, 316 at ss_cold and 464 to 532 at ss (13 runs), with two corners at
   once on a shared machine. ss took 7.8 and 8.9 minutes of wall time. A search bracket of 0 to
   12 mV at the summer in place of 0 to 24 mV was tried to save a run. Its top lay at a cursor of
   20.2 mV at tt, under the threshold at 26.2 mV, because near the threshold the smallest sample
   falls about four times faster than the cursor gain predicts, and its first three runs failed.
   The bracket stays at 0 to 24 mV, and the cost at ss is not mended.

Front-end offset beyond the trim range
   The offset ahead of the summer, referred to the summer output, reached 53 mV in one mismatch
   sample at ss_cold and 26 mV at tt. The trims span about +-37 mV and must hold the slicer's own
   offset as well, so such a part can't be centred. The kit's 10% area mismatch on the CTLE pairs
   and the level shift's injections are the likely sources. This is not mended.

Operating points of the mismatch samples
   The halves need gmin stepping for their operating point, and in some samples gmin and source
   stepping both fail. The offset bench then starts its session again with 1 Gohm on every node,
   and then with the first Newton pass skipped. Skipping it in every run saved 15% but failed in
   two samples of eight.

Clocks and demultiplexer
------------------------

Slew-limited divider outputs
   0.2 mA follower sinks into about 80 fF gave 110 ps falls at 4 GHz. The sinks are 0.3 mA, and
   the latch tails were cut to m=4 to hold the divider current.

Operating point lost in self-heating
   The first Newton pass drove the npn13G2 thermal node to NaN, worst with balanced latches.
   The clock benches start from gmin and source stepping (``.option noopiter``).

Demultiplexer latches under 0.4 V VCE
   With 660 ohm loads and the 0.57 mA that a latch tail carries under a level K clock, the
   demultiplexer latches swung 0.38 V a side, not the 0.3 V planned. The data pair of a latch
   that had just gone into hold then dipped to 0.34 V VCE at tt and 0.23 V at ss, by the same
   floating emitter as the dfe_half latches: base at vcc, collector at the low output, 10 to
   20 uA still flowing. 300 ohm (0.16 V a side) gives 0.46 V or more at ss in the demux bench,
   and the divider's hold pairs, at 0.27 V with 0.35 V of swing, reach 0.47 V with 400 ohm.
   The first stage's sampling margin in the demux bench went from 50 to 60 ps at ss.

Converters short of input after the latch swing was cut
   With the demultiplexer latches at 0.16 V a side, the ss lane made 4 errors on line 0 and 2
   in its tree, where the lane before the change had none. Line 0's CML output carried the
   right bits, but cml_to_cmos passed only 10 of its 14 transitions. Its divider took 0.4 of
   the level D line and left 0.11 Vppd at the first pair at ss, under the 0.12 Vppd that its
   three preamplifiers need. An npn pair in front of the converter would not do, because its
   emitter sits a VBE under the line and its collector could swing only about 0.3 V before
   the pair fell under 0.4 V VCE. cml_demux4 now ends in an npn13G2 follower on every output
   with 16 kohm to vss (about 0.1 mA), and the converters take 0.6 of these level K lines, as
   the clock's copy takes 0.57 of the divider's. A follower's VCE is its own VBE, 0.72 V at
   ss. The demux bench (schematic), which now times every converter output crossing from its
   line's crossing, gives 0.16 to 0.18 Vppd at the first pair, no missed transition and 280 to
   400 ps of converter delay at tt, ss, ss_cold and ff. A demultiplexer then draws 8.4 mA from
   vcc at ss (0.8 mA of it in the followers), so the two stay under the 18 mA budget, and a
   converter draws 0.73 mA from vdd.

Second-stage slave following its master at ss
   With the followers in place, the ss lane made 4 errors on the even 2 Gb/s lines and 11 in the
   trees, while every converter passed its input (0.165 Vppd). Some even lines changed a quarter
   of a line bit late, 60 ps after the 2 GHz clock edge at which their output latch goes into
   hold. The 2 GHz clock swings 0.14 V a side at ss and crosses at about 3 mV/ps. A master whose
   input had settled 150 ps earlier turned over within 6 ps of the crossing, while its slave
   still had half its tail on the data pair, and at 0.16 V of swing the slave's hold pair lost.
   The odd lines (on c2q) did not show it, and neither did the demux bench, even with the 1 GHz
   divider on its 2 GHz clock as in the receiver. The clock transistor on every cml_latch's data
   side now has 150 ohm of degeneration, which moves the latch's own switching point about 40 mV
   toward the data side, so each latch opens about 12 ps after the crossing and closes about 12
   ps before it. A rerun of the ss lane deck to 9 ns showed no late line transition, but its
   dividers started in their other state, so the even second stage met its data at another
   phase. The whole ss lane then made no error, and its second stages sampled 80 to 142 ps
   after their data's transitions and 107 to 166 ps before the next ones.

Demux bench operating point with the line followers
   With the followers in cml_demux4, gmin and source stepping at ss ended in a NaN of a
   thermal node and the transient stopped at its operating point. The bench still printed
   figures (3127 errors, a VCE of 9 V), because its measures ran on an empty run. A .nodeset
   at 1.6 V on the follower outputs cured it, until the latch clock skew above brought the
   same failure back at ss. The bench now starts from plain Newton with 1 Gohm on every node
   and the follower guesses, and it quits with an error when its transient stops short or no
   device conducts.

Pulse deck without an operating point at tt
   At tt the lane's pulse deck found no operating point at CTLE codes 7 and 9 to 12 with any of
   its three strategies (first trouble at the bias block's npn, a NaN in its thermal node). The
   code-7 operating point fails the same way with the circuits before the latch and tap
   changes. It converges once the CTLE code level shifters get a .nodeset for that code, as the
   lane's own operating point already gives them, so the pulse deck needs those guesses too.

Demux bench divider on line 2
   The second divider's slave outputs were named like the demultiplexer's line 2 (q2p, q2n),
   so the bench shorted them together and line 2 showed a 0.02 V VCE that the lane never had.
   The divider's outputs now have names of their own, and the lines are loaded by cml_to_cmos,
   whose operating point the bench now finds.

Charged coupling capacitors
   An ``.ic`` on the divider masters charged the AC-coupling capacitors, and the decaying offset
   moved the sampling edges by 11 ps. The dividers start by themselves, so no ``.ic`` is set.

Odd lines out of word order
   The capture stage puts line L at word position 8k + 2L for the even lines and
   8k + 2(L - 4) + 1 for the odd ones, but where line 0 carried bit n, lines 4 to 7 carried
   bits n + 3 to n + 9 in place of n + 1 to n + 7, at every corner. The odd cml_demux4 ran its
   first stage on c4i and its second on c2q, which grouped its bits one odd bit (2 UI) later
   than the even half grouped its own. Every line was right on its own, so the lane, which
   aligned each half with its own best shift, counted no error, and neither did the PRBS
   checker, whose reference relates bits 16 apart. The tap's LMS vote against the previous bit
   took the bit after the monitor's sample instead. The odd first stage now takes c4i with its
   legs swapped and its second stage c2i, which is the old odd timing moved 125 ps earlier.
   The odd lines then carry the bit after their even line's and change on the same c2i edge
   (all eight within 30 ps of each other at tt). An earlier trial with only the second stage
   on c2i sampled 21 ps before its data's next transition (see above). With the first stage
   inverted too, the odd second stage samples 79 to 93 ps after its data's transitions and
   156 to 171 ps before the next ones at the four corners. The lane now reads all eight lines
   at one instant and aligns them once in the capture's word order, and the seven first stages
   share one alignment as well.

CMOS side
---------

Converter too slow and lopsided
   A complementary self-biased amplifier had too little headroom at 1.2 V (0.5 ns delay, 37%
   duty). Three resistor-loaded nMOS preamplifiers and a mirror stage replace it.

Emitter followers ruled out
   A follower shift of level K lands near 0.6 V at ss_cold and breaks the 1.6 V VCE limit. A
   resistor divider with a matched capacitor divider shifts both levels instead. A follower
   on the level D data lines is another matter, because it only brings them to level K (see
   the converters' input above).

Tree sampling edge off centre
   Four delay buffers put the tree's sampling edge 341 ps into the 500 ps bit. Two centre it,
   and the margin is 124 to 202 ps over corners.

Trees sampling inside their flops' setup time
   At ff the trees' clk1g edge came 60 to 76 ps after the odd lines fell, while sg13g2_dfrbp_1
   at ff with those edge rates takes a falling D only from 61.8 ps of setup and a rising one
   from 73.8 ps, and line 7's first stage took one wrong bit in 140. The edge came from the
   1 GHz slave output behind four CMOS buffers, so it moved about 170 ps against the CML-timed
   lines over corners, and the lane held its sampling margin to no limit. With every line
   changing on one c2i edge, the trees now take the 1 GHz divider's master output through the
   same converter as the lines, so only the clock's CMOS buffering moves against them. From a
   divider on c2i, c1i's edges lie halfway between the lines' transitions, and the trees then
   had 223 to 244 ps of setup slack but only 50 ps of hold slack at ss (117, 63 and 151 ps at
   tt, ss_cold and ff), because clk1g's converter and buf_8 add 30 to 120 ps. The 1 GHz
   divider now runs on c2q inverted, which moves c1i 125 ps earlier. That gave 88.8 to 92.0 ps
   of setup slack and 199 to 335 ps of hold slack at the four corners. A buf_1 ahead of the
   buf_8 then moved the edge 60 to 118 ps, too far at ss (91.0 ps on the hold side), and a
   buf_2 there leaves 157.1, 106.7, 112.9 and 135.9 ps at tt, ss, ss_cold and ff. The lane
   now holds every first-stage flop against its own setup and hold, which ``benches/flop.py``
   finds in ngspice at the lane's corner and edge rates (at ff 72.7 and 60.0 ps of setup for
   a rising and a falling D under clk1g's 68 ps edges).

Lane
----

Behavioural lane without an operating point
   The lane was first assembled from the behavioural stand-ins in ``benches/behavioural/``. Its
   regenerative latch models (tanh of their own state) left ngspice with no operating point, and
   gmin stepping, source stepping and the transient operating point all stalled. The stand-ins
   served to bring up the lane script, and each block was brought up in its own bench instead.
   ``STIRNA_STANDINS`` still swaps a named block for its stand-in in the lane.

No operating point for the whole receiver
   Newton, gmin stepping, source stepping and ngspice's transient operating point all failed on
   the whole receiver, because the AC-coupled 1 GHz clock sits balanced at DC, so cmos_clock and
   the trees start at their switching points while every HBT latch is balanced too. The lane now
   solves the CML part alone (by gmin and source stepping, see below), then the CMOS part with
   its inputs held at those voltages, and hands both to the whole deck as ``.nodeset``. Plain Newton then converges
   in about 15 s.

Tap step read as zero
   The first tap-step operating point showed no tap at all, because the odd master sits balanced
   behind its AC-coupled clock and splits the tap current equally. The bench now holds the odd
   master's outputs at its own levels.

Over-equalised pulse
   The first code rule ignored a negative h1, which an unsigned tap can't cancel, and picked the
   highest code. The rule now charges the part of h1 that the tap can't reach.

Sampling clock a half edge late
   The first lanes had a few errors on the 2 Gb/s lines, always a 0 read as 1 after a run of 1s.
   The even clock reached its pins 25 ps after the instant the code rule asked for, because the
   lane set the source's delay and not its crossing, which comes half an edge (21 ps) later. The
   phase now counts the half edge, and the eight lines run error-free at tt.

Odd lines sampled late in the trees
   The odd 2 Gb/s lines changed 190 ps after the even ones, while the trees' 1 GHz sampling edge
   is centred on the even lines. At tt the odd lines' first stages made 10 errors in 72 bits.
   The odd demultiplexer's second stage ran on a 2 GHz divider of its own, and two dividers
   start in either of two states against each other, so the odd lines sat either 62.5 ps before
   or 190 ps after the even ones. That is also why swapping that divider's legs did not help.
   Both second stages now run on the one 2 GHz divider.

Odd second stage on the even 2 GHz clock
   With both second stages on c2i, the odd second stage sampled 21 ps before its input's next
   transition at tt, because the divider's clock-to-output delay (about 54 ps) is 38 ps longer
   than the first stage's. On the divider's slave output (c2q) it samples 76 to 91 ps after
   and 157 to 169 ps before its input's transitions over the four corners. The odd lines then
   change 125 ps away from the even ones, which leaves the trees 375 ps in which both groups
   hold their bits.

Tree sampling edge against the odd lines
   With the odd lines 125 ps ahead of the even ones (c2q with its legs swapped), the trees
   sampled only 11 ps before the odd lines' next transition at ss. The trees' 1 GHz edge moves
   170 ps over corners against the lines (171 ps after the even lines' transitions at ff, 341 ps
   at ss), because its delay is CMOS buffers and the lines' is CML. The odd second stage now
   takes c2q unswapped, so the odd lines change 125 ps after the even ones, and a third delay
   buffer in cmos_clock puts the edge near the middle of the 375 ps that both groups hold. The
   trees then sample 167 ps after the last transition and 180 ps before the next at tt, and at
   least 48 ps from a transition at every corner (ss, before the next one).

Tree words charged with start-up bits
   With the odd lines fixed, the complete tree still showed one or two errors in 24 bits at tt
   while every line was right. A tree word leaves the tree about 7.9 ns after the first of its
   eight bits was on the line, so the first word counted after the 7 ns settling time held line
   bits from the first 1.3 ns of the run, before the receiver had settled. The lane now compares
   a tree output only from the settling time plus the span of its bits (8 ns for the complete
   tree, 2 ns for a first stage). The lines settle sooner than was assumed (every line carries
   the right bits from 2 ns on at tt), so the settling time is 4 ns, and the run is 296 UI so
   that two whole words of the complete tree are compared.

Lane too slow for its bench
   The lane cost 5.7 to 8 CPU s a UI, and the ss lane came within a few minutes of its bench's
   60-minute limit. The time went into the number of time points. The sender was a PWL source
   with a corner every 5 to 16 ps and the clock a PULSE source with four corners a period, and
   ngspice restarts with a tiny step after every breakpoint, so a 3 ns trial at tt took 4,719
   time points. The sender is now a B source of ``pwl(time, ...)``, which sets no breakpoints,
   the clock an 8 GHz sine (25.6 ps 20-80 edges), the step is capped at 5 ps, and the lane's
   transient uses KLU. The same 3 ns took 608 time points and 98 s in place of 549 s. A 10 ps
   cap failed with "timestep too small" in a demultiplexer latch.

No operating point at ff
   In the first lane the CML part found no operating point at ff with any of the three
   strategies. With the sine clock, whose value at time zero is mid-swing rather than a PULSE
   source's low level, it finds one, and the ff lane runs. The tap-step deck, which held the
   whole CML part, then lost its operating point at ff in one variant of the demultiplexer
   clocking (first at an npn of the bias block). It now leaves out the dividers and
   demultiplexers, as the pulse decks do, and no longer fails there.

Operating point slow to fail
   At ss_cold the lane spent 12 minutes on its operating point before the third strategy found
   it in 30 s, and 6 minutes at ff before the second did. When plain Newton or the ramped
   operating point fails, ngspice goes on to its own transient operating point, which runs for
   minutes before it gives up. Gmin and source stepping alone reach the CML part's operating
   point at all four corners in under 30 s, so the lane tries them first.

Whole-lane operating point slow at ss
   At ss the whole deck does not converge by Newton from the two partial solutions, with or
   without KLU, and dynamic and true gmin stepping fail before source stepping finds the
   operating point. In the sign-off run this cost 430 s of the lane's 960 s, because the
   failing iterations are expensive (about 1 s each for Newton's and 0.3 s for gmin
   stepping's, against 0.03 s for a transient iteration). Pushing the trees' metastable latch
   nodes to a rail in the guess, a 1 Gohm shunt on every node, 500 Newton iterations, gear
   integration and a looser reltol did not help. Source stepping from the same guess finds it
   in under 1,000 iterations of 0.03 s, so the lane deck now skips gmin stepping and gives
   Newton 50 iterations (it converges in 20 to 30 at tt, ss_cold and ff). Source stepping
   without Newton first failed at ss_cold and ff. In a run with the machine loaded, the ss
   lane's operating point then took 156 s (758 iterations) and its transient 442 s, 1.88 CPU s
   a UI. The transient costs about the same an iteration at ss as at tt (26 against 28 ms).

Guesses that slow the operating point at ss
   At 105 C Newton fails on the front-end decks even from their own exact solution given as
   ``.nodeset``, and the guess then costs more than it saves. A noise deck took 800 to 900
   iterations of gmin stepping (7 to 8 s) from the front end's balanced operating point and
   600 (1.5 to 2.6 s) from the level shifters' guess alone, and its own solution as the guess
   sent it through true gmin stepping (2,500 iterations). The noise decks now take the level
   shifters' guess alone, which costs 350 to 900 iterations at every corner.

Pulse decks guessed from a balanced input
   The pulse decks took the front end's operating point with the pads balanced as their guess,
   while the sender's all-zeros level steers the whole front end to one side. Each code then
   took 400 to 6,600 iterations of gmin or source stepping (10 to 25 s). The pulse deck's own
   operating point at code 8, without the nodes of the code bits (the only ones that move with
   the code at DC, because the code switches capacitors), lets Newton converge in 10 or 11
   iterations at every code tried at tt, ss_cold and ff. At ss every code still goes through
   gmin stepping (about 2,500 iterations). Source stepping from the same guess took 300 to 600
   iterations at codes 0, 1 and 5 but failed at codes 10 and 11, after which ngspice's own
   transient operating point runs for minutes, so it is not used. Not mended at ss.

Pulse level read while a latch resolved
   With the clock held, the even slave and the odd master hold, and their operating point can
   leave them balanced. They then resolve either way in the first UI of the run, and the odd
   master's outputs drive the even tap pair, whose collectors sit on the even summer. At ff the
   summer moved by 9 mV in the window where the level before the pulse is read, the pulses of
   the same deck differed by up to 2 mV between runs (and by up to 3 mV at the launch sample at
   ss and ss_cold), and the long pulse carried 0.26 to 0.35 mV over its whole tail. The
   peak-distortion search sums that tail to about 80 mV of ISI at one phase, so its eye at ff
   was 143 mV in the sign-off run against 322 mV now. The pulse decks now guess both latches,
   and the odd slave, at the even master's levels, the state a run of zeros leaves, and the
   summer stays flat to 0.01 mV before the pulse at ss_cold and ff. At ss, where every code
   still goes through gmin stepping, the guess does not decide the state, and 5 of the 16
   pulses still carry 2.8 mV at the launch sample. Holding these outputs with ``.ic`` during
   the operating point is the next step there.

Kept decks that did not match their run
   The receiver without the dividers and demultiplexers, with and without the clock buffer,
   was written to one file, so after a lane run the kept pulse and noise decks included the
   clock buffer with its inputs open. Each set of dropped blocks now has a file of its own.

Latch pairs under 0.4 V while their tail turns off
   Counted only while a transistor carries over 10 uA, the lowest VCE is 0.33 V at tt and
   0.26 V at ss in the demultiplexer latches' data pairs, and -0.09 V at ff in the idle tap
   pairs. When the clock takes a pair's tail away its emitter drifts up, and the side whose base
   sits at vcc still carries 10 to 20 uA with its collector at the low output, so its VCE is
   VBE at 10 uA (0.64 V at ss) less the swing and overshoot. An idle tap pair's emitter drifts up
   to its collectors, and charge currents over 10 uA still flow as its bases switch. Cutting the
   latch swings (cml_latch 300 ohm, div2 400 ohm, dfe_half 0.2 V a side) and two always-on keeper
   units in each tap DAC raised the floor to 0.44, 0.56 and 0.52 V at ss, ss_cold and ff, but the
   ss lane then made 6 errors on line 0 and its tree: the converters got 0.11 Vppd from the
   smaller latch swing against the 0.12 Vppd their preamplifiers need. That change was not taken.
   A buffer ahead of each converter is the next step.

Channel
-------

Non-causal dielectric
   A constant loss tangent with a fixed capacitance has no phase to go with its loss, and every
   vector fit of that line stalled at 0.3 to 0.5 dB of S21 error. The cable uses a wideband Debye
   permittivity (corners 1 kHz and 1 THz), after which 8 poles fit within 0.018 dB.

Echo in the fitted S11
   Fitting the line's own S11 carries its far-end echo 2 tau late, and the poles went onto that
   52 MHz ripple. The line is fitted with its bulk delay taken out of the propagation, which
   keeps its impedance and loss, and the T line puts the delay back.

Low frequencies lost in the fit
   A linear fit grid left 0.4 dB of error under 1 GHz. A log grid from DC to 30 GHz with
   1/|S21| weights, the DC point weighted by 100, and residues pulled to a largest singular
   value of 0.9999 keep the fit accurate and passive.

Model and logic
---------------

Pulses from a limiting front end
   The second CTLE stage put about 0.31 V of low-frequency signal on a summer main pair whose
   slope fell by 10% at 0.08 V, so the summer limited. Lone-1 pulses then showed negative
   post-cursors at every code, the logic's CTLE loop settled at code 0, the timing margin missed
   0.2 UI at tt and ss_cold, and the model missed the transistors' eye by up to 41%. The second
   stage now has 70 ohm loads (about 0.085 V a side at low frequency, inside the architecture's
   0.1 V), and the summer's split tails carry 0.3 mA a side with about 850 ohm between them,
   which holds the slope within 10% up to 0.2 V at its input. The summer's full scale grew from
   170 to 256 mV and its gain fell from 1.25 to 0.85, so the low-frequency level sits at about
   60% of full scale. The summer's loads now set the front end's noise, and the input noise rose
   from 325 to 404 uV at tt and from 495 to 649 uV at ss (model bench). The logic now trains
   CTLE 5 with tap 3 at tt and CTLE 4 with tap 7 at ss, every logic case passes on the new pulse
   sets, and the lane runs on the logic's codes.

Slow tail of a lone pulse
   The 300 UI lone pulse at code 8 kept a tail of about 0.27 mV a UI to its end, and its cursors
   summed to 212 mV at tt, while a run of ones settles at 140 mV. A step deck settles there within
   about 30 UI, and a lone pulse with linear edges in place of the sender's raised-cosine ones left
   half the tail, so the tail does not superpose. The model held 300 UI of a first bit before the
   lane's bits and started 58 mV off centre, which took its eye to 86 mV against 146 mV on the
   transistors. The long response now comes from a step, h(t) = s(t) - s(t - UI), which gave 121
   mV and 0.81 UI against 146 mV and 0.82 UI on the same tt lane run.

Link model speed
   The first ``Link.word`` took about 350 us, all in numpy overhead. Cursors cached by code, a
   fast path for samples far from the threshold and a vectorised one-tap decision chain bring it
   under 100 us.

Tap wandering near h1
   Plain sign-sign LMS left the tap four codes off its optimum, because the model's latch decides
   at random within its sensitivity and the vote has no slope there. The logic holds the CTLE code
   for the last 64 windows and takes the mean of the tap's codes over them.

Gearbox and checker timing
   The 128-bit word first changed on the clk_250 edge where clk_125 falls, which left 4 ns. It is
   now a register clocked by clk_125. The PRBS recurrences were 20 XORs deep, and squared
   recurrences (b[n-96] ^ b[n-112] for PRBS-7, b[n-112] ^ b[n-124] for PRBS-31) make them two.
Crossed corners
---------------

These notes come from ``make crossed`` (see ``doc/crossed_corners.rst``), on the schematic. The
CTLE and base common-mode mends below are taken. The others are open.

CTLE boost short with low-resistance passives
   At ss_bcs (ss transistors, 105 C, low supplies, rppd and MIM at bcs) the code-15 boost is
   11.42 dB against the 12 dB that ss reaches with 12.59 dB. The boost ceiling is the ratio of the
   85 ohm degeneration to the pair's own emitter resistance (1/gm and the model's internal
   terms), and only the first follows the resistor corner. The rppd corner alone takes ss to
   11.63 dB and the MIM corner alone to 12.41 dB. A 3.4 um degeneration resistor (about 95 ohm)
   gave 12.71 dB at ss_bcs and 17.77 dB at ss_cold, with code 0 at 1.12 and 1.58 dB, and cost
   1.4 dB of DC gain over the two stages at ss_bcs. The degeneration is now 3.4 um, and the second
   stage's load went from 60 to 70 ohm to win the gain back. The rerun gave 13.03 dB at ss_bcs and
   at least 13.03 dB at every crossing, and 14.44 and 18.31 dB at ss and ss_cold.

Base common mode low at the bottom of the sender range
   At ss_bcs with the sender at 0.95 V the bases sit at 1.600 V, 100.2 mV under 1.7 V. The
   reference is 0.68 vcc, so a 5% low vcc alone puts it 85 mV under 1.7 V, and the loop adds
   15 mV. The injection pMOS must deliver 458 uA a side into the bcs series resistors, which
   needs 1.47 V of VSG at ss and 105 C. The error amplifier's output then sits at 0.73 V, 0.47 V
   above its tail, and its reference-side device leaves saturation. Injection devices of 48 um
   (ng=12) in place of 32 um gave 87.9 mV of error and 5.6 mV of spread at ss_bcs in a trial
   without mismatch. The injection devices are now 48 um, and the rerun gave 87.9 mV at ss_bcs and
   86.4 mV at ss.

Monitor DAC range at ss_bcs
   The threshold range is 133.5 mV at ss_bcs, under the 139.3 mV of ss and the 150 mV of the
   row. The range is the sinks' current times the rppd summer load. The bias current goes as
   1/rppd, so the two nearly cancel, but the rppd corner alone (286 to 234 ohm/sq) still takes
   ss from 139.3 to 133.5 mV. The segmented threshold DAC, whose unit copies the bias diode,
   now gives 184.3 mV at ss_bcs.

Threshold DAC bench without an operating point at four crossings
   On the circuits with the trims on trim_dac, the dac bench's first operating point failed at
   ff_hot_low, ff_hot_high, sf and fs in every strategy, with or without its guesses for the bias
   block and with gmin at 1e-10. It runs at the locked corners and the other five crossings. The
   cause is not found, and the case is listed in signoff/pending (crossed_dac_bench).

Model fault that the model did not catch
   A summer degeneration drawn 10 um wide, a tenth of its value, was tried as the circuit fault
   for the model's rows. The summer then limited, and the model built from its pulses gave a
   timing margin of 0.74 UI and 331 uV of input noise at tt, both better than the clean design.
   The fault kept for the model bench is CTLE loads drawn 20 um wide, which took the input noise
   to 1298 uV at tt.

Slicer bench without an operating point at ff_hot_low
   The dfe bench's first operating point failed at ff_hot_low (ff, 105 C, low supplies). Newton
   sent an npn13G2 thermal node to NaN, after which gmin stepping, source stepping and the
   transient operating point all failed. The bias block alone converges there, and so did the
   short benches. Neither ``.option noopiter`` nor dropping the bench's ``.nodeset`` helped, but
   ``.option rshunt=1e9`` found the operating point in 11 s. The mend is to give the dfe bench
   the offset bench's order of operating-point strategies (plain, then rshunt, then noopiter with
   rshunt). Note that the shunt sets the idle tap node, which has no DC path while the tap is
   off. With the shunt in every run of a scratch copy, the bench at ff_hot_low got through its
   window, training and search in 803 CPU s, and then stopped on its own check. The lowest
   passing run's smallest summer sample was -4.01 mV, so at ff_hot_low the latch decides away
   from the centre of the window that the bench measures at 5 mV. That is open.

CTLE bench without an operating point at ss_cold
   With the 3.4 um degeneration and 70 ohm loads, the ctle bench's DC sweep at code 7 found no
   operating point at ss_cold in any strategy. The code level shifters are latches, and stepping
   the code from 6 to 7 leaves nodes that Newton can't place while a latch flips. A 1 Gohm shunt
   (``.option rshunt=1e9``) mends it and leaves the code-0 boost unchanged to five digits.

Slicer bench at ss_high as at ss
   At ss_high (ss, 105 C, high supplies) the bench fails as it does at ss. The window at 5 mV
   decides the same way in every slot, the 10 mV window passes, training moves a1 to -32.0 and
   then -25.6 mV, and the halves miss a bit at the full cursor. The higher supplies do not help,
   so this stays with the open slicer_sensitivity item.

Lane operating point at ff_hot_high and ff_wcs
   With the lane added to ``make crossed`` for the trees' slack, it ran at seven crossings and
   stopped at two, each on an operating point that ended in the bias block's npn13G2 (xqd1) with
   a thermal node at NaN. At ff_hot_high the front end's operating point failed first with every
   lane strategy. Plain gmin stepping failed there too (by hand, 69 CPU s), while gmin cut by 3 a
   step found it in 3 s, so the front end now tries that last. The model bench then ran, and the
   deck that measures the clock delay failed in the same device. At ff_wcs the model bench ran
   and the CML part's operating point failed with every strategy. Gmin cut by 3 a step (by hand,
   209 CPU s) and source stepping alone from 50 Newton iterations failed as well. The cause is
   not found, and the case is listed in signoff/pending (crossed_lane). At ss_bcs the whole
   lane's operating point failed under KLU and its run without KLU finished with no error and
   94.3 ps of slack, which signoff voids because the bench quotes the KLU failure.

Slicers, model and logic after the second review
------------------------------------------------

We built a summer with the trims, the threshold and the cal half-tails behind one npn13G2
common-base cascode a leg, a fixed threshold copy on the data summers (threshold_sink), the tap
DAC's keepers gated by tap_enable with an rhigh pull-up that cuts the idle tap pair off, and a
master with a neutralized Nx=2 data pair and an Nx=4 hold pair. It is in the tree of commit
b6e205f with its dfe bench, the trim sweep (``make trim-sweep``) and the eight-sweep dac bench,
and the offset search as one continuous transient is in commit 0e2d8b8. The notes on it below
come from those benches. It is not in the lane or the sign-off, because its operating points failed
there (see "Operating points on the cascoded summer"), so both still run the summer before it.

Memory in calibration
   With the tap DAC's keepers on while tap_enable is low, and the master at Nx=1 and 2 mA, a
   continuous cal-mode transient at tt decided 0 at every trim code from 20 to 44. Gating the
   keepers and cutting the idle tap pair off (an rhigh pull-up lifts itap to vcc) was not
   enough: with the master's hold pair at Nx=4 the trim sweep (``make trim-sweep``) still
   switched at code 39 going up and 31 coming down, and 38 and 31 with self-heating turned off
   in the model, so most of what was left was electrical. The summer jumps about 20 mV towards
   each new decision at the hold edge and decays over about 100 ps, because the master's data
   pair hands its base charge back to the summer as it turns off. Short sweeps over codes 24 to
   40 at tt gave gaps between the up and down codes of 5 (data pair Nx=4 neutralized), 3 (Nx=2
   neutralized), 5 (Nx=1 neutralized) and 6 (Nx=2 plain). Neutralizing the tap pair or 10 pF on
   vbias or on the cascode base left 4. We keep a neutralized Nx=2 data pair and an Nx=4 hold
   pair, and the sweep now follows its trim (34 up and 31 down at tt, 38 and 31 at ss). The gap
   of 3 codes at tt and 7 at ss is what is left. A buffer between summer and master would remove
   it.

Cal foot in triode at the slow corners
   With the 8 um cal switches on the summer, the foot fell from 0.34 to 0.18 V in calibration at
   tt, and with cal switches the size of the tail cascodes it was 0.22 V at ss_cold, where the
   tails lose 14% of their current against a 0.5 V foot. The cal switches are now 120 um and
   sit on the DAC cascodes' emitters, off the summer, which gives a cal foot of 0.39, 0.32,
   0.258 and 0.47 V at tt, ss, ss_cold and ff.

Sensitivity search that never reached the threshold
   The first search of the rewritten dfe bench ran from zero to the full cursor and passed at
   every level down to 0.75 mV at tt, because the summer still held 14 mV of the run's h1 at the
   sampling instant. A probe run with no cursor on the bits under test now centres the search,
   and a search that never fails or never passes stops the bench.

Tap settling read from the wrong edge
   Measured from the master's zero crossing, the tap settling read 53 to 69 ps at tt, because
   full-size bits push the master through zero while it still tracks. Measured from the clock
   edge, it read 0 at ff. The bench now takes clock-to-output at the sensitivity level and the
   tap settling from the master's half swing.

Sensitivity at ss over its limit (open)
   The dfe bench reads 2.69, 5.54, 4.25 and 2.39 mV at tt, ss, ss_cold and ff on the summer as
   it stands. At ss the summer (33 ps from 10 to 90%) is still moving through a latch aperture
   of about 27 ps. With the bench clock 10 ps later, in a diagnostic copy, the bits under test
   resolved at -1 mV, so the figure depends on the sampling phase. The loop delay
   (clock-to-output plus tap settling) is 51, 79, 63 and 31 ps against the architecture's 45 ps.
   Three more attempts were made on dfe_half, each on top of the one before, with gain, swing
   and common mode held:

   1. Summer load 480 to 400 ohm, main tails 1.2 times wider, degeneration about 710 ohm. The
      summer got 22% faster (25.8 ps) but ss read 5.17 mV and ss_cold 5.30 mV, because the
      master's outputs still lagged the summer at the hold edge.
   2. Master hold pair Nx=4 to Nx=2, which took half the capacitance off the master outputs.
      ss read 4.67 mV, and at ss_cold the bench stopped: a passing bit showed a summer sample
      of the wrong sign, because the summer still moved several mV through the aperture.
   3. Summer load 360 ohm on top. ss read 4.36 mV and ss_cold 1.62 mV, but the bench stopped at
      tt and ff. At 1.8 mV the window run is below the kick that the master's data pair leaves
      on the summer 125 ps after its hold edge, and at ff the next full-size bit reaches the
      summer 10 ps after the edge. The loop delay at ss rose to 85 to 92 ps in every attempt.

   None was kept, because none gave a figure at all four corners, and the lower loads would also
   need tap and trim units 4/3 larger. The next step is a buffer between summer and master, which
   removes the master's kick, with a sampling phase that follows the corner.

DAC sweep lost at thermometer carries
   With all 64 threshold codes in one DC sweep, Newton lost the operating point half way through
   a carry into code[5:3] in tt samples 1, 2, 5 and 8 and at the crossings sf, fs and
   ff_hot_high. A sweep started afresh at the same code converged, and its node voltages matched
   the long sweep's to 1e-8 V, so the circuit has a solution there. The dac bench of commit b6e205f
   runs one sweep for each value of code[5:3], each from its own power-up ramp, and joins them.
   There every sample and every crossing completes, and the DNL over the eight tt samples is
   0.064 LSB at worst. The sign-off's dac bench now has the same eight sweeps on the summer in
   the lane (``signoff sim ... dac``, schematic): the eight tt samples read 0.028 to 0.060 LSB,
   samples 2 and 5 among them, and ss, ss_cold, ff and all nine crossings complete, so
   dac_dnl_mismatch is met. At tt without mismatch the eight sweeps and the single sweep agree
   to four digits on every figure.

Trim steps that go backwards under mismatch (open)
   The same runs read the even trim_dac's DNL as 0.996 LSB in tt sample 4, 1.058 in ss sample 4
   and 1.165 in ss_cold sample 4, against 0.001 to 0.008 LSB without mismatch. Above 1 LSB one
   step goes backwards, so the calibration's binary search can end a code away from the best
   trim. No row holds the trims' DNL, and we have not found which code it is.

DAC bench first operating point
   On the cascoded summer the first operating point at code 0 failed at sf and in tt sample 1,
   with an npn13G2 thermal node at NaN in the bias block. The bias block alone converges. That
   bench ramps every supply but the bias block's from zero before code 0, so the first
   point is the bias block alone and every later point starts from the one before.

AC pulses too large
   Pulse responses taken from the AC transfer at balance stood 11 to 17% above the transient
   pulses at tt, because the front end compresses a lone 1 that starts from the all-zeros level.
   The eye height from such a model was 13.3% off the transistors at tt and 18.1% at ss. The
   pulses now weight the transfer at balance and at the all-zeros level 2 to 1 (Simpson's rule
   for a compression that is odd in the signal), and the height error fell to 1.2% and 3.8%.

Noise band to the front end's own 3 dB point
   Counted to the frequency where the front end's gain at the trained code falls 3 dB below its
   peak (30 to 40 GHz at the trained codes), the input noise at ss is 1057 uV at code 4, against
   667 uV to 16 GHz (1147 uV at code 5 on the cascoded summer). The summer's own noise above
   16 GHz is the larger part. This is open.

Code steps from four operating points
   The tap, trim and threshold steps took 116 to 128 CPU s at tt from four separate operating
   points, and the held deck failed at ss_cold after about 7 minutes. One DC sweep of the three
   DACs gives the same steps to four digits in 26 s, and in 52 s at ff with 200 Newton
   iterations a point. In one tt run that sweep lost its operating point at 4.45, half way up
   the threshold's ramp, where its thermometer MSBs switch (as on the dac bench). The threshold's
   top code now has a sweep of its own that starts from a fresh operating point.

Zero eye counted as open
   The budget of a 100 mV triangle pulse in the model's tests gave an ISI of -0.5 UI, because
   phases with no pulse at all, where the eye is exactly 0, counted as open. Peak-distortion
   widths now take the strict inequality.

Majority calibration inside the latch's random band
   A Monte Carlo of the logic's old search (the model's 5 mV band, 128 decisions a step, 1.97
   and 1.21 mV of noise at tt and ss) left 1.3% of slicers at tt and 12.9% at ss further off than
   half the sensitivity plus one trim step. The calibration now searches for the codes where a
   quarter and three quarters of the decisions are ones and sets the trim midway, which left
   1.78 and 1.38 mV at worst.

Centring left with the reset scale
   With the reset value of the centring scale and one pass of 16-window means, 2.69 mV of an
   8 mV front-end offset was left at tt (seed 7) and the even slicer ended at -3.89 mV. Two
   passes alone left 2.06 mV, because the level means are quantised, and 64-window means left
   level sums at half codes. Two passes, 64-window means and a dither of the monitor's trim over
   one threshold step bring every case within 0.9 mV of the front end and 1.5 mV of each slicer
   over seeds 1 to 7.

Operating points on the cascoded summer
   On the cascoded summer the whole lane's operating point failed at ss with KLU, in the first
   Newton iteration ("the temperature limiting function received NaN"), with a nodeset on every
   node. Without KLU it came up, but the transient ran past the bench's 60 minutes. The code-step
   sweep failed at ff in every strategy, and the offset bench's decks failed in plain Newton and
   with rshunt in 5 of 8 tt samples and in ss_cold samples, some of them at a later search step.
   Two causes were found. A nodeset on the thermal node of an HBT that dissipates nothing (the
   neutralizing devices, the idle tap pair) sends the VBIC temperature limit to NaN. A lane that
   leaves such nodes out of its guesses (commit b6e205f) ran at tt, 0 errors at 1.86 CPU s a UI.
   On the summer in the lane the same rule left out one slave hold device at tt, whose node had
   always been in the guess, and the held code-step deck then failed at its first point at tt,
   where it had passed before the rule. The lane keeps its whole guess. A
   front-end deck of the offset bench that failed in every strategy converged in 15 s once the
   DAC cascodes' emitters had a nodeset a VBE under their base. Neither mended ss and ff, so the
   cascoded summer waits for a start-up that serves every deck (a supply ramp, as the dac bench
   already has).

Retraining compared floats exactly
   A CTLE move of 5 against an optimum move of 4 less a rounding error gave a false miss. The
   bench rounds the optimum move.

Model-row fault on a missed row
   The CTLE-load fault was caught by input_noise. Counted over the 3 dB band, input_noise misses
   at ss on the clean design, so the fault could no longer show that it moves the row. It now
   fails vertical_spare, which holds at every corner on the clean design and falls below zero
   once the front end loses three quarters of its gain.

Model-row fault that stops the model bench
   In the clean-clone sign-off of 9aa152e the CTLE-load fault took vertical_spare to -15.0 mV at
   tt and -16.9 mV at ss_cold, but the patched model bench stopped at ss (the logic's training
   never froze on the weak eye) and at ff (no operating point for the code-step sweep in either
   deck). A row with runs that give no value is an error, not a failure, so the fault check
   failed. The same patch ran through at every corner with the four separate code-step
   operating points and the transient pulses of 87db3eb.

   Two changes mend it. The code steps fall back on four operating points solved apart where
   the sweep loses its way after its first point, which is what happened at ff. The fault is
   now loads drawn 14 um wide, so the front end keeps about half its gain and the logic still
   trains at every corner. On a patched copy (``signoff sim ... model``, each corner) the model
   bench gave vertical_spare 4.68, -7.05, 1.22 and 10.51 mV at tt, ss, ss_cold and ff, so the
   row fails at ss, against 40.2, 16.5, 34.5 and 51.9 mV clean. We did not make the model bench
   report figures when training does not freeze, because a lane that the logic cannot train has
   no trained codes to judge.

Slicer figures on the summer in the lane (open)
   The rewritten dfe bench now runs on the summer that the lane carries, with every summer DAC
   connected as in the receiver and 10 fF of wire on the summer and itap nodes. On the schematic
   (``signoff sim ... dfe``, each corner) it reads a sensitivity of 5.29, 15.13 and 6.16 mV at
   tt, ss and ss_cold against 5 mV, a window of 0, 0.358 and 0.104 UI, a loop delay of 46.5,
   67.6 and 64.1 ps against 45 ps and a summer 10-90% time of 23.9, 30.5 and 23.7 ps. The same
   bench gave 2.69 to 5.54 mV on the cascoded summer, so the present summer misses by more.
   At ff the bench stops without a figure: the bit under test passes from the wrong side (its
   master sits near zero through the edge and resolves on the next bit, of the same sign).
   Following each bit under test with one of the opposite sign is the next step. It was not
   run. The model keeps the budget's 5 mV and 0.08 UI until every corner has a figure, so its
   vertical spare at ss counts 10 mV less sensitivity than the dfe bench reads there.

Tap keeper on with the tap disabled
   On the tap_dac in the lane the keeper's two units stay on at tap_enable low, so the odd
   master's last decision put 4.4 mV of h1 on the even summer at tt, in the window run and in
   the gain's operating points. The gain read 0.795 instead of 0.839 and the tap 32.2 instead
   of 36.4 mV. The dfe bench now reads keeper and tap from the monitor's tap-only summer,
   corrects the gain and moves the window's two levels by the keeper. Gating the keepers is
   part of the cascoded summer.

Window slots that do not resolve at 5 mV
   At tt every hold slot down to 20 ps before the edge decided right: the summer stayed at +2.0
   to +2.6 mV from the edge to 10 ps after it, although the source had gone negative 20 ps
   before the edge. At ss no slot reached half the master's swing. Slots on every other even
   edge, so that the master's thermal nodes see both decisions, changed nothing at tt. The
   window level now doubles until its slots resolve, and the bench prints the level it used
   (12.6 mV at the input at tt, 13.8 mV at ss_cold).

Threshold DAC on the dfe bench's monitor stand-in
   With a threshold DAC on the monitor stand-in the ff operating point failed in both
   strategies, and it moved the tap settling at tt from 18.0-46.9 ps to 0.0-20.9 ps. The stand-in
   carries no threshold DAC, as the deck had before.

Temperature NaN on the first Newton pass
   ngspice starts each npn13G2 at a base-emitter voltage worked out from the nominal saturation
   current at the device's own temperature (0.91 V at 27 C, 1.157 V at 105 C), where the hot
   model carries amperes. The self-heating then climbs about 100 K an iteration and the device
   returns NaN near a rise of 840 K. A single npn13G2 with its terminals grounded does it at tt
   and ss, and on a copy of the model card it goes away only without avc1 or rth. Nodesets do
   not reach that first iteration, thermal nodesets left 45 HBTs of the front end limiting for
   100 iterations, and nodedamping did not help. The transfer decks now go to gmin stepping at
   once (noopiter), which took the 16 decks at ss from 903 to 793 s with every figure of the
   model bench unchanged at ss, ss_cold and ff (last-digit moves at tt). Most of what is left is
   the all-zeros operating point (about 33 of 52 s a deck at ss), where dynamic gmin stepping
   stalls near 3.7e-5 S, probably at a latch's fold.

Operating points that are not unique
   The front-end decks hold latches behind the summer (the hold and slave stages, the odd
   dummy) that have a balanced solution and decided ones, and which one ngspice finds depends on
   the stepping path. At ss code 3 the two odd master-hold devices sat at 8.30 K each on the old
   path and at 0.67 K and 13.7 K on the new one. The summer transfers moved by up to 8e-4 at
   balance and 2.4e-3 at the all-zeros level, so any change of strategy can move a figure in
   its last digit.

All-zeros operating point slow at ss
   After the first Newton pass was skipped, the all-zeros operating point still took about 33 of
   52 s of each transfer deck at ss, where ngspice's dynamic gmin stepping stalls and falls back
   on true gmin stepping. With gmin cut by a factor of 3 a step instead of 10
   (``gminfactor=3``), the same fallback comes sooner. On the ss, tt, ss_cold and ff decks of
   code 3 from the clean-clone sign-off of b14c02b, each deck took 35 to 50% less CPU time (ss
   43 to 29 s, tt 15 to 8 s), and codes 0, 8 and 15 at ss did the same. Factors of 2 and 5 were
   slower than 10 at ss, true gmin stepping alone took over 4 minutes, and KLU found another
   balanced solution at ff (transfers 14% apart). The model bench at ss then took 7.5 minutes
   instead of 17 with every printed figure unchanged, and at tt vertical_spare moved from 40.22
   to 40.23 mV (``signoff sim ... model``, schematic). The lane bench at ss took 17 minutes
   instead of 27, with no error in 248 bits and an eye of 88.37 mV against 89.12 mV. But in a
   clean-clone sign-off of c677772 the model-row fault's CTLE loads made the factor fail at
   ss_cold in 9 of 16 decks, after about 2 minutes each, before the ramp found the point, and
   that model run took 20 minutes against 2 to 5 at the other corners. So only ss tries the
   factor of 3, ahead of the usual strategies.

Node listings with NaN
   At 105 C ngspice once reported "Transient op finished successfully" and then listed NaN at
   every node. The operating-point reader refuses a listing with a value that is not finite.

Newton's first iteration on the cascoded summer
   On the cascoded summer every code-step deck at ff lost its operating point in Newton's first
   iteration, whatever the strategy, and the model bench ran out of its 30 minutes. Stripped
   copies of the held deck gave the NaN with no guess, with every source at zero and with .ic on
   every node. It went away without the neutralizing devices, at a vcc of 2.5 V instead of
   2.625 V and with typical HBT models, and stayed at 27, 200 and 500 C. The first iteration
   sets every junction to its critical voltage whatever the guess, so no guess mends it. In
   commit 8e5573d the code steps come from one transient with uic from a 2 ns supply ramp, 600 ns
   of settling and 150 ns a code, with the reference code visited three times to show drift.
   On the model deck at ss it gives steps of 1.794, 0.916 and 5.820 mV against 1.794, 0.916 and
   5.813 mV from the DC sweep, in 15 s. With it the model bench runs on the cascoded summer at
   every corner (schematic, vertical_spare 27.2, 25.0, 43.8 and 52.5 mV, timing margin 0.319,
   0.334, 0.371 and 0.407 UI, input noise 807, 1271, 630 and 426 uV at tt, ss, ss_cold and ff),
   and the lane runs at tt and ss_cold with no error (eye 117.4 and 163.9 mV).

Lane on the cascoded summer at ss and ff (open)
   The lane at ss with KLU stopped on NaN after 5.3 minutes at its first operating point, and
   without KLU it ran past 60 minutes. An .ic on every node from the CML and CMOS operating
   points gave NaN after 319 iterations with KLU and after 61 s without. A uic start from that
   state failed at its first time step, because the HBTs' internal nodes take no starting value.
   A 10 ns optran from the guess ran through but left vbias at 0.511 V against 0.751 V, since
   device charges start from zero. A power-up as in the code steps would need about 1 us of
   settling for the cable's 136 ns pole and the common-mode loop's 80 ns, which at the lane's
   5 ps step is far more than the lane run. At ff the CML part's own operating point fails in
   the first iteration as well. A start that keeps the device states, or a first microsecond
   at a larger step, is the next thing to try. The cascoded summer's input noise at ss is
   1271 uV over 30.2 GHz, against 1057 uV on the summer in the lane.

Lane start from a power-up (not yet in the sign-off)
   On branch lanecas the lane no longer solves an operating point. It starts with uic from zero:
   every DC source ramps up over 2 ns, the clock's sines and the sender hold their first levels
   until 1 us, and ngspice steps freely through the power-up (``set nostepsizelimit``). The run
   stops 0.5 ns ahead of 1 us, unsets that and resumes, and on a resume ngspice works out its
   step cap anew, so the lane itself runs at 5 ps. Data, VCE and settling are taken from 1 us
   on, and the bench fails if a summer node still moves faster than 10 mV/us at the end of the
   power-up or a level shifter powered up off its code. Gear with power-up steps of up to
   0.5 ns, then the trapezoidal rule with 2.4 ns, are tried in turn. On the cascoded summer
   (``signoff sim ... lane``, schematic, two runs at a time on a loaded machine) Gear carried
   tt, ss and ss_cold and the trapezoidal rule ff, with no error at any corner, summer eyes of
   143.8, 99.2, 161.0 and 185.3 mV, widths of 0.828, 0.858, 0.817 and 0.814 UI, and the model's
   eye within 0.04 to 9.3% in height. The whole bench took 15.6 to 18.6 minutes a corner, and
   the lane itself 1.97 to 2.65 CPU s a UI against 1.30 from the operating point at tt. On the
   same codes at tt the power-up start read 143.76 mV and 0.828 UI against 145.95 mV and
   0.836 UI from the operating point. The model bench on that summer reads vertical_spare 45.8,
   25.0, 43.8 and 52.5 mV and a timing margin of 0.384, 0.333, 0.371 and 0.407 UI.

   Four things came up on the way. ngspice's optran holds every source at its time-zero value,
   and neither its ramp argument nor ``.option ramptime`` ramped anything, so with the supplies
   on at once the lane's optran failed in its first step at ss. With the 8 GHz clock held at its
   mean the dividers power up balanced, and so do the demultiplexer latches and converters
   behind them; line 7's converter resolves 14 to 20 ns in, and its follower went to NaN there
   at ss under both rules with some step caps, and at ff under Gear at 0.5 ns. Which start
   carries a corner therefore depends on the step path, and a start that gives the dividers a
   defined state is untried. At ss a step cut to the final breakpoint fell below ngspice's
   smallest step, so the run now stops 0.5 ns short of its final time. And at ff the lane read
   hbt_vce_min 0.041 V at the odd master's neutralizing device, whose base is tied to its
   emitter, so its collector current over 10 uA is displacement current. Counting a transistor
   as conducting by its emitter current, and the dfe, dac, tap and offset benches wired for the
   cascoded summer's ports, came next.

Short benches on the cascoded summer (not yet in the sign-off)
   On branch lanecas (9264f5a) a transistor counts as conducting while its emitter carries over
   10 uA, and the lane at ff then read hbt_vce_min 0.434 V at the odd tap pair with every row
   met; the four neutralizing devices never reach 10 uA at the emitter. ngspice's emitter
   current still carries some displacement current (17 uA at the emitter against 30 uA at the
   collector of a neutralizing device under 10 ps edges), so a faster edge could count one. With
   the dfe, dac, tap and offset benches wired as the receiver wires that summer
   (``signoff sim``, schematic), the dfe bench reads a sensitivity of 4.14, 8.94 and 2.99 mV at
   tt, ss and ff (7.93, 20.49 and 11.85 mV on the summer in the lane) with a loop delay of 66.3,
   79.3 and 31.7 ps, the dac bench a DNL of 0.013 LSB at tt and 0.064 LSB in the worst of 8
   mismatch samples, and the offset bench 0.19 to 7.69 mV after calibration in six of eight tt
   samples. Three failures came up. The gated keepers leave about -4 uV on the monitor's summer
   with the tap disabled, which the dfe bench's keeper sign check refused, so readings down to
   -50 uV pass. The offset and tap benches found no operating point until the summer, tails and
   DAC cascodes had guesses (the summer sits 0.26 V below vcc, not 0.15 V), and two tt samples
   of the offset bench still find none in any strategy (NaN at the bias block's diode). The tap
   pair sits at 0.35 V at tap code 63 on the tap bench and at 0.33 to 0.39 V on the dac bench's
   monitor, under hbt_vce_min's 0.4 V. Those two, and the dfe bench at ss_cold, are what is left
   before the cascoded summer can replace the one in the sign-off.

   On the same branch (520cc6d) each slicer trial of the offset bench now starts from a power-up
   (uic, supplies and clocks ramped over 10 ns, 1 us of hold, since the summer's differential
   settles over about 90 ns), and tt samples 5 and 6 run. Samples 1 to 4 and 8 print the figures
   of the operating-point bench, and sample 7 moves from 2.81 to 2.06 mV, probably because each
   slave stays latched through the hold, which the operating point's .ic had balanced. Under
   Gear one trim code moved in tt sample 1, so the trapezoidal rule goes first, and its
   step-to-step ringing of about 10 uV is read through quarter means. The eight tt samples read
   0.19 to 7.69 mV and the three ss samples 3.56, 8.81 and 5.44 mV after calibration, at 140 to
   222 CPU s a sample. The odd demultiplexer stand-in's cut-off HBT still loses its time step in
   some runs (tt sample 2 with the 10 ns ramp, ss sample 3's front-end power-up), and the 1 ps
   rerun that clears it leaves the failure in the output, which signoff does not accept.

Power-up code steps on the summer in the lane
   Commit 3fb9dcc takes the code steps first from one uic transient from a supply ramp, with
   the sweep and the operating points apart behind it. On the model bench (schematic, each
   corner) every printed figure equals the clean-clone sign-off of 956e91d at tt, ss, ss_cold
   and ff, and the power-up run takes 25 to 29 s against 71 to 229 s for the held sweep. With
   the model-row fault it reads vertical_spare -7.05 mV at ss and 10.51 mV at ff, as in that
   sign-off, in 504 and 256 s, against about 616 and 932 s there. Two failures came first. Under the trapezoidal rule the odd tap dummy's
   cut-off HBT went to NaN just after the ramp at ss and during the threshold code at ff, and
   Gear integration runs through both. With 150 ns a code the summer's common mode, which
   settles over 47 to 93 ns, left the threshold LSB 0.05 to 0.12% off the DC sweep, so each code
   is now held for 600 ns and a run still moving at the end of a hold fails.

Trained codes that hang on a tie (open)
   That 0.05% on the threshold LSB at tt was enough for the logic to train CTLE 4 and tap 5
   instead of 5 and 4, and the model bench then read vertical_spare 17.08 mV instead of 40.22
   and a timing margin of 0.263 UI instead of 0.361. Rerunning the logic on the tt pulse set
   with only the LSBs changed gave 5/4 at 6.0018 and 6.003 mV, 4/5 at 6.000 and 5.990 mV and
   5/5 at 6.010 mV. The fault run at ss likewise trained 4/5 or 5/4 depending on the hold. The
   training's CTLE and tap choice sits on a near-tie at tt, and the two settings differ by more
   than half the vertical spare. The logic's choice between neighbouring settings, or the
   model's objective near that tie, needs a look before the figures can be trusted to a few mV.

Late resolution counted as a pass
   In the dfe bench the bits after each bit under test had its own sign, so a master that had
   not resolved by the end of its edge was pulled the right way by the next bits and counted as
   a pass. Each bit under test is now followed by two bits of the other value. On the schematic
   (``signoff sim ... dfe``, each corner) the sensitivity then reads 7.93, 20.49, 9.51 and
   11.85 mV at tt, ss, ss_cold and ff, against 5.29, 15.13 and 6.16 mV and no figure with the
   old pattern. A run of the old pattern at tt reproduced 5.29 mV, so the move comes from the
   pattern.

   At ff the negative bit passes from a summer 3.5 mV on the wrong side, which the rule of
   "Negative slicer sensitivity" refused. That rule came from reading the summer at the clock's
   crossing at the pins, which the bench no longer does. A bit that passes from the wrong side
   now shows the master's own offset at trim code 32, so the figure is the larger of the two
   bits' lowest passing samples, which must be of the right sign. That is the smallest summer
   that the master resolves the right way for both bits, as the row defines it, and it counts
   the master's offset (about 2.7 mV at tt and 7.7 mV at ff, half the gap between the two bits)
   on top of its sensitivity.

Offset bench undecided at ss
   In the clean-clone sign-off of b14c02b every ss sample of the offset bench stopped on a latch
   output left undecided in calibration (35 mV at 525 ps in sample 1). The strobe was not late:
   it sits 37.5 ps into the slave's hold. Two things made it. Each trial's operating point left
   the slaves latched, and one hold device sat 7.9 K above ambient against 0.13 K for its
   partner, which pulled weak decisions towards the old state for the whole run. And near the
   split the master regenerates slowly at ss (about 33 ps around a balance point). A nodeset
   that balances the slaves left them latched and failed the same way. An .ic that holds both
   slave outputs together for the operating point put both devices at 5.53 K, but the master
   still left a strobe undecided. The bench now counts an undecided strobe as undecided, a vote
   that undecided strobes could tip leaves its trim bit as it is, and the split search steps
   aside from an undecided level and stops after 20 trials. The figure takes the farthest of
   the bracket's edges and the undecided levels, so an undecided result can only raise it.
   Quarter-point steps let ss sample 3 creep towards the resolution for 61 runs, so they were
   taken out. Each sample now takes 46 to 224 CPU s.

No front-end operating point at ff sample 2
   Newton's first pass took the npn13G2 temperatures to NaN, and gmin, source and transient
   stepping failed after it (480 s). The front end's offset now comes from one transient from
   power-up (supplies ramped over 2 ns, uic, Gear, 1.5 us a common mode, and a run still
   drifting fails), with the operating points behind it. Holds of 30 ns read -4.89 mV against
   +1.53 mV at ff sample 1, because the level shift's 2 MHz loop had not settled. With 1.5 us
   sample 1 reads 1.5287 and -1.3776 mV against 1.5286 and -1.3782 mV from the operating points.

Offset after calibration at ss (open)
   With the bench above, the offset after calibration reads 6.00, 14.63 and 9.66 mV in the three
   ss samples, 0.19 to 5.44 mV at ss_cold, 0.56 to 2.81 mV at ff and 0.56 to 5.81 mV in the
   eight tt samples (``signoff sim ... offset``, schematic). Two things add up at ss. The trims
   reach only -29.8 and +29.5 mV at their end codes, while the even half of sample 2 needs
   -44.2 mV and of sample 3 +38.9 mV. And calibration does not find the whole offset that the
   slicer shows in operation. In the odd half of sample 2 the summer output is the same in both
   modes (-17.9 and -17.5 mV), but the latch flips near -17.5 mV in calibration and -27.1 mV in
   operation, so code 16 leaves 9.7 mV. Counting 9 decisions a step, a quiet sender, pulling the
   summer's common mode down in calibration, and leaving the .ic out all kept 14.6 mV, and with
   self-heating off the figure was 18.0 mV. A seed leaves about the same residual at every
   corner, which fits calibration seeing the tails' mismatch with the opposite sign, but the
   device has not been isolated. A wider trim range and a cal path that carries the main pair's
   mismatch are the next steps.

Tail foot low in calibration
   The bench now prints the tail foot in calibration and in operation: 0.13 and 0.28 V at ss,
   0.10 and 0.22 V at ss_cold, 0.17 and 0.34 V at tt and 0.23 and 0.43 V at ff. In calibration it
   is below the 0.25 V that dfe_half aims for at every corner but ff. ss_cold has the lowest foot
   and small residuals, so it has not been shown to cause the miss at ss. The cascoded summer's
   cal switches on the DAC cascodes' emitters keep it at 0.26 V or more.

Transient step too small at ff_hot_high
   At the crossing ff_hot_high the offset bench's transient stopped on "time step too small"
   near the first clock edges in samples 1 and 2, also without the .ic and with Gear or the other
   strategies. Steps of at most 1 ps clear it, so the bench reruns such a transient once at 1 ps
   steps. signoff still voids both runs, because the first failure is in their output. A 1 ps
   step for every run would avoid it at about 1.6 times the CPU time, which was not done.

Summer noise at ss (open)
   Counted over the front end's 3 dB band, the input noise at ss is 1057.1 uV at code 4 against
   1000 uV. A noise run split by device (the model bench's noise deck at ss, schematic) put 72%
   of the noise power in the summer and its trim DAC: the loads 27%, the main pair 18%, the
   degeneration 12%, the tail cascodes 6% and the trim DAC 5%, with 14% in the second CTLE stage
   and 12% in the first. The summer's own gain is 0.74 at low frequency and 0.38 at 30 GHz, so
   its noise is referred to the pads through little gain. Three attempts were made on
   dfe_half, each run on the model bench at ss (``signoff sim ... model``, schematic):

   1. Tails at 0.4 mA a side at tt instead of 0.26 mA, with 570 ohm between them instead of
      850 ohm, which keeps the 0.2 V input range at 1.5 times the gain. The input noise read
      898.9 uV at ss, 604.5 at tt, 477 at ss_cold and 321.4 at ff, the vertical spare at ss
      rose from 16.5 to 39.1 mV and the lane's summer eye at ss from 89.1 to 135.4 mV. But the
      lane at ff found no operating point for its CML part in any strategy, and the model bench
      at ss_cold took 1517 s, because its all-zeros transfer decks fell back on the ramp.
   2. Twice the tail current with 425 ohm: 820.4 uV on the noise deck, but a transfer deck at ss
      found no operating point, and the summer's common mode fell 105 mV.
   3. Attempt 1 with an Nx=2 main pair: 773.1 uV and a timing margin of 0.447 UI at ss on the
      model, but the lane at ss needed the solver that the bench does not accept, and the model
      bench at ss_cold ran past its 30 minutes.

   None was kept. Attempt 1 is on branch noise3 (cdc3247). More summer gain is the way, and it
   needs operating points that hold at ff and ss_cold and more headroom for the tap pair, whose
   lowest VCE at ss fell from 0.53 to 0.46 V.

Master offset at ff (open)
   At ff the negative bit is resolved right in its own slot while the summer stays 3.5 to 5.4 mV
   on the wrong side through the aperture. While tracking, the master sits 5 to 7 mV below the
   summer on both bits, so the even master carries about 7.7 mV of offset at ff, and about
   2.7 mV the other way at tt. Its cause has not been looked for. The trims at code 32 and the
   master's loading are the first candidates.

Cascoded summer in the whole sign-off (open)
   Branch cas (00a2e82) puts the cascoded summer of branch lanecas into the receiver and every
   bench that holds a ``dfe_half``. Its whole ``signoff run``, on a clone with other runs beside
   it, took 59.4 minutes and 266 CPU minutes and ended with spec 26 of 33 and faults 3 of 3.
   Lane (schematic): 0 errors at tt, ss, ss_cold and ff, summer eyes 143.8, 99.2, 161.0 and
   185.3 mV, hbt_vce_min 0.443, 0.427, 0.514 and 0.434 V. Model bench: vertical spare 45.8,
   25.0, 43.8 and 52.5 mV, timing margin 0.384, 0.333, 0.371 and 0.407 UI, input noise 724.7,
   1270.9, 630.3 and 425.9 uV. Dfe bench: sensitivity 4.14, 8.94, 7.87 and 2.99 mV, window
   0.258, 0.367, 0.163 and 0.160 UI, loop delay 66.3, 79.3, 50.8 and 31.7 ps. Dac bench: DNL
   under mismatch at most 0.064 LSB, trims at most 0.72 LSB over the 8 tt samples, and the
   monitor's tap pair at 0.33 to 0.39 V VCE. Offset bench: 0.19 to 7.69 mV at tt and 3.56,
   8.81 and 5.44 mV at ss after calibration, but tt sample 2 and four corner samples were voided
   by a time step too small. Two things keep it out of the sign-off: those voided samples, and its
   cost, with the offset bench at 70 CPU minutes over the 16 samples that printed it and the dfe
   bench at 56, against 27 and 32 on the summer in the lane.

Offset bench power-ups that lose their time step (open)
   Each slicer trial of the offset bench on the cascoded summer powers up from zero and holds
   for 1 us. Attempts on branch cas, each run over the 17 samples of the two offset rows
   (``signoff sim``, schematic):

   1. Both clock legs held at their crossing through the power-up, so that no latch holds: 9
      samples lost their time step with two still running, against 5 with the legs held apart.
   2. The demultiplexer stood in for by its input capacitance (two data-pair bases a leg, 9.8 fF
      of cap_cmim) instead of a tap_dummy pair, with steps of up to 2 ns in the hold (100 ns
      saved ahead of the start), which takes a tt sample from about 245 to 105 CPU s: all 8 tt
      samples ran through, and ff sample 3, the one corner sample that ran, did not.
   3. A 100 ns supply ramp: the failures moved to 49 to 74 ns, into the ramp, in 5 of the first
      9 samples.
   4. Device currents converged to 10 nA instead of 1 pA: 7 samples still failed, one of them
      at 356 ns, in the hold.
   5. 12 kohm between the bias block's start-up pull-down and its mirror gate: 6 failures before
      the run was stopped, and the extra rppd redrew every mismatch sample behind it.

   ngspice names the last npn13G2 of the deck as the trouble, whatever it is (the odd
   demultiplexer stand-in, then the tap_dummy on the odd master once the stand-in was a
   capacitor), and "where" finds no unconverged node. With ``set ngdebug`` the same runs show
   the VBIC temperature limit receiving NaN and then the bias core's mirror gate ``xbias.pg1``
   at NaN, during the ramp and during the settled hold alike, at the same instant under KLU and
   Sparse and with a larger gmin. At 0.5 ns steps that run goes through. ``xbias.pg1`` is the
   deck's first node, so its being named first does not place the device either. In ss sample
   2 of attempt 5 the run had settled for hundreds of nanoseconds before the failure at 574 ns:
   the thermal nodes stood still to 1e-9, while the trapezoidal rule rang by 50 uV from step to
   step at the start-up node. With self-heating off in the bias core's diode-connected npn13G2
   (xqd1) that run went through; with it off in all five bias transistors it failed at 550 ns.
   Which device evaluation first gives NaN is not found yet. None of the five attempts is kept;
   the history is on branch cas.

Dfe operating point without its nodesets
   The dfe bench's operating point at tt on the cascoded summer took 21 CPU s: Newton's first pass
   with the deck's nodesets sent the VBIC temperature limit to NaN, and gmin stepping took the
   rest. Without the nodesets dynamic gmin stepping found it in 3.7 s, every node within 3 uV
   (thermal nodes within 2.2 uK) of the run with them, so on branch cas the bench's first
   session leaves the nodesets out and the sessions after a failed operating point keep them.
   On the summer in the lane it is the other way round: 1.2 s with the nodesets and 2.8 s of
   gmin stepping without, so the sign-off's dfe bench keeps them.

Latch figures from the dfe bench in the model (open)
   A table written from the dfe bench's runs, with a digest of the files they rest on, would let
   the model take the latch's figures at each corner without running the bench. It was built
   on branch cas (c38d379) and left out again (96273c9): with the cascoded summer's 0.367 UI
   window at ss the timing margin there falls from 0.333 to about 0.05 UI, under the row's
   0.20 UI, and on the summer in the lane the vertical spare at ss falls under zero. The model
   keeps the budget's 5 mV and 0.08 UI until the window at ss is under about 0.21 UI.

Failed starts printed in full
   The lane of branch lanecas printed only "failed, see lane.log" for a start that failed, and
   the sign-off's code steps did the same for a sweep that lost its way, because the sign-off
   does not accept a run whose output quotes an ngspice failure. The code steps also left the
   failure of their power-up run in its log. A run that needs its fall-back is now printed with
   ngspice's words in all three places, and on branch cas the lane at ff, where the Gear start
   failed, starts with the trapezoidal rule, so that no start there fails.

Continuous offset bench from one power-up (open)
   Branch offcont (up to 0a075b1) runs the offset bench on the cascoded summer as one transient
   from one power-up: the gain is read in the hold with the input level stepped by 2 mV, the
   codes and levels change between steps that skip 4 decisions and count 16 (2.5 ns a step, 15
   steps), the trim shift is read once the clocks stop, and the trims, cal, sender and levels
   reach the deck behind 1 kohm and 25 fF. Steps are capped at 5 ps while the clocks run (with a
   0.5 ns cap there ngspice's smallest step was 5e-21 s, and tt sample 1 lost its time step 2 ns
   into the clocks under both methods) and kept under about 0.8 ns in the holds by a supply
   corner every 2 ns. Over the 17 samples (``signoff sim``, schematic) the tt, ss and ss_cold
   samples and ff sample 3 ran through without a failed step, at 180 to 215 CPU s a sample, and
   ff samples 1 and 2 lost their time step 0.2 to 14 ns into the clocks under both methods.

   After calibration the eight tt samples read 0.19 to 12.19 mV, ss 2.81, 10.69 and 12.19 mV,
   ss_cold 2.81, 12.19 and 12.19 mV and ff sample 3 10.69 mV. Five samples end at 12.19 mV, each
   after the same split steps in its odd half: it decides the same way at 0 and at 12 mV, the
   other way at 18 mV, and then keeps that decision at 15, 13.5, 12.75 and 12.375 mV. That points
   to a master that, having decided one way for a few steps, keeps deciding it several mV past
   its split, as the trim sweep on this summer showed (switching at code 34 going up and 31
   coming down at tt, 38 and 31 at ss), so the split of a continuous search rests on its path.
   The bench that powers each trial up from zero starts every trial without that memory and
   read 0.19 to 7.69 mV at tt. On this summer as it stands offset_after_trim would be missed by
   the continuous search; the master's memory is the next thing to mend, not the bench.
