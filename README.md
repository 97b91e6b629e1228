# Stirna

Stirna is a 16 GBd NRZ receiver slice in IHP SG13G2. The data path is npn13G2 current-mode logic
on a 2.5 V supply, and bias, demultiplexing and logic run in 1.2 V CMOS. It receives 700 mVppd
from a 50 ohm sender over 2 m of twinax (16 dB of loss at 8 GHz) with the sender's common mode
anywhere from 0.95 to 1.45 V. A common-mode level shift puts the first CTLE stage's bases at
1.7 V whatever the sender's common mode, two CTLE stages and a half-rate one-tap DFE equalise the
channel, and CML and CMOS demultiplexers deliver 64 bits at 250 MHz.

```
 pads+ESD -> rx_term -> cm_shift -> ctle_stage -> ctle_stage -+-> dfe_half (even) -> cml_demux4 -> 4 x cml_to_cmos -> 4 x cmos_tree -+
 (200 fF)    2x50 ohm    R||C, CM loop  (code[3:0])  (code[3:0]) +-> dfe_half (odd)  -> cml_demux4 -> 4 x cml_to_cmos -> 4 x cmos_tree -+-> 64 bits
                         bases at 1.7 V                            tap_dac x2, steer_dac x2 (trims), tap_dummy x2
 8 GHz clock -> clock_buffer -> dfe_half x2, div2 8->4 GHz -> div2 4->2 GHz -> div2 2->1 GHz -> cmos_clock -> 1 GHz, 500 MHz, 250 MHz
 bias -> every tail
```

The training logic (`rtl/`, SystemVerilog), its cocotb bench (`tb/`) and the link model
(`stirna/model.py`) are built. The monitor half with its threshold DAC and the layout are not
built yet. `signoff/pending` lists them with every other open item.

## Results

