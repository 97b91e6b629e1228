#!/usr/bin/env python3
"""Write benches/dfe.sp from benches/dfe.sp.in."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "dfe.sp.in"
OUTPUT = ROOT / "benches" / "dfe.sp"

UNIT_INTERVAL = 62.5
EDGE = 25.0
CLOCK_SKEW = 15.0
SAMPLE = UNIT_INTERVAL / 2 + CLOCK_SKEW
HALVES = ("even", "odd", "monitor")

# The longest run of one value that PRBS-31 gives is 31 bits, so one half sees up to 15 equal
# decisions of the other value before the bit under test. Pairs of equal bits around the runs
# toggle both halves every decision for the loop timing.
RUN = 30
TOGGLES = [-1, -1, 1, 1, -1, -1, 1, 1]

# The two bits after each bit under test take the other value, so a master that has not
# resolved by the end of its clock edge is pulled the wrong way. With bits of its own sign there,
# the master at ff sat near zero through the edge and was still counted right. An odd count
# keeps both bits under test on the even half.
AFTER = [-1, -1, 1, 1, -1, -1, 1, 1, -1]

# Sampling window slots on every other even edge, in ps at the source. A setup slot goes from
# the negative level to the positive one SETUP before the edge and holds it until SMALL_UNTIL
# after, and a hold slot holds the positive level from SMALL_FROM before the edge until HOLD
# after it. No slot's edges overlap the next one's, and the odd master decides the negative
# level ahead of every slot. The even edge between two slots decides the negative level, so the
# master's thermal nodes see both decisions in turn. With slots on every even edge, most slots
# decided positive and at tt every hold slot came out right at 5 mV.
WINDOW_FIRST = 4
DELAY_STEP = (250.0, 450.0)
SETUP = [-8.0 + 4.0 * k for k in range(12)]
HOLD = [-20.0 + 4.0 * k for k in range(12)]
SMALL_FROM = 46.0
SMALL_UNTIL = 36.0


def pattern():
    """Bits (+-1) and their amplitude names: a0 for every bit but the two under test, ap and an.

    Each bit under test follows RUN bits of the other value, so it falls on the even half after
    15 equal decisions, and is followed by AFTER times its own value.
    """
    bits = TOGGLES
    for sign in (1, -1):
        bits = bits + [-sign] * RUN + [sign] + [sign * value for value in AFTER]
    amplitudes = ["a0"] * len(bits)
    first, second = test_bits()
    amplitudes[first], amplitudes[second] = "ap", "an"
    return bits, amplitudes


def test_bits():
    """Indices of the two bits under test, the positive one first."""
    first = len(TOGGLES) + RUN
    second = first + 1 + len(AFTER) + RUN
    if first % 2 or second % 2:
        raise ValueError("both bits under test must fall on the even half")
    return first, second


def stop_ps():
    return len(pattern()[0]) * UNIT_INTERVAL + 100


def window_stop_ps():
    return max(edge for edge, _, _ in window_slots()) + 150


def point_lines(points):
    """Continuation lines of a B source's pwl(time, ...), times in ps, the last level held on."""
    points = points + [(points[-1][0] + 1e6, points[-1][1])]
    pairs = [f"{time * 1e-12:.6e}, {level}" for time, level in points]
    return "\n".join("+ " + ", ".join(pairs[i:i + 4]) + ("," if i + 4 < len(pairs) else "")
                     for i in range(0, len(pairs), 4))


def data_points(bits, amplitudes):
    """Half the differential data: astart for the first UI, then bit k at its amplitude plus a1 times bit k-1."""
    def level(k):
        if k == 0:
            return "{0.5*astart}"
        return f"{{{0.5 * bits[k]}*{amplitudes[k]}+{0.5 * bits[k - 1]}*a1}}"

    points = [(0.0, level(0))]
    for k in range(1, len(bits)):
        time = k * UNIT_INTERVAL
        points.append((time - EDGE / 2, level(k - 1)))
        points.append((time + EDGE / 2, level(k)))
    return points


