"""Design point of the tracking loop on the model: the budget's factors swept about the present cells'
loop at tt, slow and fast, 10 and 12 GHz, each with the offset trimmed and its residual at 4 sigma."""

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ilfq import decks, model, model_bench, ngspice, sweeps

ROOT = ngspice.ROOT
CORNERS = ("tt", "slow", "fast")
FOUTS = (10.0, 12.0)
HORIZON = 300e-9
PULL_IN_LIMIT = 150e-9
MARGIN_LOCKED = 50.0
MARGIN_FREE = 40.0
K_P_LIMIT = 180e6


class DesignError(ValueError):
    pass


# --- the loop's small-signal path from its state equations --------------------------------------------

def state_path(loop, frequency):
    """VCTRL per volt at the PD's ideal output, from the elements that the state equations use: the PD
    output pole, the pair's gm, half its current straight and half through the mirror pole, and the
    VCTRL node's capacitance against R_Z in series with C_L and the OTA's output resistance."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gm = model.ota_gm(loop)
    pd = 1 / (1 + s / (2 * math.pi * loop.pd_pole))
    mirror = 1 / (1 + s / (2 * math.pi * loop.mirror_pole))
    current = loop.sign * gm * pd * (1 + mirror) / 2
    branch = s * loop.c_loop / (1 + s * loop.r_zero * loop.c_loop)
    admittance = 1 / loop.r_out + s * (loop.c_varactor + loop.c_ota) + branch
    return current / admittance


def path_agreement(loop, top=1e9):
    """The largest gap in dB and in degrees between the measured path and state_path up to TOP Hz."""
    chosen = loop.path_frequency <= top
    frequency = loop.path_frequency[chosen]
    measured, built = loop.path[chosen], state_path(loop, frequency)
    gap = np.abs(20 * np.log10(np.abs(built / measured)))
    angle = np.abs(np.degrees(np.angle(built / measured)))
    return float(gap.max()), float(angle.max())


# --- a variant of the loop ------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Factors:
    """Changes to the measured loop: scales (1 keeps the measured value) and values (None keeps it)."""

    vpk: float = 1.0          # PD characteristic, its ripple with it
    f_l: float = 1.0          # injected current, and the injector's harmonics with it
    kvco: float = 1.0         # tuning curve's slope about the lock point
    gm: float = 1.0           # OTA transfer, A kept
    pd_pole: float = None     # Hz
    gain: float = None        # OTA DC gain A
    r_zero: float = None      # ohm
    c_loop: float = None      # F
    v_e: float = None         # rest error after trim at 4 sigma, V; None keeps the untrimmed 4 sigma offset
    centred: bool = False     # tuning curve moved so that mid-rail runs at f_out, as the band trim aims

    def label(self):
        parts = [f"{name}={value:.3g}" for name, value in dataclasses.asdict(self).items()
                 if value is not None and value is not False
                 and not (name in ("vpk", "f_l", "kvco", "gm") and value == 1.0)]
        return " ".join(parts) or "as built"


def variant(loop, factors):
    """The loop with FACTORS applied, its path rebuilt from the state equations' elements."""
    changes = {}
    if factors.vpk != 1.0:
        changes |= {"pd_output": loop.pd_output * factors.vpk, "k_pd": loop.k_pd * factors.vpk,
                    "ripple": loop.ripple * factors.vpk}
    if factors.f_l != 1.0:
        changes |= {"injected": loop.injected * factors.f_l, "i3": loop.i3 * factors.f_l,
                    "i4": loop.i4 * factors.f_l, "i5": loop.i5 * factors.f_l}
    frequency = loop.frequency
    if factors.centred:
        frequency = frequency * loop.f_out / model.free_running(loop, loop.v_mid)
    if factors.kvco != 1.0:
        centre = np.interp(model.lock_control(loop), loop.control, frequency)
        frequency = centre + factors.kvco * (frequency - centre)
    if frequency is not loop.frequency:
        changes["frequency"] = frequency
    if factors.gm != 1.0:
        changes |= {"ota_current": loop.ota_current * factors.gm, "r_out": loop.r_out / factors.gm}
    for name in ("pd_pole", "r_zero", "c_loop"):
        if getattr(factors, name) is not None:
            changes[name] = getattr(factors, name)
    built = dataclasses.replace(loop, **changes)
    if factors.gain is not None:
        built = dataclasses.replace(built, r_out=factors.gain / model.ota_gm(built))
    if factors.v_e is not None:
        built = dataclasses.replace(built, offset_sigma=factors.v_e / model.OFFSET_SIGMAS)
    return dataclasses.replace(built, path=state_path(built, built.path_frequency))


# --- trim and pull-in -----------------------------------------------------------------------------

