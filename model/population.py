import csv
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
from measure import STROBE_PLANT, strobe_gain  # noqa: E402

DRAWS = 1000
WORKERS = 2
STEPS = ("step0", "step1", "step2", "step3", "step4")
RECORD = ("vos_pre", "vos_cal", "code", "t_done")

# strobe gain of the model against the input short's resistance, from which each draw takes its ron
GAIN_RONS = (2, 5, 10, 20, 40, 80, 160, 320, 640)

# the search, from en at 1 us: done near 20.3 us, then the loop closes
T_PRE = 5e-6
T_STOP = 21e-6
T_CAL = 20.9e-6

# input noise: the ota's from its .noise fit, the comparator's a fresh value for each decision. Both run
# through the search alone, from just before its first trial code to just after its last decision, so
# that vos_pre and vos_cal read offsets, and the draws stay short. steps of 50 ns carry the noise far past
# the band of a 750 ns detection
NOISE_STEP = 50e-9
NOISE_START = 11.0e-6
NOISE_END = 20.3e-6
CLOCK_EDGE = 250e-9
CLOCK_PERIOD = 500e-9


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lower = str(text).lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def read_spreads(path):
    spreads = json.loads(Path(path).read_text())
    for name in ("vos_pre_sigma_v", "comp_vos_sigma_v", "lsb_sigma_v", "step_sigma_lsb", "stephalf_sigma_lsb",
                 "strobe_gain", "strobe_gain_sigma", "comp_noise_v"):
        if name not in spreads:
            raise ValueError(f"{path} has no {name}")
    if len(spreads["step_sigma_lsb"]) != len(STEPS):
        raise ValueError(f"{path} needs {len(STEPS)} step spreads")
    if spreads["strobe_gain"] <= 0:
        raise ValueError(f"{path} has a strobe gain of {spreads['strobe_gain']}")
    if spreads["comp_noise_v"] < 0:
        raise ValueError(f"{path} has a comparator noise of {spreads['comp_noise_v']}")
    return spreads


def draw(spreads, params, count, seed):
    """Normal draws of the pre-trim offset, comparator offset, lsb, bit steps, half step and strobe gain."""
    rng = np.random.default_rng(seed)
    draws = {
        "vos": rng.normal(0, spreads["vos_pre_sigma_v"], count),
        "comp_vos": rng.normal(0, spreads["comp_vos_sigma_v"], count),
        "lsb": spice_number(params["zm_lsb"]) + rng.normal(0, spreads["lsb_sigma_v"], count),
        "stephalf": spice_number(params["zm_stephalf"]) + rng.normal(0, spreads["stephalf_sigma_lsb"], count),
        "gain": rng.normal(spreads["strobe_gain"], spreads["strobe_gain_sigma"], count),
    }
    for step, sigma in zip(STEPS, spreads["step_sigma_lsb"]):
        draws[step] = spice_number(params["zm_" + step]) + rng.normal(0, sigma, count)
    if np.any(draws["lsb"] <= 0):
        raise ValueError("an lsb draw is not positive")
    return draws


def ota_noise(rng, vn, fcorner, step=NOISE_STEP, start=NOISE_START, end=NOISE_END):
    """Samples of vn^2 (1 + fcorner / f) from 0 to end, for a pwl that is 0 V outside start to end."""
    if vn < 0 or fcorner < 0 or step <= 0 or not 0 < start < end - step:
        raise ValueError(f"no noise with vn {vn}, corner {fcorner}, step {step}, from {start} to {end}")
    count = int(round(end / step)) + 1
    spectrum = np.fft.rfft(rng.normal(0, 1, count))
    frequency = np.fft.rfftfreq(count, step)
    frequency[0] = frequency[1]
    shaped = np.fft.irfft(spectrum * np.sqrt(1 + fcorner / frequency), count)
    # straight lines between independent samples of sigma have a one-sided density of 2 sigma^2 step
    values = shaped * vn / np.sqrt(2 * step)
    times = np.arange(count) * step
    inside = times >= start
    times = np.concatenate([[0.0, start - step], times[inside], [end + step]])
    values = np.concatenate([[0.0, 0.0], values[inside], [0.0]])
    return times, values


def decision_noise(rng, sigma, start=NOISE_START, end=NOISE_END):
    """A new normal value at each rising clock edge from start, held for the cycle, then 0 V after end."""
    if sigma < 0 or not 0 < start < end:
        raise ValueError(f"no noise with sigma {sigma} from {start} to {end}")
    edges = np.arange(CLOCK_EDGE, end, CLOCK_PERIOD)
    edges = edges[edges >= start]
    levels = rng.normal(0, sigma, len(edges))
    times, values = [0.0], [0.0]
    for edge, level in zip(edges, levels):
        times += [edge, edge + 1e-9]
        values += [values[-1], level]
    times += [end, end + 1e-9]
    values += [values[-1], 0.0]
    return np.array(times), np.array(values)


