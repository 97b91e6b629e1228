"""2 m twinax cable: the distributed line's S-parameters, fitted and written as channel/cable.sp."""

from __future__ import annotations

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stirna import vectorfit
from stirna.vectorfit import FitError, Rational

TERMINATION = 50.0
LIGHT = 299792458.0

# Wideband Debye dielectric, relaxation band (Hz)
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12

# Fit grid (Hz) and passivity check grid
FIT_TOP = 30e9
FIT_POINTS = 400
CHECK_TOP = 10e12
CHECK_POINTS = 40000
PASSIVITY_BOUND = 0.9999


class CableError(ValueError):
    """A cable description that can't be built."""


@dataclass(frozen=True)
class Cable:
    """One conductor of the pair referred to the shield (odd mode), so the pair is 2 * z0 differential.

    z0 and delay_per_metre hold above the dielectric's relaxation band. Per-metre figures:
    dc_resistance in ohm/m, skin in ohm/m/sqrt(Hz), delay_per_metre in s/m.
    """

    length: float = 2.0
    z0: float = 50.0
    # solid FEP, er 2.1
    delay_per_metre: float = 2.1 ** 0.5 / LIGHT
    # 36 AWG silver-plated copper
    dc_resistance: float = 1.36
    # 1.44 times an isolated 36 AWG copper wire (6.5e-4), for proximity to its partner and the shield
    skin: float = 0.938e-3
    # FEP at a few GHz
    loss_tangent: float = 7e-4

    def __post_init__(self):
        for name in ("length", "z0", "delay_per_metre", "dc_resistance", "skin"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise CableError(f"{name} must be positive, got {value!r}")
        if not 0 <= self.loss_tangent < 0.1:
            raise CableError(f"loss tangent {self.loss_tangent!r} is outside 0 to 0.1")

    @property
    def inductance(self):
        """External inductance, H/m."""
        return self.z0 * self.delay_per_metre

    @property
    def capacitance(self):
        """Capacitance above the dielectric's relaxation band, F/m."""
        return self.delay_per_metre / self.z0

    @property
    def delay(self):
        """Delay of the whole length at the front of a step, s."""
        return self.delay_per_metre * self.length

    def series_impedance(self, frequency):
        """Z(f) in ohm/m: DC resistance, skin effect with equal resistive and internal inductive parts, and wL."""
        omega = 2 * np.pi * frequency
        return self.dc_resistance + self.skin * np.sqrt(frequency) * (1 + 1j) + 1j * omega * self.inductance

    def shunt_admittance(self, frequency):
        """Y(f) = jwC(f) + G(f) in S/m from a wideband Debye permittivity.

        tan(delta) stays within 2% of loss_tangent from 100 kHz to 30 GHz, and C rises by 0.9%
        from DEBYE_HIGH down to DC. A constant tan(delta) with a constant C would not be causal,
        and no stable rational function fits it to better than about 0.3 dB.
        """
        omega = 2 * np.pi * frequency
        relaxation = np.log((2 * np.pi * DEBYE_HIGH + 1j * omega) / (2 * np.pi * DEBYE_LOW + 1j * omega))
        return 1j * omega * self.capacitance * (1 + 2 * self.loss_tangent / np.pi * relaxation)


def line_s_parameters(cable, frequency, delay=0.0):
    """S11 (= S22) and S21 (= S12) of the distributed line between 50 ohm ports.

    `delay` (s) is taken out of the propagation, so the line keeps its own impedance and
    loss and its far-end echo comes back 2 * delay early.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s11 = np.empty(frequency.shape, dtype=complex)
    s21 = np.empty(frequency.shape, dtype=complex)

    # DC: the series resistance alone
    dc = frequency == 0
    resistance = cable.dc_resistance * cable.length
    s11[dc] = resistance / (resistance + 2 * TERMINATION)
    s21[dc] = 2 * TERMINATION / (resistance + 2 * TERMINATION)

    ac = ~dc
    z = cable.series_impedance(frequency[ac])
    y = cable.shunt_admittance(frequency[ac])
    gamma = np.sqrt(z * y) * cable.length - 2j * np.pi * frequency[ac] * delay
    impedance = np.sqrt(z / y)
    a = np.cosh(gamma)
    b = impedance * np.sinh(gamma)
    c = np.sinh(gamma) / impedance
    total = 2 * a + b / TERMINATION + c * TERMINATION
    s11[ac] = (b / TERMINATION - c * TERMINATION) / total
    s21[ac] = 2 / total
    return s11, s21


def line_s21(cable, frequency):
    return line_s_parameters(cable, frequency)[1]


def loss_db(s21):
    """Insertion loss, positive dB."""
    return -20 * np.log10(np.abs(s21))


@dataclass(frozen=True)
class CableModel:
    """Rational fit of the delay-free line, in even (S11 + S21) and odd (S11 - S21) modes.

    A lossless 50 ohm line of `cable.delay` behind port 2 puts the delay back.
    """

    cable: Cable
    modes: Rational
    fit_error_db: float
    peak_gain: float

    @property
    def order(self):
        return self.modes.order

    def s_parameters(self, frequency, delay=None):
        """S11, S21 (= S12) and S22 of fit plus lossless line, 50 ohm ports."""
        delay = self.cable.delay if delay is None else delay
        even, odd = self.modes(frequency)
        behind = np.exp(-2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) * delay)
        return (even + odd) / 2, (even - odd) / 2 * behind, (even + odd) / 2 * behind**2


def fit_frequencies():
    """DC and log-spaced points up to FIT_TOP, Hz."""
    return np.concatenate([[0.0], np.geomspace(1e5, FIT_TOP, FIT_POINTS)])


def check_frequencies():
    """DC and a dense log grid far past the fit, Hz."""
    return np.concatenate([[0.0], np.geomspace(1e3, CHECK_TOP, CHECK_POINTS)])


def design_model(cable, order=8):
    """Fit S11 and the delay-free S21 with common poles, then hold both modes passive.

    Errors are weighted by 1/|S21|, so the fit keeps its relative accuracy where the
    line loses 30 dB. The fit error is the worst S21 error in dB from DC to FIT_TOP.
    """
    frequency = fit_frequencies()
    s11, s21 = line_s_parameters(cable, frequency, cable.delay)

    # The DC point weighs 100 points, so the fit's leak to the shield stays near 1 Mohm
    weight = 1 / np.abs(s21)
    weight[0] *= 100
    try:
        fit = vectorfit.vector_fit(frequency, np.vstack([s11, s21]), order, weight=weight, lowest=1e6)
    except FitError as error:
        raise CableError(str(error)) from None

    modes = Rational(fit.poles, np.vstack([fit.residues[0] + fit.residues[1], fit.residues[0] - fit.residues[1]]),
                     np.array([fit.constant[0] + fit.constant[1], fit.constant[0] - fit.constant[1]]))
    check = check_frequencies()
    bounded = []
    for index in range(2):
        mode = modes.response(index)
        if vectorfit.peak_gain(mode, check) > PASSIVITY_BOUND:
            mode = vectorfit.enforce_bound(mode, check, frequency, weight, PASSIVITY_BOUND)
        bounded.append(mode)
    modes = Rational(fit.poles, np.vstack([mode.residues[0] for mode in bounded]),
                     np.concatenate([mode.constant for mode in bounded]))
    peak = max(vectorfit.peak_gain(modes.response(k), check) for k in range(2))
    even, odd = modes(frequency)
    error = np.max(np.abs(20 * np.log10(np.abs((even - odd) / 2 / s21))))
    return CableModel(cable, modes, float(error), float(peak))


def spice_number(value):
    """A value in ngspice's plain exponent form, 6 significant digits."""
    return f"{value:.6g}"


def mode_lines(name, poles, residues, constant):
    """State nodes of one mode, driven by node a{name} and summed into node b{name}."""
    a, b = f"a{name}", f"b{name}"
    lines = [f"* {'even' if name == 'e' else 'odd'} mode"]
    outputs = [f"g{b}0 0 {b} {a} 0 {spice_number(constant)}"]
    for k, (pole, residue) in enumerate(zip(poles, residues), 1):
        size = abs(pole)
        state = f"y{name}{k}"
        if pole.imag == 0:
            lines += [f"r{state} {state} 0 1", f"c{state} {state} 0 {spice_number(1 / size)}",
                      f"g{state} 0 {state} {a} 0 1"]
            outputs.append(f"g{b}{k} 0 {b} {state} 0 {spice_number(residue.real / size)}")
        else:
            first, second = f"{state}r", f"{state}i"
            coupling = spice_number(pole.imag / size)
            lines += [f"r{first} {first} 0 {spice_number(size / -pole.real)}",
                      f"c{first} {first} 0 {spice_number(1 / size)}",
                      f"g{first} 0 {first} {a} 0 1",
                      f"g{first}x 0 {first} {second} 0 {coupling}",
                      f"r{second} {second} 0 {spice_number(size / -pole.real)}",
                      f"c{second} {second} 0 {spice_number(1 / size)}",
                      f"g{second}x {second} 0 {first} 0 {coupling}"]
            outputs += [f"g{b}{k}r 0 {b} {first} 0 {spice_number(2 * residue.real / size)}",
                        f"g{b}{k}i 0 {b} {second} 0 {spice_number(2 * residue.imag / size)}"]
    return lines + [f"r{b} {b} 0 1"] + outputs


def netlist(model, command):
    """Text of channel/cable.sp."""
    cable = model.cable
    loss = loss_db(model.s_parameters(8e9)[1])[0]
    lines = [
        f"* Generated by `{command}` from the project root; edit the generator, not this file.",
        f"* {cable.length:g} m twinax, {2 * cable.z0:g} ohm differential, {loss:.2f} dB at 8 GHz between 50 ohm a side",
        f"* Per conductor to the shield (node 0): z0 {cable.z0:g} ohm, {cable.delay_per_metre * 1e9:.4g} ns/m, "
        f"Rdc {cable.dc_resistance:g} ohm/m, skin {cable.skin:g} ohm/m/sqrt(Hz), tan(delta) {cable.loss_tangent:g}",
        f"* Fit of the delay-free line, {model.order} poles, S21 within {model.fit_error_db:.3f} dB up to "
        f"{FIT_TOP / 1e9:g} GHz, largest singular value {model.peak_gain:.4f} up to {CHECK_TOP / 1e12:g} THz",
        "",
        "* One conductor without its bulk delay. Each port is 50 ohm behind twice its outgoing",
        "* wave b, so its incoming wave is v(port) - b. Nodes a and b hold the modal waves",
        "* (e = (port 1 + port 2) / 2, o = (port 1 - port 2) / 2), each state node a pole.",
        ".subckt cable_side in out",
        "rin in qin 50",
        "ein qin qinb be 0 2",
        "einb qinb 0 bo 0 2",
        "rout out qout 50",
        "eout qout qoutb be 0 2",
        "eoutb qoutb 0 0 bo 2",
        "",
        "* incoming modal waves",
        "rae ae 0 1",
        "gaein 0 ae in 0 0.5",
        "gaeout 0 ae out 0 0.5",
        "gaeb ae 0 be 0 1",
        "rao ao 0 1",
        "gaoin 0 ao in 0 0.5",
        "gaoout ao 0 out 0 0.5",
        "gaob ao 0 bo 0 1",
    ]
    for index, name in enumerate("eo"):
        lines.append("")
        lines += mode_lines(name, model.modes.poles, model.modes.residues[index], model.modes.constant[index])
    lines += [
        ".ends cable_side",
        "",
        "* Both conductors, each followed by its bulk delay",
        f".subckt cable inp inn outp outn params: delay={spice_number(cable.delay)}",
        "xp inp pend cable_side",
        f"tp pend 0 outp 0 z0={spice_number(TERMINATION)} td={{delay}} rel=10",
        "xn inn nend cable_side",
        f"tn nend 0 outn 0 z0={spice_number(TERMINATION)} td={{delay}} rel=10",
        ".ends cable",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    defaults = Cable()
    parser = argparse.ArgumentParser(prog="python3 -m stirna.cable", description="Write the cable's fitted netlist.")
    parser.add_argument("--output", default="channel/cable.sp")
    parser.add_argument("--length", type=float, default=defaults.length, help="m")
    parser.add_argument("--z0", type=float, default=defaults.z0, help="ohm, each conductor to the shield")
    parser.add_argument("--delay-per-metre", type=float, default=defaults.delay_per_metre, help="s/m")
    parser.add_argument("--dc-resistance", type=float, default=defaults.dc_resistance, help="ohm/m")
    parser.add_argument("--skin", type=float, default=defaults.skin, help="ohm/m/sqrt(Hz)")
    parser.add_argument("--loss-tangent", type=float, default=defaults.loss_tangent)
    parser.add_argument("--order", type=int, default=8, help="poles of the fit")
    arguments = parser.parse_args(argv)

    try:
        cable = Cable(arguments.length, arguments.z0, arguments.delay_per_metre,
                      arguments.dc_resistance, arguments.skin, arguments.loss_tangent)
        model = design_model(cable, arguments.order)
    except CableError as error:
        parser.error(str(error))

    command = " ".join(["python3 -m stirna.cable", *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    Path(arguments.output).write_text(netlist(model, command))
    print(f"{arguments.output}: loss_db = {loss_db(model.s_parameters(8e9)[1])[0]:.3f} at 8 GHz, "
          f"{model.order} poles, S21 fit within {model.fit_error_db:.3f} dB")


if __name__ == "__main__":
    main()
