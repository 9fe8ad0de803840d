"""Bench model: the block runs at one corner and band, then the behavioural model's figures."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from ilfq import bands, decks, loop_blocks, measure, model, ngspice, pd_sweep, tank

SEEDS = 30
OFFSET_START = 3e-9
BEAT_CYCLES = 4
KELVIN = 273.15
FIGURES = "model_figures.txt"
MISMATCH = re.compile(r"(?im)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$")
SEED = re.compile(r"(?i)\bseed\s*=\s*\d+")


def mismatch_header(text, seed):
    """The header with every kit section that has a mismatch variant switched to it, drawn with SEED."""
    switched, count = MISMATCH.subn(lambda found: f"{found[1]}{found[2]}_mismatch", text)
    if not re.search(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+\w+_mismatch\s*$", switched):
        raise decks.BenchError("the header has no LV MOS section to draw mismatch from")
    if SEED.search(switched):
        return SEED.sub(f"seed={seed}", switched)
    return switched + f".option seed={seed}\n"


# --- block runs ------------------------------------------------------------------------------------

def path_figures(runner, code, replica_current, f_inj):
    """The path from the PD output to VCTRL through the top level, as VCTRL per volt of ideal PD output
    (normalised to the PD node's lowest-frequency impedance), and what it says about the PD node."""
    folder, _ = runner.run_block("path", "model_path.sp", {"code": code, "iavg": replica_current}, top=True)
    table = loop_blocks.read_sweep(folder / "model_path.txt")
    frequency = table["frequency"]
    drive = table["vdre"] + 1j * table["vdim"]
    control = table["vcre"] + 1j * table["vcim"]
    filtered = table["vfre"] + 1j * table["vfim"]
    if drive[0].real <= 0:
        raise measure.MeasureError("the PD output's impedance at the lowest frequency is not a resistance")
    ripple = numpy.interp(numpy.log(f_inj), numpy.log(frequency), numpy.log(abs(control / drive)))
    return {"frequency": frequency, "path": control / drive[0], "pd_pole_hz": loop_blocks.corner_frequency(frequency, drive),
            "lpf_pole_hz": loop_blocks.corner_frequency(frequency, filtered / drive),
            "pd_load_ohm": float(drive[0].real), "ripple_transfer": float(numpy.exp(ripple))}


def ota_figures(runner):
    folder, log = runner.run_block("ota", "ota_dc.sp", {})
    found = loop_blocks.ota_from(folder, log, runner.setup.vdd)
    _, log = runner.run_block("mirror", "ota_ac.sp", {})
    values = ngspice.values(log)
    if "mirror_pole_ghz" not in values:
        raise measure.MeasureError("the OTA's mirror bench printed no mirror_pole_ghz")
    found["mirror_pole_hz"] = values["mirror_pole_ghz"] * 1e9
    return found


def offset_sample(runner, seed, f_inj, amplitude):
    """PD and OTA offset of one mismatch sample, referred to VDN - VDP."""
    header = runner.setup.work / f"header_seed{seed}.spice"
    header.write_text(mismatch_header(runner.setup.header.read_text(), seed))
    folder, _ = runner.run_block(f"pd_offset_seed{seed}", "model_offset.sp", {"finj": f_inj, "amp": amplitude},
                                 header=header)
    wave = measure.read_table(folder / "pd_offset.txt")
    pd = loop_blocks.mean_over(wave["time"], wave["vd"], OFFSET_START, BEAT_CYCLES / f_inj)
    folder, _ = runner.run_block(f"ota_offset_seed{seed}", "model_ota_offset.sp", {}, header=header)
    sweep = loop_blocks.read_sweep(folder / "ota_offset.txt", first="v-sweep")
    # the held OTA carries no current at its input offset; referred to VDN - VDP the sign flips
    return pd, -2 * loop_blocks.zero_of(sweep["v-sweep"], sweep["iout"])


def offset_figures(runner, f_inj, amplitude, seeds=SEEDS):
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda seed: offset_sample(runner, seed, f_inj, amplitude), range(1, seeds + 1)))
    return {"samples": seeds} | loop_blocks.offset_statistics(rows)


def noise_figures(runner, replica_current, temperature):
    folder, log = runner.run_block("noise", "loop_noise.sp", {"iavg": replica_current})
    return loop_blocks.noise_from(folder, log, temperature, model.NOISE_OFFSET)


# --- the model at one corner and band ----------------------------------------------------------

def temperature_of(setup, environ):
    if environ.get("SIGNOFF_TEMP"):
        try:
            return float(environ["SIGNOFF_TEMP"]) + KELVIN
        except ValueError:
            raise decks.BenchError(f"SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} is not a number") from None
    if setup.corner not in ngspice.CORNERS:
        raise decks.BenchError(f"no temperature for corner {setup.corner!r}")
    return ngspice.CORNERS[setup.corner]["temp"] + KELVIN


