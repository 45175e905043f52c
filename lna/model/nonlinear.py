"""Third-order intercept of the core from single-tone transients of each stage.

Each stage is driven at 6 GHz at three levels on the schematic, with the loading it sees in the
IP, and fitted with a memoryless polynomial y = a1 x + ... + a5 x^5 from its input voltage x to its
output voltage y. The input stage's x is the EMF of the 50 ohm source and its y is MID; the output
stage's x is MID and its y is RFOUT. The two polynomials are cascaded to the fifth order, and IIP3
is what the two-tone test (20 mV of EMF a tone, -30 dBm available, as in lna/twotone.py) would read
from the cascade: the input level plus half the distance from a tone to its third-order product.

At that level the products grow faster than the cube. The core's two-tone reads 0.6 dB lower at
-30 dBm a tone than at -40 dBm, so the third-order term alone read high. We print it as
iip3_small_signal_dbm.

The memoryless model remains an approximation at 6 GHz. Each stage lags its ideal inverting phase
by 10 to 20 degrees there, and the second harmonic departs from twice that lag by up to 30 degrees.
We take each coefficient as its part in phase with a polynomial behind a pure delay (the delay
comes from the small-signal phase), so AM-to-PM conversion and the harmonic's own phase are left
out. The cascade lets the input stage's second-order output reach the output stage at every
frequency with the a2 of the second harmonic. In the IP, CC12 and RB2 block it below about
40 MHz, which the test's 200 MHz beat clears. Inside each stage the single tone sees its
second-order routes at DC, partly settled after 2.5 ns, where the two-tone sees them at the beat.
a5 comes from three levels, so it also absorbs the higher odd orders.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna.model.spice import SimulationError, corner_files, run_deck
from lna.spice_data import DataError, decimal, read_wrdata
from lna.tone import tone
from lna.twotone import HIGH_HZ, LOW_HZ, dbm, intercept

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SCHEMATICS = ROOT / "build" / "xschem"

FREQUENCY = 6e9
# The window is the last half nanosecond of 2.5 ns. The bias is still settling there, and the
# compression at 20 to 40 mV reads about 10 % higher than at 5 ns.
WINDOW = 0.5e-9
STOP = 2.5e-9
TRANSIENT = f"tran 1p {STOP * 1e9:g}n 0 2p"
TRACES = ("v(src)", "v(mid)", "v(p2)")

# The two-tone test's level, 20 mV of EMF a tone behind 50 ohm (-30 dBm available)
TONE_EMF = 0.02

# The core's two-tone settles for 2 ns, then one 10 ns window holds whole periods of both tones and
# both products. At tt 8 ns of settling or a 1 ps step moved IIP3 by under 0.03 dB.
TWOTONE_SETTLE = 2e-9
TWOTONE_STEP = 4e-12

# EMF amplitudes (V), lowest first. The lowest level anchors a1, since the slow settling then
# cancels in the ratio, and the others stay near the two-tone test's levels (20 mV EMF a tone,
# about 110 mV peak at MID).
INPUT_LEVELS = (0.002, 0.03, 0.06)
OUTPUT_LEVELS = (0.003, 0.06, 0.12)

# the datasheet's curve over the band (make iip3-sweep)
SWEEP = (3.1e9, 4.5e9, 6e9, 7.5e9, 9e9, 10.6e9)


@dataclass(frozen=True)
class Polynomial:
    a1: float
    a2: float
    a3: float
    a4: float = 0.0
    a5: float = 0.0

    def coefficients(self):
        return (0.0, self.a1, self.a2, self.a3, self.a4, self.a5)

    def intercept(self):
        """Input amplitude at which the third-order term meets the linear one."""
        if self.a3 == 0:
            raise DataError("no third-order term, so no intercept")
        return math.sqrt(4 / 3 * abs(self.a1 / self.a3))

    def twotone_intercept(self, amplitude):
        """The intercept that two tones of this amplitude each would read.

        With x = A (cos w1 t + cos w2 t), the tone at w1 is a1 A + 9/4 a3 A^3 + 25/4 a5 A^5 and the
        product at 2 w1 - w2 is 3/4 a3 A^3 + 25/8 a5 A^5. Even orders add nothing to either.
        """
        fundamental = self.a1 * amplitude + 9 / 4 * self.a3 * amplitude ** 3 + 25 / 4 * self.a5 * amplitude ** 5
        product = 3 / 4 * self.a3 * amplitude ** 3 + 25 / 8 * self.a5 * amplitude ** 5
        if amplitude <= 0 or product == 0:
            raise DataError(f"no third-order product at {amplitude:g} V, so no intercept")
        return amplitude * math.sqrt(abs(fundamental / product))

    def gain_db(self):
        return 20 * math.log10(abs(self.a1))


def cascade(first, second):
    """The memoryless cascade second(first(x)), up to the fifth order."""
    inner = np.polynomial.Polynomial(first.coefficients())
    outer = sum(coefficient * inner ** power for power, coefficient in enumerate(second.coefficients()))
    return Polynomial(*np.pad(outer.coef, (0, 6))[1:6])


def available_dbm(emf):
    """Available power of a 50 ohm source of this EMF amplitude."""
    return dbm(emf / 2)


@dataclass(frozen=True)
class Response:
    """One stage at one level: input amplitude, fundamental gain Y1/X1 and 2 Y2 / X1^2."""
    amplitude: float
    fundamental: complex
    second: complex


def periods(frequency):
    """Whole periods that fill the window most nearly."""
    return max(1, round(WINDOW * frequency))


def measure(path, input_name, output_name, frequency=FREQUENCY, stop=STOP):
    """The stage's response over the window before `stop` of one transient of TRACES."""
    data = read_wrdata(path, TRACES, scale="time")
    count = periods(frequency)
    if data.scale[-1] < stop * (1 - 1e-9):
        raise DataError(f"{Path(path).name}: run ends at {data.scale[-1]:.4g} s, short of {stop:.4g} s")
    start = stop - count / frequency

    def phasor(values, harmonic):
        found = tone(data.scale, values, harmonic * frequency, harmonic * count, start)
        return found.amplitude * np.exp(1j * np.radians(found.phase_deg))

    source = phasor(data[input_name], 1)
    if abs(source) == 0:
        raise DataError(f"{Path(path).name}: no tone on {input_name}")
    return Response(abs(source), complex(phasor(data[output_name], 1) / source),
                    complex(2 * phasor(data[output_name], 2) / source ** 2))