def pwl(name, node, times, values):
    points = [f"{t:.10g} {v:.4g}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def ron_for_gain(gains, curve_rons, curve_gains):
    """Input-short resistance that gives each strobe gain, interpolated in logs; the gain falls with ron."""
    curve_rons = np.asarray(curve_rons, float)
    curve_gains = np.asarray(curve_gains, float)
    if np.any(np.diff(curve_gains) >= 0):
        raise ValueError(f"strobe gain does not fall with ron: {curve_gains}")
    gains = np.asarray(gains, float)
    if np.any(gains > curve_gains[0]) or np.any(gains < curve_gains[-1]):
        raise ValueError(f"strobe gains {gains.min():.4g} to {gains.max():.4g} outside the model's "
                         f"{curve_gains[-1]:.4g} to {curve_gains[0]:.4g}")
    return np.exp(np.interp(np.log(gains), np.log(curve_gains[::-1]), np.log(curve_rons[::-1])))


def gain_deck(params, ron, plant, vdd, vicm, temp):
    """Output of the model at the strobe, 750 ns after sh rises with code 0, as in a decision, for an offset
    planted at the ota input; the deck of spreads.py takes the transistors' at the same instant."""
    values = dict(params, zm_vos=plant, zm_comp_vos=0, zm_ron=ron)
    return "\n".join([
        "zifamp model strobe gain",
        ".include " + str(cosim.ROOT / "model/zifamp_model.spice"),
        *(f".param {name} = {value}" for name, value in values.items()),
        f".param vdd = {vdd}",
        f".temp {temp}",
        "Vdd vdd 0 {vdd}",
        "Vcm vcmref 0 0.6",
        f"Vip mixp 0 {vicm}",
        f"Vin mixn 0 {vicm}",
        "Rsp mixp inp 100",
        "Rsn mixn inn 100",
        "Vsh sh 0 pwl(0 0 1u 0 1.001u {vdd})",
        "Vz z 0 0",
        "Xdut vdd 0 vdd 0 vcmref inp inn outp outn sh z z z z z z z z q z z zifamp_model",
        "CLp outp 0 1p",
        "CLn outn 0 1p",
        ".control",
        "tran 5n 1.75u",
        "let vout = v(outn) - v(outp)",
        "meas tran strobe find vout at=1.75u",
        f"echo \"gain 0 ron {ron} plant {plant} vout $&strobe\"",
        ".endc",
        ".end",
        "",
    ])


def gain_curve(params, work, vdd, vicm, temp):
    """The model's strobe gain at each ron, from both polarities of the planted offset."""
    curve = []
    for ron in GAIN_RONS:
        outputs = [one(gain_deck(params, ron, plant, vdd, vicm, temp), work, f"ron_{ron}_{name}", "gain",
                       ("ron", "plant", "vout"))["vout"]
                   for name, plant in (("plus", STROBE_PLANT), ("minus", -STROBE_PLANT))]
        curve.append(strobe_gain(outputs[0], outputs[1], STROBE_PLANT))
    return curve


def draw_deck(params, vdd, vicm, temp, noise=()):
    """One calibration; noise holds (source name, node, times, values) for each seeded noise source."""
    return "\n".join([
        "zifamp model calibration, one draw",
        cosim.circuit(params, vdd, vicm, temp, verilated=True),
        *(pwl(*source) for source in noise),
        ".control",
        f"tran 10n {T_STOP}",
        "let vd = v(xdut.gp) - v(xdut.gn)",
        f"meas tran vos_pre find vd at={T_PRE}",
        f"meas tran vos_cal find vd at={T_CAL}",
        f"meas tran t_done when v(done) = {vdd / 2} rise=1",
        cosim.CODE,
        "echo \"draw 0 vos_pre $&vos_pre vos_cal $&vos_cal code $&code t_done $&t_done\"",
        ".endc",
        ".end",
        "",
    ])


def summary(rows):
    """Largest |Vos| after calibration; every draw must have finished its search."""
    if not rows:
        raise ValueError("no draws")
    late = [row for row in rows if not 0 < row["t_done"] < T_CAL]
    if late:
        raise ValueError(f"{len(late)} draws did not finish before {T_CAL} s")
    return max(abs(row["vos_cal"]) for row in rows)


def one(deck, folder, name, tag, fields):
    found = cosim.records(cosim.run(deck, folder, 120, name), tag, fields)
    if len(found) != 1:
        raise ValueError(f"{folder / name}.sp printed {len(found)} records")
    return found[0]


def main(folder, draws_count=DRAWS):
    folder = Path(folder).resolve()
    params = cosim.read_params(folder / "model_params.inc")
    spreads = read_spreads(folder / "spreads.json")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vicm = float(os.environ.get("SIGNOFF_VICM", "0.25"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    # a nominal run has an empty seed; every corner then takes the same fixed draws
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    work = cosim.prepare(folder / "strobe_gain")
    curve = gain_curve(params, work, vdd, vicm, temp)

    draws = draw(spreads, params, draws_count, [2026, seed])
    draws["ron"] = ron_for_gain(draws["gain"], GAIN_RONS, curve)
    vn, fcorner = spice_number(params["zm_vn"]), spice_number(params["zm_fcorner"])

    work = cosim.prepare(folder / "population")

    def run_draw(index):
        values = dict(params)
        for name in ("vos", "comp_vos", "ron", "lsb", "stephalf") + STEPS:
            values["zm_" + name] = f"{draws[name][index]:.6g}"
        rng = np.random.default_rng([2026, seed, index])
        noise = [("Vota_noise", "zm_ota_noise", *ota_noise(rng, vn, fcorner)),
                 ("Vcomp_noise", "zm_comp_noise", *decision_noise(rng, spreads["comp_noise_v"]))]
        return one(draw_deck(values, vdd, vicm, temp, noise), work, f"draw_{index:04d}", "draw", RECORD)

    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(run_draw, range(draws_count)))
    worst = summary(rows)

    with open(folder / "population.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vos_pre_uv", "vos_cal_uv", "code"])
        for row in rows:
            writer.writerow([f"{row['vos_pre'] * 1e6:.3f}", f"{row['vos_cal'] * 1e6:.3f}", int(row["code"])])
    sigma = float(np.std([row["vos_cal"] for row in rows])) * 1e6
    print(f"draws = {len(rows)}")
    print(f"vos_cal_sigma_uv = {sigma:.4g}")
    print(f"vos_cal_max_uv = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