def even_edge(k):
    """Source crossing of the k-th rising clock edge (ps), where the even master starts to hold."""
    return SAMPLE + 2 * k * UNIT_INTERVAL


def clock_points(sign, tracking_start=False):
    """One clock leg (sign 1 for ckp), 25 ps edges, rising crossings at even_edge(k).

    The leg starts low, or with tracking_start high until its first falling edge.
    """
    low, high = ("{vcc-1.05}", "{vcc-0.75}")[::sign]
    first = even_edge(0) - EDGE / 2
    if tracking_start:
        points = [(0.0, high), (first + UNIT_INTERVAL, high), (first + UNIT_INTERVAL + EDGE, low)]
        edge = first + 2 * UNIT_INTERVAL
    else:
        points = [(0.0, low)]
        edge = first
    while edge < max(stop_ps(), window_stop_ps()):
        points += [(edge, low), (edge + EDGE, high), (edge + UNIT_INTERVAL, high),
                   (edge + UNIT_INTERVAL + EDGE, low)]
        edge += 2 * UNIT_INTERVAL
    return points


def window_slots():
    """(edge, kind, offset) of every window slot: kind is 'setup' or 'hold', offset in ps."""
    slots = [("setup", value) for value in SETUP] + [("hold", value) for value in HOLD]
    return [(even_edge(WINDOW_FIRST + 2 * index), kind, value) for index, (kind, value) in enumerate(slots)]


def window_points():
    """Window source (half the differential): zero for the first UI, then -wbig with +wsmall around each slot's edge."""
    big, small = "{-0.5*wbig}", "{0.5*wsmall}"
    half = EDGE / 2
    points = [(0.0, "0"), (UNIT_INTERVAL - half, "0"), (UNIT_INTERVAL + half, big)]
    for edge, kind, value in window_slots():
        start, end = (edge - value, edge + SMALL_UNTIL) if kind == "setup" else (edge - SMALL_FROM, edge + value)
        points += [(start - half, big), (start + half, small), (end - half, small), (end + half, big)]
    return points


def step_points():
    """Step source (half the differential): +wstep between the DELAY_STEP times, for the summer's delay."""
    half = EDGE / 2
    rise, fall = DELAY_STEP
    return [(0.0, "0"), (rise - half, "0"), (rise + half, "{0.5*wstep}"),
            (fall - half, "{0.5*wstep}"), (fall + half, "0")]


def nodeset_lines():
    guesses = []
    for half in HALVES:
        guesses += [f"v(itap_{half})={{vcc-0.8}}", f"v(x{half}.emitp)={{vcc-1.25}}",
                    f"v(x{half}.emitn)={{vcc-1.25}}", f"v(x{half}.footp)=0.3",
                    f"v(x{half}.footn)=0.3", f"v(ioffp_{half})={{vcc-0.2}}",
                    f"v(ioffn_{half})={{vcc-0.2}}", f"v(dacp_{half})={{0.8*vcc-0.9}}",
                    f"v(dacn_{half})={{0.8*vcc-0.9}}"]
        guesses += [f"v(xtap_{half}.foot{bit})=0.35" for bit in range(6)]
        guesses.append(f"v(xtap_{half}.gate)=0.68")

    lines = []
    for i in range(0, len(guesses), 6):
        lines.append((".nodeset " if i == 0 else "+ ") + " ".join(guesses[i:i + 6]))
    return "\n".join(lines)


def deck():
    bits, amplitudes = pattern()
    fields = {
        "CLOCK_P": point_lines(clock_points(1)),
        "CLOCK_N": point_lines(clock_points(-1)),
        "CLOCK_P_ODD": point_lines(clock_points(1, True)),
        "CLOCK_N_ODD": point_lines(clock_points(-1, True)),
        "DATA": point_lines(data_points(bits, amplitudes)),
        "WINDOW": point_lines(window_points()),
        "STEP": point_lines(step_points()),
        "NODESET": nodeset_lines(),
    }

    text = TEMPLATE.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()
    args.output.write_text(deck())


if __name__ == "__main__":
    main()