def fit(responses):
    """Polynomial from responses at three or more rising levels.

    a1, a3 and a5 come from the fundamental against level, Y1/X1 = a1 + 3/4 a3 A^2 + 5/8 a5 A^4,
    and a2 and a4 from the second harmonic, 2 Y2 / X1^2 = a2 + a4 A^2.
    """
    if len(responses) < 3:
        raise DataError(f"{len(responses)} levels, the fit needs at least 3")
    amplitude = np.array([response.amplitude for response in responses])
    if np.any(np.diff(amplitude) <= 0.05 * amplitude[:-1]):
        raise DataError(f"levels {amplitude} V are not rising by 5 % or more")
    fundamental = np.array([response.fundamental for response in responses])
    second = np.array([response.second for response in responses])
    if not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(second))):
        raise DataError("a response is not finite")

    # delay from the small-signal phase, inverting or not
    sign = 1.0 if np.real(fundamental[0]) >= 0 else -1.0
    lag = np.angle(sign * fundamental[0])
    in_phase = sign * np.real(fundamental * np.exp(-1j * lag))
    second_in_phase = np.real(second * np.exp(-2j * lag))

    terms = np.vstack([np.ones_like(amplitude), 0.75 * amplitude ** 2, 0.625 * amplitude ** 4]).T
    (linear, third, fifth), *_ = np.linalg.lstsq(terms, in_phase, rcond=None)
    # the harmonic is weighted by its own size, so the lowest level barely counts
    weight = amplitude ** 2
    terms = np.vstack([weight, weight * amplitude ** 2]).T
    (square, fourth), *_ = np.linalg.lstsq(terms, weight * second_in_phase, rcond=None)
    return Polynomial(sign * linear, float(square), sign * third, float(fourth), sign * fifth)


def render(template, header, netlist, tones, frequency=FREQUENCY, **fields):
    """A deck from a template under benches/model, with every @FIELD@ filled."""
    text = (DECKS / template).read_text()
    fields = dict(fields, HEADER=header, NETLIST=netlist, ROOT=ROOT, TONES=tones, FREQUENCY=f"{frequency:g}")
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise DataError(f"{template}: {', '.join(left)} left unfilled")
    return text