def trimmed_offset(loop):
    """The offset at the PD output that puts the unlocked loop's rest at its locked VCTRL, as the offset
    trim does (within half a step, which the rest error carries)."""
    target = model.lock_control(loop)
    found = model.offset_for_rest(loop, target)
    if found is None:
        raise DesignError(f"no offset within +-0.2 V puts the rest at the locked VCTRL {target:.3f} V")
    return found


def pull_in_trimmed(loop, trim, offset=model.PULL_IN_OFFSET, horizon=HORIZON):
    """Lock times from the trimmed rest with the free-running frequency OFFSET above and below four
    times the tone, with the rest error at -4, 0 and +4 sigma (offset_sigma is the residual after trim).

    The tone is set against the trimmed rest, so a rest error that moves the rest away from the tone
    starts the loop 4 % beyond it. Returns (side, rest error, seconds or None) a start."""
    errors = (0.0, model.OFFSET_SIGMAS * loop.offset_sigma, -model.OFFSET_SIGMAS * loop.offset_sigma)
    starts = [(side, error) for side in (1, -1) for error in errors]
    f_rest = model.free_running(loop, model.rest(loop, trim))
    f_ref = np.array([f_rest / (1 + side * offset) for side, _ in starts])
    v_os = np.array([trim + error for _, error in starts])
    phases, _ = model.simulate(loop, f_ref, v_os, horizon)
    return [(side, error, seconds) for (side, error), seconds in zip(starts, model.lock_times(phases, f_ref))]


def evaluate(loop, horizon=HORIZON):
    """The design figures of a loop: pull-in from the trimmed rest, margins, K_P and the path's lag."""
    theta, _ = model.static_phase(loop)
    vctrl = model.lock_control(loop, theta)
    kvco = model.kvco(loop, vctrl)
    slope = abs(model.pd_slope(loop, theta))
    beat = model.PULL_IN_OFFSET * loop.f_out
    path = model.path_at(loop, beat)
    lag = -math.degrees(np.angle(path * loop.sign)) + 360 * beat / (2 * loop.f_inj)
    found = {
        "kvco_pct_v": 100 * kvco / loop.f_out,
        "gain": model.ota_gm(loop) * loop.r_out,
        "x_per_v": 100 * kvco / loop.f_out * model.ota_gm(loop) * loop.r_out / 100,
        "f_l_pct": 100 * model.f_lock(loop) / loop.f_out,
        "k_p_mhz": kvco * slope * abs(path) / 1e6,
        "lag_deg": lag,
        "leak_ns": 1e9 * model.leak_time(loop),
    }
    found["k_pct"] = found["f_l_pct"] + 100 * found["k_p_mhz"] * 1e6 / loop.f_out * math.cos(math.radians(lag))
    for name, injection in (("pm_lock_deg", True), ("pm_free_deg", False)):
        try:
            found[name], _ = model.phase_margin(loop, theta, vctrl, injection)
        except model.ModelError:
            found[name] = math.nan
    trim = trimmed_offset(loop)
    starts = pull_in_trimmed(loop, trim, horizon=horizon)
    times = [horizon if t is None else t for _, _, t in starts]
    found |= {"trim_mv": 1e3 * trim, "v_e_mv": 1e3 * model.OFFSET_SIGMAS * loop.offset_sigma,
              "pull_in_ns": 1e9 * max(times), "locked": sum(t is not None for _, _, t in starts),
              "starts": len(starts)}
    return found


def meets(found):
    """Whether a point meets the design targets: every start within 150 ns, K_P at most 180 MHz, and
    the margins in lock and free."""
    return (found["locked"] == found["starts"] and found["pull_in_ns"] <= PULL_IN_LIMIT * 1e9
            and found["k_p_mhz"] <= K_P_LIMIT / 1e6 and found["pm_lock_deg"] >= MARGIN_LOCKED
            and found["pm_free_deg"] >= MARGIN_FREE)


# --- the sweep -------------------------------------------------------------------------------------

COLUMNS = (("k_p_mhz", "K_P MHz", "{:6.0f}"), ("lag_deg", "lag deg", "{:6.0f}"), ("k_pct", "K %", "{:6.2f}"),
           ("x_per_v", "X /V", "{:5.1f}"), ("leak_ns", "leak ns", "{:6.0f}"), ("pm_lock_deg", "PM lock", "{:6.1f}"),
           ("pm_free_deg", "PM free", "{:6.1f}"), ("locked", "locked", "{:3d}"), ("pull_in_ns", "pull-in ns", "{:6.0f}"))


def line(label, found):
    cells = []
    for name, _, form in COLUMNS:
        value = found.get(name, math.nan)
        cells.append(form.format(value) if not (isinstance(value, float) and math.isnan(value)) else "   n/a")
    verdict = "meets" if meets(found) else "misses"
    return f"{label:44s} " + " ".join(cells) + f"  of {found['starts']}  {verdict}"