def block_runs(setup, log, temperature, code=None):
    """Every block run of the model at the setup's corner and band (and band CODE, the band table's if
    not given), as the model's loop."""
    runner = decks.Runner(setup, log)
    f_inj = setup.f_inj
    if code is None:
        code = bands.start_code(setup.fout_ghz, bands.read_bands())
    log(f"model: {setup.corner}, VDD {setup.vdd:g} V, {setup.fout_ghz:g} GHz, code {code}")

    oscillator = tank.tank_figures(runner, code, f_inj, log=log)
    amplitude = oscillator["amplitude_v"] / 2
    detector = pd_sweep.pd_sweep(runner, f_inj, amplitude, log=log)
    path = path_figures(runner, code, detector["replica_current_a"], f_inj)
    transconductor = ota_figures(runner)
    offsets = offset_figures(runner, f_inj, amplitude)
    noise = noise_figures(runner, detector["replica_current_a"], temperature)
    log(f"model: {runner.count} runs, {runner.cpu:.0f} CPU-seconds in ngspice")

    gm = transconductor["gm_ms"] * 1e-3
    loop = model.Loop(
        f_out=setup.fout_ghz * 1e9, temperature=temperature,
        f0=oscillator["f0_hz"], r_p=oscillator["r_p_ohm"], q=oscillator["q"], amplitude=oscillator["amplitude_v"],
        noise_factor=oscillator["noise_factor"], z3=oscillator["z3_ohm"], z5=oscillator["z5_ohm"],
        control=numpy.asarray(oscillator["control_v"]), frequency=numpy.asarray(oscillator["frequency_hz"]),
        c_varactor=oscillator["c_vctrl_f"],
        i3=detector["i3_a"], i4=detector["i4_a"], i5=detector["i5_a"],
        injected=numpy.asarray(detector["injected_a"]), tank_voltage=numpy.asarray(detector["tank_v"]),
        injector_noise=detector["injector_noise_a2_hz"], replica_noise=detector["replica_noise_a2_hz"],
        replica_i4=detector["replica_i4_a"],
        pd_theta=numpy.radians(detector["theta_deg"]), pd_output=numpy.asarray(detector["vd_v"]),
        in_phase=numpy.radians(detector["in_phase_deg"]), k_pd=detector["kpd_v_per_rad"],
        kick3=detector["kick3_a"], kick5=detector["kick5_a"], ripple=detector["ripple_v"],
        ripple_transfer=path["ripple_transfer"],
        path_frequency=path["frequency"], path=path["path"], pd_pole=path["pd_pole_hz"],
        ota_input=transconductor["input_v"], ota_current=transconductor["current_a"], v_mid=setup.vdd / 2,
        r_out=transconductor["dc_gain"] / gm, mirror_pole=transconductor["mirror_pole_hz"],
        c_ota=transconductor["c_vctrl_devices_ff"] * 1e-15, r_zero=transconductor["r_zero_ohm"],
        c_loop=transconductor["c_loop_pf"] * 1e-12,
        control_low=transconductor["swing_low_v"], control_high=transconductor["swing_high_v"],
        offset_sigma=offsets["sigma_v"], ftl_noise=noise["noise_nv_per_rthz"] * 1e-9,
    )
    blocks = {
        "code": code,
        "f0_ghz": oscillator["f0_hz"] / 1e9,
        "tank_q": oscillator["q"],
        "swing_mv": 1e3 * oscillator["amplitude_v"],
        "noise_factor": oscillator["noise_factor"],
        "i4_ua": 1e6 * detector["i4_a"],
        "vpk_mv": 1e3 * detector["vpk_v"],
        "null_error_deg": (detector["pd_null_deg"] - detector["in_phase_deg"] + 180) % 360 - 180,
        "pd_pole_mhz": path["pd_pole_hz"] / 1e6,
        "lpf_pole_mhz": path["lpf_pole_hz"] / 1e6,
        "ota_gm_ms": transconductor["gm_ms"],
        "ota_dc_gain": transconductor["dc_gain"],
        "ota_balance_v": transconductor["balance_v"],
        "offset_mean_mv": 1e3 * offsets["mean_v"],
        "offset_sigma_mv": 1e3 * offsets["sigma_v"],
        "ftl_noise_nv_rthz": noise["noise_nv_per_rthz"],
        "block_runs": runner.count,
        "cpu_minutes": runner.cpu / 60,
    }
    return loop, blocks


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("model", "Block runs at one corner and band, then the model's figures.")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "model")
        log = decks.logger(setup.work / "model.log")
        loop, blocks = block_runs(setup, log, temperature_of(setup, environ))
        found, notes = model.figures(loop)
    except (decks.BenchError, ngspice.SimulationError, measure.MeasureError, model.ModelError, bands.BandError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for note in notes:
        log(f"model: {note}")
    found["model_cpu_s"] = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    text = "".join(f"{name} = {value:.6g}\n" for name, value in (found | blocks).items())
    # kept beside the runs too, where the datasheet's plots read every point of a sign-off run
    (setup.work / FIGURES).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