def tone_commands(stem, levels, frequency=FREQUENCY):
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alter @vtone[sin] = [ 0 {level:g} {frequency:g} ]", TRANSIENT,
                  f"wrdata {stem}{index}.dat {' '.join(TRACES)}"]
    return "\n".join(lines)


def source_network(impedance, frequency=FREQUENCY):
    """Series elements between src and mid that present `impedance` at `frequency`."""
    if not np.isfinite(impedance) or impedance.real <= 0:
        raise DataError(f"input stage output impedance {impedance:.4g} ohm is not passive")
    omega = 2 * math.pi * frequency
    lines = [f"rsource src srcx {impedance.real:.6g}"]
    if impedance.imag >= 0:
        lines.append(f"lsource srcx mid {max(impedance.imag, 1e-6) / omega:.6g}")
    else:
        lines.append(f"csource srcx mid {-1 / (omega * impedance.imag):.6g}")
    return "\n".join(lines)


def output_impedance(path):
    """The input stage's output impedance from the probe current at MID.

    The run injects 1 A at MID with the port's source at zero. v(mid) is then the whole node's
    impedance and i(vsense) the share that enters the output stage.
    """
    data = read_wrdata(path, ["v(mid)", "i(vsense)"], complex_values=True, points=1)
    node = data["v(mid)"][0]
    load = node / data["i(vsense)"][0]
    return 1 / (1 / node - 1 / load)


def iip3_figures(directory, header, netlist, frequency=FREQUENCY):
    """Run both stages' transients in `directory` and return the IIP3 figures."""
    directory = Path(directory)
    for cell in ("lna_input_stage", "lna_output_stage"):
        if not (SCHEMATICS / f"{cell}.spice").is_file():
            raise DataError(f"build/xschem/{cell}.spice is missing (make netlist)")

    # a file left by an earlier run must not stand in for one that this run failed to write
    for stem, levels in (("input_stage_tone", INPUT_LEVELS), ("output_stage_tone", OUTPUT_LEVELS)):
        for index in range(len(levels)):
            (directory / f"{stem}{index}.dat").unlink(missing_ok=True)
    (directory / "input_stage_ac.dat").unlink(missing_ok=True)

    # input stage, in the whole core
    text = render("input_stage_tone.sp", header, netlist,
                  tone_commands("input_stage_tone", INPUT_LEVELS, frequency), frequency)
    run_deck(text, directory, "input_stage_tone")
    first = fit([measure(directory / f"input_stage_tone{index}.dat", "v(src)", "v(mid)", frequency)
                 for index in range(len(INPUT_LEVELS))])
    direct = fit([measure(directory / f"input_stage_tone{index}.dat", "v(src)", "v(p2)", frequency)
                  for index in range(len(INPUT_LEVELS))])
    impedance = output_impedance(directory / "input_stage_ac.dat")

    # output stage, from the input stage's output impedance
    text = render("output_stage_tone.sp", header, netlist,
                  tone_commands("output_stage_tone", OUTPUT_LEVELS, frequency), frequency,
                  SOURCE=source_network(impedance, frequency))
    run_deck(text, directory, "output_stage_tone")
    second = fit([measure(directory / f"output_stage_tone{index}.dat", "v(mid)", "v(p2)", frequency)
                  for index in range(len(OUTPUT_LEVELS))])

    whole = cascade(first, second)
    if whole.a3 / whole.a1 > 0:
        print(f"note: the cascade expands (c3/c1 = {whole.a3 / whole.a1:.4g})", file=sys.stderr)
    mid_emf = TONE_EMF * abs(first.a1)
    return {
        "iip3_dbm": available_dbm(whole.twotone_intercept(TONE_EMF)),
        "gain_db": 20 * math.log10(2 * abs(whole.a1)),
        # the third-order term alone, as two tones far below the test's level would read it
        "iip3_small_signal_dbm": available_dbm(whole.intercept()),
        # the same runs fitted from the source to RFOUT in one step
        "direct_iip3_dbm": available_dbm(direct.twotone_intercept(TONE_EMF)),
        "second_order_share": 2 * first.a1 * first.a2 * second.a2 / whole.a3,
        "input_stage_iip3_dbm": available_dbm(first.twotone_intercept(TONE_EMF)),
        "input_stage_gain_db": first.gain_db(),
        # referred to the IP's input through the input stage's gain
        "output_stage_iip3_dbm": available_dbm(second.twotone_intercept(mid_emf) / abs(first.a1)),
        "output_stage_gain_db": second.gain_db(),
        "input_stage_a2": first.a2,
        "input_stage_a3": first.a3,
        "input_stage_a5": first.a5,
        "output_stage_a2": second.a2,
        "output_stage_a3": second.a3,
        "output_stage_a5": second.a5,
        "mid_source_ohm": impedance.real,
        "mid_source_reactance_ohm": impedance.imag,
    }


