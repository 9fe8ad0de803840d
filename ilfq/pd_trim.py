"""The PD's offset trim: VDN - VDP against the code, with its step, range and DNL, at a corner, over
temperature and supply, and over mismatch samples.

Each run gives two levels: the mean over whole beats, which is what the loop sees, and the steering
alone at the operating point with the tone off. The PD's sampling takes a part of any current drawn
from its outputs back (a quarter at tt), so the beat's step is the smaller, but it takes the same part
of every bit. The DNL of mismatch samples is read from the operating point, because the single-bit
codes that give a whole curve carry the transient's own scatter of about 0.03 mV each into it.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from ilfq import decks, loop_blocks, measure, model_bench, ngspice

BENCH = "pd_trim.sp"
WAVES = "pd_trim.txt"
BITS = 5
CODES = 2 ** BITS
TOP = CODES - 1
MIDDLE = CODES // 2
ENDS = (0, 15, 16, 31)
SINGLE_BITS = tuple(2 ** bit for bit in range(BITS))
AMPLITUDE = 0.22
SEEDS = 30

# Two beats (a beat is 4 tone periods) from 10 ns on. Averaged from 20 ns instead, the span from code
# 0 to 31 at tt read 0.6 % smaller, and from 3 ns 1.7 % larger
START = 10e-9
BEAT = 4
BEATS = 2
MARGIN = 20e-12

# transient length of a run that only reads the operating point
SHORT = 20e-12

# A sample's whole curve is built from its single-bit codes at the operating point, so code 31 is run
# too and must agree
SUPERPOSITION = 0.01

DRIFT = {"cold": {"temp": -20}, "hot": {"temp": 85}, "low": {"vdd": 1.14}, "high": {"vdd": 1.26}}
TEMP_LINE = re.compile(r"(?im)^\.temp[ \t]+\S+[ \t]*$")
VDD_LINE = re.compile(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")


# --- curve arithmetic ----------------------------------------------------------------------------

def curve_figures(curve):
    """Step, zero-shift level, shifts and DNL of a trim curve {code: VDN - VDP in V}.

    The step is the end-point one, (V(31) - V(0)) / 31, and the shift of a code is its level less the
    mid-point of codes 0 and 31, which is the PD's own offset when the steering is linear. DNL is in
    steps, for every pair of neighbouring codes in the curve. The curve must rise with the code and
    never fall from one code to the next.
    """
    for code in (0, TOP):
        if code not in curve:
            raise measure.MeasureError(f"the trim curve has no code {code}")
    codes = sorted(curve)
    if codes[0] < 0 or codes[-1] > TOP or any(int(code) != code for code in codes):
        raise measure.MeasureError(f"trim codes must be whole numbers from 0 to {TOP}, got {codes}")
    values = numpy.array([curve[code] for code in codes], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("the trim curve holds a value that is not a number")

    step = (curve[TOP] - curve[0]) / TOP
    if not step > 0:
        raise measure.MeasureError(f"VDN - VDP falls by {-step * 1e3:.3f} mV a code: the trim's sign is swapped")
    center = (curve[0] + curve[TOP]) / 2
    dnl = {code: (curve[code + 1] - curve[code]) / step - 1 for code in codes if code + 1 in curve}
    falling = {code: value for code, value in dnl.items() if value <= -1}
    if falling:
        code = min(falling, key=falling.get)
        raise measure.MeasureError(f"the trim is not monotonic: code {code} to {code + 1} moves VDN - VDP by "
                                   f"{(curve[code + 1] - curve[code]) * 1e3:+.3f} mV")
    worst = max(dnl, key=lambda code: abs(dnl[code])) if dnl else None
    return {"step_v": float(step), "center_v": float(center),
            "shift_v": {code: float(curve[code] - center) for code in codes},
            "dnl": dnl, "worst_dnl": float(dnl[worst]) if dnl else 0.0, "worst_transition": worst}


def bit_curve(levels):
    """The whole curve from the levels at code 0 and each single-bit code, by superposition.

    Every bit steers its own units, so the level at any code is that at 0 plus the weights of its set
    bits. The level at code 31 must be given too and must agree within a hundredth of a step.
    """
    missing = [code for code in (0, *SINGLE_BITS, TOP) if code not in levels]
    if missing:
        raise measure.MeasureError(f"no level at codes {missing}")
    weights = [levels[code] - levels[0] for code in SINGLE_BITS]
    curve = {code: levels[0] + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
             for code in range(CODES)}
    step = (curve[TOP] - curve[0]) / TOP
    error = levels[TOP] - curve[TOP]
    if not abs(error) <= SUPERPOSITION * abs(step):
        raise measure.MeasureError(f"code 31 reads {levels[TOP] * 1e3:.4f} mV against {curve[TOP] * 1e3:.4f} mV "
                                   f"from the single bits: the bits do not add")
    return curve


def sample_figures(beat, steering):
    """One mismatch sample's figures: offset and step from the beat's levels at codes 0 and 31, DNL from
    the steering's whole curve (bit_curve of its single-bit levels), and every code's shift as the
    steering's scaled to the beat's step."""
    found = curve_figures(beat)
    alone = curve_figures(bit_curve(steering))
    gain = found["step_v"] / alone["step_v"]
    return found | {"dnl": alone["dnl"], "worst_dnl": alone["worst_dnl"], "worst_transition": alone["worst_transition"],
                    "shift_v": {code: shift * gain for code, shift in alone["shift_v"].items()},
                    "steering_step_v": alone["step_v"]}


def best_code(curve):
    """The code whose level is nearest zero, and that level."""
    code = min(curve, key=lambda c: (abs(curve[c]), c))
    return code, float(curve[code])


def mismatch_statistics(samples):
    """Spread of the zero-shift level, step and DNL over mismatch samples (curve_figures of whole curves),
    with the residual after trimming each sample to its best code."""
    if len(samples) < 2:
        raise measure.MeasureError("the statistics need two samples or more")
    if samples[0]["center_v"] == samples[1]["center_v"]:
        raise measure.MeasureError("samples 1 and 2 have the same offset: the mismatch sections are not active")
    for sample in samples:
        if len(sample["dnl"]) != TOP:
            raise measure.MeasureError("every sample needs its whole curve")
    center = numpy.array([sample["center_v"] for sample in samples])
    step = numpy.array([sample["step_v"] for sample in samples])
    dnl = numpy.array([[sample["dnl"][code] for code in range(TOP)] for sample in samples])
    steering = [sample["steering_step_v"] for sample in samples if "steering_step_v" in sample]
    spread = abs(dnl.mean(axis=0)) + 4 * dnl.std(axis=0, ddof=1)
    levels = [{code: sample["center_v"] + shift for code, shift in sample["shift_v"].items()} for sample in samples]
    residual = numpy.array([best_code(curve)[1] for curve in levels])
    worst = numpy.unravel_index(numpy.argmax(abs(dnl)), dnl.shape)
    return {"samples": len(samples),
            "offset_mean_v": float(center.mean()), "offset_sigma_v": float(center.std(ddof=1)),
            "offset_worst_v": float(center[numpy.argmax(abs(center))]),
            "step_mean_v": float(step.mean()), "step_sigma_v": float(step.std(ddof=1)),
            "step_min_v": float(step.min()), "step_max_v": float(step.max()),
            **({"steering_step_sigma_v": float(numpy.std(steering, ddof=1)),
                "steering_step_mean_v": float(numpy.mean(steering))} if len(steering) == len(samples) else {}),
            "dnl_worst": float(dnl[worst]), "dnl_worst_transition": int(worst[1]),
            "dnl_4sigma": float(spread.max()), "dnl_4sigma_transition": int(numpy.argmax(spread)),
            "trimmed_worst_v": float(residual[numpy.argmax(abs(residual))])}


# --- runs ----------------------------------------------------------------------------------------

def window(f_inj):
    return START, BEATS * BEAT / f_inj


def steering_level(log):
    """VDN - VDP at the operating point, from the bench's log."""
    found = ngspice.values(log)
    if "dc_vd" not in found:
        raise measure.MeasureError("the trim bench printed no operating-point level (dc_vd)")
    return found["dc_vd"]