All figures below come from the schematic (no layout is drawn yet) with the kit's corner models,
or from the model where a row says so. The rows of the lane bench (errors, eye, model agreement,
sampling margin and slack, energy, VCE, codes, timing margin, vertical spare and input noise)
were printed by `signoff sim` lane runs of 62f97d3 at each corner, 296 UI each, four side by
side. The other rows were printed by the clean-clone sign-off of ba2fd92 (`.ci/run` on 8 cores
and an otherwise idle machine, 2239 s of wall time and 187.1 CPU minutes), whose circuits and
benches differ from this commit's only in the demultiplexers' and the trees' clocking and the
lane's comparison, and the lane cost is that run's too. The last column names the bench and,
where it is one, the corner.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Errors on the eight 2 Gb/s lines in the capture's word order, one alignment for all eight, tt, ss, ss_cold and ff | 0 in 248 bits at each | 0 | lane |
| Errors on the tree outputs, tt, ss, ss_cold and ff | 0 in 212, 212, 198, 198 bits | 0 | lane |
| Summer eye height, tt, ss, ss_cold and ff (smaller of the two halves) | 132.1, 88.3, 147.1, 168.8 mV | at least 60 mV at ss and ss_cold | lane |
| Summer eye width, tt, ss, ss_cold and ff | 0.848, 0.834, 0.826, 0.821 UI | at least 0.45 UI at ss and ss_cold | lane |
| Model's eye on the same bits, codes and phase, height and width error | tt 2.3% and 1.7%; ss 4.6% and 6.3%; ss_cold 8.4% and 3.3%; ff 1.0% and 3.1% | at most 20% | lane |
| Smallest sampling margin of the 4 GHz and 2 GHz stages and the trees, tt, ss, ss_cold and ff | 50.1, 46.7, 49.4, 53.4 ps | | lane |
| Trees' smallest setup or hold slack, each first-stage flop against sg13g2_dfrbp_1's own setup and hold at the corner and edge rates, tt, ss, ss_cold and ff | 157.1, 106.7, 112.9, 135.9 ps | at least 0 ps | lane |
| Energy per bit, tt | 8.84 pJ/bit (129.1 mW from vcc, 12.3 mW from vdd) | at most 15 | lane tt |
| Highest npn13G2 VCE, tt, ss, ss_cold and ff | 1.27, 1.17, 1.36, 1.36 V | at most 1.6 V | lane |
| Lowest npn13G2 VCE while over 10 uA after 4 ns | 0.51, 0.44, 0.56, 0.56 V | at least 0.4 V | lane |
| Lane cost | 1.77, 2.01, 2.23, 2.22 CPU s a UI at tt, ss, ss_cold and ff, with every bench running (1.79 at ss from `signoff sim` beside six other runs) | 2 at ss | lane |
| CTLE and tap codes the logic trains on the model, which the lane runs on | CTLE 5 tap 4, CTLE 4 tap 9, CTLE 4 tap 4, CTLE 6 tap 1 | inside their ranges, tap carrying h1 | lane |
| Timing margin at an estimated 1e-12 (model, 0.5 ps rms jitter and 1 mV rms input noise assumed, slicer band of plus and minus 17 mV, at the lane's sampling phase) | 0.36, 0.27, 0.34, 0.40 UI with the budget's latch (5 mV, 0.08 UI); at ss about 0.05 UI with the dfe bench's latch, missed (see `signoff/pending`) | at least 0.20 UI | lane |
| Vertical spare (model, worst peak-distortion eye less 2 x (12 mV + 5 mV + 7 sigma)) | 40.2, 16.5, 34.5, 51.9 mV with the budget's latch; at ss about -14 mV with the dfe bench's latch (see `signoff/pending`) | at least 0 mV | lane |
| Front end's input-referred noise over the trained code's 3 dB band, tt, ss, ss_cold and ff | 616, 1057, 534, 377 uV rms over 34.0, 30.4, 32.7, 39.8 GHz | at most 1000 uV (missed at ss, see `signoff/pending`) | lane |
| Cable loss at 8 GHz | 16.26 dB | 16.0 to 16.5 dB | channel tt |
| Cable return loss, 100 MHz to 16 GHz | 39.7 dB | at least 15 dB | channel tt |
| CTLE boost at code 0, worst of ss and ss_cold | 2.17 dB | at most 4 dB | ctle ss |
| CTLE boost at code 15, worst of ss and ss_cold | 14.44 dB | at least 12 dB | ctle ss |
| Base common-mode error, worst corner | 86.4 mV | at most 100 mV | frontend ss |
| Common-mode to differential at 1 GHz, 6 mismatch samples a corner | -56.6 dB | at most -25 dB | frontend ss |
| Slicer offset after calibration, worst of 8 samples, tt | 5.81 mV | at most 12 mV | offset tt |
| Slicer offset after calibration, worst of 3 samples at ss, ss_cold and ff | 14.63, 5.44, 2.81 mV (missed at ss, see `signoff/pending`) | at most 12 mV | offset |
| Slicer sensitivity, tt, ss, ss_cold and ff (the worse of a 1 and a 0, each after the longest run of the other value and followed by two of it) | 7.93, 20.49, 9.51, 11.85 mV (see `signoff/pending`) | at most 5 mV | dfe |
| Monitor DAC range, worst corner | 172.4 mV | at least 150 mV | dac ss_cold |
| Monitor DAC DNL, worst corner | 0.020 LSB | at most 0.5 LSB | dac ss |
| Monitor DAC DNL, worst of 8 mismatch samples at tt | 0.060 LSB | at most 0.5 LSB | dac tt |
| Logic bench | 15 cases, no miss, 0 unknown outputs | 6 cases or more, no miss, no unknown | logic |

The energy counts both supplies, the clock buffer and the dividers, and eight trees scaled from
the one complete tree that the lane simulates (the seven first stages it also simulates are left
out of the sum). The lane runs 296 UI at each corner, so its bit counts prove no low error rate.
Every open item is in `signoff/pending`. Crossings of process,
supply and temperature that the locked corners leave out are run apart from the sign-off by
`make crossed`, and `doc/crossed_corners.rst` gives their figures.

![Summer eye, tt](doc/plots/eye_tt.png) ![Pulse response, tt](doc/plots/pulse_tt.png)
![Training trace, tt](doc/plots/training_tt.png) ![Bathtub, tt](doc/plots/bathtub_tt.png)
![Bathtub, ss](doc/plots/bathtub_ss.png)

## Using it

Two commands set everything up on a fresh machine of this kind and run it:

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | installs the Python packages, then runs the model bench and sends PRBS-7 through sender, cable and pads into the whole receiver at one corner (tt, ss, ss_cold or ff), and prints the summer eye, the bits compared, the errors, the energy, the VCE range, the model's eye beside the transistors' and the lane's cost |
| `make model CORNER=tt` | the model bench alone: pulse responses and noise bands at the 16 CTLE codes, code steps, then the logic trained on the model, the timing margin, the vertical spare and the input noise |
| `make budget CORNER=tt` | the vertical budget and the UI split at the codes and phase that the model bench trained at that corner, on its pulse set (runs the model bench again when a circuit, the channel, the bench or the logic has changed since) |
| `make scan CORNER=tt` | the logic's threshold scan on the model, printed as the vertical bathtub and drawn to `doc/plots/bathtub_tt.png` |
| `make logic` | the logic bench: 15 cocotb cases in Icarus around the model |
| `make test` | installs the Python packages, runs the tests, then the whole sign-off and prints `signoff/pending` |

`.ci/run` calls `make test`. Other targets: `make channel` writes the cable netlist again from
its generator, `make tables` sweeps the device tables in `doc/tables/`, `make pulse-cases`
writes the logic bench's pulse sets (`tests/cases/pulses_tt.json`, `pulses_ss.json`) from the
model bench, `make training-plot` draws the logic bench's training trace, and `make crossed`
runs the short benches and the lane at the crossed corners of `signoff/crossed.toml`.

The project needs the following, which the machine image provides:

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`
- Icarus Verilog 13
- Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed by the make targets)
- `signoff`, the project's sign-off tool. Its last line is the verdict, and only a last line of
  SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
  `signoff/pending`, which is what this first lane reaches.

## How the model and the lane run

`benches/lane.py` holds two command benches of `signoff/stirna.toml`. The `model` bench measures
the blocks at its corner. One AC deck a CTLE code gives the transfer from the sender through cable
and pads to the even summer, with the sampling clock held, and the lone-1 response comes from it
by an inverse FFT of the sender's bit. The front end compresses a little, so each transfer is
taken at balance and at the all-zeros level and weighted 2 to 1. One DC sweep gives the summer's
step per tap and trim code, and a fresh operating point the threshold's. The same AC decks give
the gain from the pads, and the 1 mV of input noise is counted white up to the frequency where
that gain has fallen 3 dB below its peak at each code. These make the corner's pulse set, which
also carries fixed-seed offsets for the three slicers (8 mV rms), and from which
`stirna/model.py` runs the receiver bit by bit and computes its statistical eye. The logic is
then trained in Icarus on that model (`tb/train.py`).

The timing margin is taken at the phase the lane samples at, which is the centre of the opening
where the estimated error rate is 1e-12 or less at the trained codes. A sample within plus or
minus 17 mV of the threshold (12 mV of offset after trim and 5 mV of sensitivity) counts as an
error. The margin is twice the distance to the nearer edge of that opening, less the latch's
sampling window (0.08 UI) and 1 ps of duty-cycle error, with 0.5 ps rms clock jitter and 1 mV
rms input noise assumed, and it fails where the rate at the sampling phase is above 1e-12. The
vertical spare is the worst peak-distortion eye at the trained codes and phase less
2 x (12 mV + 5 mV + 7 sigma of the summer noise). The bench also prints the front end's
input-referred noise over the trained code's band, from a `.noise` run at that code. The model
takes the latch's sensitivity and window from the architecture's budget (5 mV, 0.08 UI), because
the dfe bench gives no figure at ff.

The `lane` bench does the same and goes on to the whole transistor receiver, on the CTLE code, tap
code and clock phase that the logic found on the model, and on its trims less the steps that
cancelled the model's own slicer offsets. It compares the model's eye with
the transistors' on the same bits, codes and phase.

The whole receiver has no operating point that Newton finds from scratch, so the lane solves the
CML part and the CMOS part apart and hands both to the whole deck as a guess (see
`doc/design_notes.rst`). The cable's bulk delay is cut to one UI in its lossless line. The
eight lines are read together at the centre of their common bit from 4 ns on and aligned once
with the sent PRBS-7 in the capture stage's word order (line L at position 2L, or 2(L - 4) + 1
for the odd lines), so a line that carries the right stream from the wrong place in the word
counts as errors. Every tree output is compared with the bits its line should carry, from the
time its own bits left start-up: 8 ns later for the complete tree's words and 2 ns later for
the first stages, which share one alignment. The lane also prints how far each 4 GHz first
stage, each 2 GHz second stage and the trees sample from their data's transitions, and the
highest and lowest VCE, the lowest counted only while a transistor carries over 10 uA after
4 ns. Each first-stage flop of the trees is held against the setup and hold time of
sg13g2_dfrbp_1, which `benches/flop.py` finds in ngspice at the lane's corner and at the edge
rates that the lane measured on the lines and on the flop's own clock pin.

The sender's two sides are B sources that follow the PRBS-7 waveform piecewise linearly, and the
8 GHz clock is a sine through 50 ohm a side (25.6 ps 20-80 edges). Neither sets breakpoints, so
ngspice runs at its 5 ps step cap instead of restarting near 1 ps at every corner of a PWL or
PULSE source, and the lane's transient uses KLU. The clock sines hold their mean until their
first crossing, so the clock buffer's input coupling starts at its settled charge.

## Logic

`rtl/` captures the 64 data and 8 monitor bits on the falling edge of clk_250, hands a 128-bit
word to the rest at 125 MHz, and holds the PRBS-7/31 checker, sign-sign LMS on the tap and the
CTLE code, calibration of the three slicers with its out-of-range and watchdog status, the
centring step, the threshold scan and the register block. `doc/logic.rst` describes it. The
bench in `tb/` closes its loops around the model on the tt and ss pulse sets in `tests/cases/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `receiver.sp` above them |
| `benches/` | ngspice decks of the blocks, the lane script, sizing sweeps (`sweep/`) and the behavioural stand-ins used while blocks were brought up (`behavioural/`) |
| `channel/` | the generated cable netlist |
| `stirna/` | Python: the link model, measurements, PRBS, sender, cable generator and its vector fit, netlist reading, sweep tables |
| `rtl/` | the training logic in SystemVerilog |
| `tb/` | the logic's cocotb bench, its training and scan scripts |
| `signoff/` | the sign-off configuration, the locked limits, the pending list and the crossed corners (`crossed.toml`) |
| `doc/` | design notes, the review table, the crossed corners, device tables |
| `tests/` | pytest, with self-made inputs in `tests/cases/` |

No channel of a standard is modelled and no compliance with one is claimed.