def common_period(*frequencies):
    """Shortest window that holds whole periods of every frequency (whole hertz)."""
    rates = [round(frequency) for frequency in frequencies]
    if any(rate <= 0 for rate in rates):
        raise DataError(f"frequencies {frequencies} must be positive")
    return 1 / math.gcd(*rates)


def twotone_figures(directory, header, netlist, low=LOW_HZ, high=HIGH_HZ, emf=TONE_EMF, settle=TWOTONE_SETTLE,
                    step=TWOTONE_STEP):
    """IIP3 of the core from a two-tone transient, as lna/twotone.py measures the whole IP."""
    directory = Path(directory)
    (directory / "core_twotone.dat").unlink(missing_ok=True)
    window = common_period(low, high, 2 * low - high, 2 * high - low)
    stop = settle + window
    # ngspice's first saved point falls just after tstart, so saving starts a step early
    text = render("core_twotone.sp", header, netlist, "", LOW=f"{low:g}", HIGH=f"{high:g}", EMF=f"{emf:g}",
                  STEP=f"{step:g}", START=f"{settle - step:g}", STOP=f"{stop:g}")
    run_deck(text, directory, "core_twotone")
    data = read_wrdata(directory / "core_twotone.dat", ["v(src1)", "v(p2)"], scale="time")
    if data.scale[-1] < stop * (1 - 1e-9):
        raise DataError(f"core_twotone.dat ends at {data.scale[-1]:.4g} s, short of {stop:.4g} s")
    return intercept(data.scale, data["v(src1)"], data["v(p2)"], low, high, window)


def sweep_figures(directory, header, netlist, frequencies=SWEEP):
    """IIP3 and gain at each frequency, each run in its own folder."""
    figures = {}
    for frequency in frequencies:
        label = f"{frequency / 1e9:g}".replace(".", "p")
        found = iip3_figures(Path(directory) / f"{label}ghz", header, netlist, frequency)
        figures[f"iip3_{label}ghz_dbm"] = found["iip3_dbm"]
        figures[f"gain_{label}ghz_db"] = found["gain_db"]
    return figures


def agreement_figures(directory, header, netlist):
    """The model's IIP3 beside the core's two-tone of the same corner."""
    # the two-tone needs nothing from the tone runs, so it goes beside them
    with ThreadPoolExecutor(max_workers=2) as pool:
        model_runs = pool.submit(iip3_figures, directory, header, netlist)
        twotone_run = pool.submit(twotone_figures, directory, header, netlist)
        model = model_runs.result()
        twotone = twotone_run.result()
    return {
        "iip3_difference_db": abs(model["iip3_dbm"] - twotone["iip3_dbm"]),
        "model_iip3_dbm": model["iip3_dbm"],
        "twotone_iip3_dbm": twotone["iip3_dbm"],
        "model_gain_db": model["gain_db"],
        "twotone_gain_db": twotone["gain_db"],
        "model_iip3_small_signal_dbm": model["iip3_small_signal_dbm"],
    }


def main(arguments):
    if arguments not in ([], ["sweep"], ["agreement"]):
        print("usage: python3 -m lna.model.nonlinear [sweep | agreement]", file=sys.stderr)
        return 2
    try:
        header, netlist = corner_files()
        if not os.environ.get("SIGNOFF_DIR"):
            raise SimulationError("$SIGNOFF_DIR is not set; run the model through signoff")
        directory = Path(os.environ["SIGNOFF_DIR"])
        if arguments == ["sweep"]:
            figures = sweep_figures(directory, header, netlist)
        elif arguments == ["agreement"]:
            figures = agreement_figures(directory, header, netlist)
        else:
            figures = iip3_figures(directory, header, netlist)
    except (DataError, SimulationError) as error:
        print(f"tone model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {decimal(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