def mean_level(path, f_inj):
    """VDN - VDP averaged over the whole beats of the window, from a pd_trim waveform file."""
    waves = measure.read_table(path)
    start, length = window(f_inj)
    return loop_blocks.mean_over(waves["time"], waves["vd"], start, length)


def variant_header(text, temp=None, vdd=None):
    """A kit header with its temperature or supply changed. Each must be set by exactly one line."""
    for value, pattern, name in ((temp, TEMP_LINE, ".temp"), (vdd, VDD_LINE, ".param vdd")):
        if value is None:
            continue
        if len(pattern.findall(text)) != 1:
            raise decks.BenchError(f"the header needs exactly one {name} line")
        text = pattern.sub(f".temp {value}" if name == ".temp" else f".param vdd={value}", text)
    return text


class Trim:
    """Runs the trim bench at one setup, two runs at a time."""

    def __init__(self, runner, amplitude=AMPLITUDE):
        self.runner = runner
        self.f_inj = runner.setup.f_inj
        self.amplitude = amplitude

    def level(self, code, header=None, label="", beat=True):
        """The beat's mean level (None without BEAT, where the transient is cut short) and the steering's
        operating-point level at CODE."""
        start, length = window(self.f_inj)
        stop = start + length + MARGIN if beat else SHORT
        overrides = {"finj": self.f_inj, "amp": self.amplitude, "ocode": code, "tstop": stop}
        folder, log = self.runner.run_block(f"{label}code{code:02d}", BENCH, overrides, header=header)
        return mean_level(folder / WAVES, self.f_inj) if beat else None, steering_level(log)

    def levels(self, codes, header=None, label=""):
        """Two curves over CODES, {code: level}: the beat's and the steering's."""
        with ThreadPoolExecutor(2) as pool:
            found = dict(zip(codes, pool.map(lambda code: self.level(code, header, label), codes)))
        return ({code: pair[0] for code, pair in found.items()}, {code: pair[1] for code, pair in found.items()})

    def header(self, name, text):
        path = self.runner.setup.work / f"header_{name}.spice"
        path.write_text(text)
        return path

    def drift(self, base):
        """Change of the shift at codes 0 and 31 from BASE (the setup's own shifts) at each temperature
        and supply of DRIFT."""
        text = self.runner.setup.header.read_text()
        found = {}
        for name, change in DRIFT.items():
            header = self.header(name, variant_header(text, **change))
            shifts = curve_figures(self.levels((0, TOP), header, f"{name}_")[0])["shift_v"]
            found[name] = {code: shifts[code] - base[code] for code in (0, TOP)}
        return found

    def sample(self, seed):
        header = self.header(f"seed{seed}", model_bench.mismatch_header(self.runner.setup.header.read_text(), seed))
        return {code: self.level(code, header, f"seed{seed}_", beat=code in (0, MIDDLE, TOP))
                for code in (0, *SINGLE_BITS, TOP)}

    def mismatch(self, seeds=SEEDS, log=print):
        with ThreadPoolExecutor(2) as pool:
            rows = list(pool.map(self.sample, range(1, seeds + 1)))
        repeat = self.level(MIDDLE, self.runner.setup.work / "header_seed1.spice", "seed1_repeat_")
        if repeat != rows[0][MIDDLE]:
            raise measure.MeasureError(f"seed 1 gave {rows[0][MIDDLE]} and then {repeat} at code 16: "
                                       f"mismatch draws are not repeatable")
        samples = []
        for seed, levels in enumerate(rows, start=1):
            beat = {code: levels[code][0] for code in (0, MIDDLE, TOP)}
            figures = sample_figures(beat, {code: pair[1] for code, pair in levels.items()})
            log(f"seed {seed:2d}: offset {figures['center_v'] * 1e3:+7.3f} mV, step {figures['step_v'] * 1e3:.4f} mV, "
                f"worst DNL {figures['worst_dnl']:+.3f} at {figures['worst_transition']} to "
                f"{figures['worst_transition'] + 1}")
            samples.append(figures)
        return mismatch_statistics(samples)


