#!/usr/bin/env python3
"""Write benches/demux.sp from benches/demux.sp.in."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from stirna import measure, netlist  # noqa: E402

TEMPLATE = ROOT / "benches" / "demux.sp.in"
OUTPUT = ROOT / "benches" / "demux.sp"

UNIT_INTERVAL = 125.0
EDGE = 25.0
SOURCE_BITS = 112
AMPLITUDE = 0.13
LINE_LENGTH = 100
CELLS = ("cml_latch", "cml_demux", "cml_demux4", "div2", "clock_buffer", "cml_to_cmos")
SETTLE = 3e-9


def prbs7():
    # x^7 + x^6 + 1 from seed 0x7f; the sequence is bit 0 of each state
    state = 0x7f
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7f
    return bits


def source_points(bits, sign, delay):
    def level(k):
        return sign * AMPLITUDE * (1 if bits[k % 127] else -1)

    points = [(0.0, level(0))]
    for k in range(1, SOURCE_BITS):
        if bits[k % 127] != bits[(k - 1) % 127]:
            time = delay + k * UNIT_INTERVAL
            points.append((time - EDGE / 2, level(k - 1)))
            points.append((time + EDGE / 2, -level(k - 1)))
    return points


def point_lines(points):
    lines = []
    line = "+"
    for time, value in points:
        item = " %gp %g" % (time, value)
        if len(line) + len(item) > LINE_LENGTH:
            lines.append(line)
            line = "+"
        line += item
    lines.append(line)
    return "\n".join(lines)


def vce_lines(text):
    """Save and control lines that track the lowest and highest VCE over every npn13G2 of the deck."""
    top = [line for line in netlist.logical_lines(text) if line.startswith("x")]
    subcircuits = netlist.read_subcircuits([ROOT / "circuits" / f"{cell}.sp" for cell in CELLS])
    devices = netlist.transistors(top, subcircuits)
    if not devices:
        raise SystemExit("no npn13G2 in the deck")
    save = ["save all"] + ["save " + " ".join(measure.current_probe(q.path) for q in devices[index:index + 8])
                           for index in range(0, len(devices), 8)]
    control = []
    for q in devices:
        control += [line for line in measure.vce_control(q.path, q.collector, q.emitter, SETTLE)
                    if not line.startswith("echo")]
        control += ["if least lt vce_low", "  let vce_low = least", f"  set lowest = {q.path}", "end",
                    "if most gt vce_high", "  let vce_high = most", f"  set highest = {q.path}", "end"]
    return "\n".join(save), "\n".join(control)


def converter_lines(count=4):
    """Control lines that time every converter output crossing from its line's CML crossing."""
    control = ["let level = mean(v(vdd))/2", "let n = length(time)",
               "let missed = 0", "let extra = 0", "let delay_low = 1", "let delay_high = 0", "let swing_low = 9"]
    for line in range(count):
        control += [
            f"* line {line}",
            "let flip_count = 0",
            f"let cml = d{line} gt 0",
            "let flips = abs(cml[1,n-1] - cml[0,n-2])*(time[1,n-1] gt 4n)*(time[1,n-1] lt 13.4n)",
            "let flip_count = floor(mean(flips)*(n-1) + 0.5)",
            "let first = 0",
            "let last = 0",
            "let line_missed = 0",
            "if flip_count lt 4",
            f'  echo "line {line}: $&flip_count CML transitions"',
            "  quit 1",
            "end",
            "let j = 1",
            "while j le flip_count",
            f"  meas tran tcml when d{line}=0 cross=$&j td=4n",
            "  let tout = 0",
            f"  meas tran tout when v(line{line})=$&level cross=1 td=$&tcml",
            "  let delay = tout - tcml",
            "  if delay le 0 or delay gt 500p",
            "    let line_missed = line_missed + 1",
            "  else",
            "    if delay lt delay_low",
            "      let delay_low = delay",
            "    end",
            "    if delay gt delay_high",
            "      let delay_high = delay",
            "    end",
            "    let last = tout",
            "  end",
            "  if j eq 1",
            "    let first = tcml",
            "  end",
            "  let j = j + 1",
            "end",
            f"let out = v(line{line}) gt level",
            "let out_flips = abs(out[1,n-1] - out[0,n-2])*(time[1,n-1] gt first)*(time[1,n-1] lt last + 100p)",
            "let missed = missed + line_missed",
            "let extra = extra + floor(mean(out_flips)*(n-1) + 0.5) - flip_count + line_missed",
            f"let input = (v(xl{line}.dp) - v(xl{line}.dn))*(time gt 4n)",
            "let swing = vecmax(input) - vecmin(input)",
            "if swing lt swing_low",
            "  let swing_low = swing",
            "end",
            f'echo "line {line}: $&flip_count CML transitions, $&line_missed missed, $&swing Vppd at the first pair"',
        ]
    control += [
        "let delay_low_ps = delay_low/1p", "let delay_high_ps = delay_high/1p",
        'echo "converter_missed = $&missed"',
        'echo "converter_extra = $&extra"',
        'echo "converter_delay_min_ps = $&delay_low_ps"',
        'echo "converter_delay_max_ps = $&delay_high_ps"',
        'echo "converter_input_vppd = $&swing_low"',
    ]
    return "\n".join(control)


def deck(delay):
    bits = prbs7()
    fields = {
        "PWLP": point_lines(source_points(bits, 1, delay)),
        "PWLN": point_lines(source_points(bits, -1, delay)),
        "BITS": " ".join(str(bit) for bit in bits),
        "DELAY": f"{delay:g}",
    }

    text = TEMPLATE.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    save, control = vce_lines(text)
    text = text.replace("@CONVERTERS@", converter_lines())
    return text.replace("@SAVE@", save).replace("@VCE@", control)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delay", type=float, default=104.0,
                        help="ps from the clock source to the first bit")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.output.write_text(deck(args.delay))


if __name__ == "__main__":
    main()