def header():
    return f"{'point':44s} " + " ".join(title for _, title, _ in COLUMNS) + "  starts  verdict"


def one_line(loop, label, factors, horizon=HORIZON):
    try:
        return line(f"{label} {factors.label()}", evaluate(variant(loop, factors), horizon))
    except (model.ModelError, DesignError) as error:
        return f"{label} {factors.label()}: {error}"


def sweep(loop, label, candidates, horizon=HORIZON, jobs=1):
    """One line a candidate of FACTORS on LOOP, JOBS processes at a time."""
    if jobs <= 1:
        return [one_line(loop, label, factors, horizon) for factors in candidates]
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(one_line, *zip(*[(loop, label, factors, horizon) for factors in candidates])))


def candidates(corner):
    """The swept points at CORNER: each factor alone about the present loop with the trim in place, then
    the grid about the chosen point, then that point with the OTA's gm following the corner as a tail
    set for VSG = VDD/2 would make it."""
    trimmed = dict(v_e=TRIMMED_V_E, centred=True)
    alone = [Factors(**trimmed)] + [Factors(**trimmed, **{name: value}) for name, value in ONE_FACTOR]
    grid = [Factors(**trimmed, pd_pole=CHOSEN_PD_POLE, r_zero=r_zero, c_loop=c_loop, vpk=vpk)
            for r_zero in GRID_R_ZERO for c_loop in GRID_C_LOOP for vpk in GRID_VPK]
    tracking = [Factors(**trimmed, pd_pole=CHOSEN_PD_POLE, r_zero=r_zero, c_loop=CHOSEN_C_LOOP,
                        gm=TRACKING_GM[corner]) for r_zero in GRID_R_ZERO]
    return [("each factor alone, trimmed", alone), ("grid about the chosen point", grid),
            ("gm following the corner", tracking)]


# Budget's factors: the offset trim's residual, then each lever on its own
TRIMMED_V_E = 2e-3
ONE_FACTOR = [("pd_pole", 1e9), ("pd_pole", 2e9), ("pd_pole", 3e9), ("vpk", 1.5), ("f_l", 2.0), ("kvco", 0.6),
              ("gain", 6.0), ("gain", 16.0), ("r_zero", 40.0), ("r_zero", 110.0), ("c_loop", 15e-12),
              ("c_loop", 60e-12)]
CHOSEN_PD_POLE = 2e9
CHOSEN_C_LOOP = 60e-12
GRID_R_ZERO = (35.0, 45.0)
GRID_C_LOOP = (45e-12, 60e-12, 80e-12)
GRID_VPK = (1.0, 1.3)
# gm against tt's for tails of about 0.33 and 1.6 mA at slow and fast against 0.8 mA, at the pair's
# present gm/ID (gm near I^0.7 in moderate inversion)
TRACKING_GM = {"tt": 1.0, "slow": 0.55, "fast": 1.6}


def loop_at(corner, fout_ghz, work, log):
    setup = decks.standalone(corner, fout_ghz, Path(work) / f"{corner}_{fout_ghz:g}ghz", "design_point")
    loop, _ = model_bench.block_runs(setup, log, ngspice.CORNERS[corner]["temp"] + model_bench.KELVIN)
    return loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.design_point", description=__doc__)
    parser.add_argument("--work", default="build/design_point")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record", help="write the table here, after the command line")
    options = parser.parse_args(argv)
    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)
    log = decks.logger(work / "design_point.log")
    points = [(corner, fout) for corner in CORNERS for fout in FOUTS]
    with ThreadPoolExecutor(min(options.jobs, 2)) as pool:
        loops = list(pool.map(lambda point: loop_at(*point, work, log), points))
    drawn = os.environ.get("ILFQ_EXTRACTED", "")
    lines = [f"Block runs on the extracted {', '.join(drawn.split(','))}, the other cells schematic."
             if drawn else "Block runs on the schematic of every cell.",
             "Every point has the offset trim's residual at 4 sigma, and the band trim's centring, unless it "
             "reads 'as built'. Pull-in from the trimmed rest with the free-running frequency 4 % above and "
             "below 4 f_inj, at rest errors of 0 and +-4 sigma (6 starts, 300 ns, printed as 300 if not locked)."]
    for (corner, fout), loop in zip(points, loops):
        gap, angle = path_agreement(loop)
        lines += ["", f"{corner} {fout:g} GHz: the state equations' path differs from the measured one by "
                      f"{gap:.1f} dB and {angle:.0f} deg at most up to 1 GHz", header()]
        for title, chosen in candidates(corner):
            lines.append(f"-- {title}")
            lines += sweep(loop, f"{corner:4s} {fout:4.1f}", chosen, jobs=options.jobs)
    text = "".join(entry + "\n" for entry in lines)
    if options.record:
        sweeps.write_record(options.record, "ilfq.design_point", sys.argv[1:] if argv is None else argv, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