# --- command line --------------------------------------------------------------------------------

def report(figures):
    lines = [f"step_mv = {figures['step_v'] * 1e3:.4f}", f"offset_mv = {figures['center_v'] * 1e3:.4f}"]
    lines += [f"shift_{code:02d}_mv = {shift * 1e3:+.4f}" for code, shift in figures["shift_v"].items()]
    if figures["worst_transition"] is not None:
        lines.append(f"dnl_worst = {figures['worst_dnl']:+.4f} (code {figures['worst_transition']} "
                     f"to {figures['worst_transition'] + 1})")
    return lines


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("pd_trim", "The PD's offset trim at one corner: curve, drift and mismatch.")
    parser.add_argument("--codes", choices=("ends", "all"), default="ends",
                        help="codes 0, 15, 16 and 31, or all 32")
    parser.add_argument("--drift", action="store_true", help="also codes 0 and 31 at -20 and 85 C, 1.14 and 1.26 V")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--amp", type=float, default=AMPLITUDE, help="tank amplitude a side, zero to peak, V")
    options = parser.parse_args(argv)
    if options.samples == 1 or options.samples < 0:
        parser.error("--samples must be 0 or at least 2")
    try:
        setup = decks.setup_from(options, environ, "pd_trim", default_fout=11)
        log = decks.logger(setup.work / "pd_trim.log")
        trim = Trim(decks.Runner(setup, log), options.amp)
        beat, steering = trim.levels(range(CODES) if options.codes == "all" else ENDS)
        curve = curve_figures(beat)
        alone = curve_figures(steering)
        lines = report(curve)
        lines += [f"steering_step_mv = {alone['step_v'] * 1e3:.4f}",
                  f"beat_to_steering = {curve['step_v'] / alone['step_v']:.4f}",
                  f"steering_dnl_worst = {alone['worst_dnl']:+.4f} (code {alone['worst_transition']} "
                  f"to {alone['worst_transition'] + 1})"]
        if options.drift:
            for name, shifts in trim.drift(curve["shift_v"]).items():
                lines += [f"drift_{name}_{code:02d}_mv = {shifts[code] * 1e3:+.4f}" for code in (0, TOP)]
        if options.samples:
            for name, value in trim.mismatch(options.samples, log).items():
                lines.append(f"{name[:-2]}_mv = {value * 1e3:.4f}" if name.endswith("_v") else f"{name} = {value:g}")
        log(f"pd_trim: {trim.runner.count} runs, {trim.runner.cpu:.0f} CPU-seconds in ngspice")
    except (decks.BenchError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"pd_trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
