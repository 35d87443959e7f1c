import csv
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

DRAWS = 1000
WORKERS = 2
STEPS = ("step0", "step1", "step2", "step3", "step4")
RECORD = ("vos_pre", "vos_cal", "code", "t_done")

# strobe gain of the model against the input short's resistance, from which each draw takes its ron
GAIN_RONS = (2, 5, 10, 20, 40, 80, 160, 320, 640)
GAIN_PLANT = 1e-3

# the search, from en at 1 us: done near 20.3 us, then the loop closes
T_PRE = 5e-6
T_STOP = 21e-6
T_CAL = 20.9e-6


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lower = str(text).lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def read_spreads(path):
    spreads = json.loads(Path(path).read_text())
    for name in ("vos_pre_sigma_v", "comp_vos_sigma_v", "step_sigma_lsb", "stephalf_sigma_lsb", "strobe_gain",
                 "strobe_gain_sigma"):
        if name not in spreads:
            raise ValueError(f"{path} has no {name}")
    if len(spreads["step_sigma_lsb"]) != len(STEPS):
        raise ValueError(f"{path} needs {len(STEPS)} step spreads")
    if spreads["strobe_gain"] <= 0:
        raise ValueError(f"{path} has a strobe gain of {spreads['strobe_gain']}")
    return spreads


def draw(spreads, params, count, seed):
    """Normal draws of the pre-trim offset, comparator offset, bit steps, half step and strobe gain."""
    rng = np.random.default_rng(seed)
    draws = {
        "vos": rng.normal(0, spreads["vos_pre_sigma_v"], count),
        "comp_vos": rng.normal(0, spreads["comp_vos_sigma_v"], count),
        "stephalf": spice_number(params["zm_stephalf"]) + rng.normal(0, spreads["stephalf_sigma_lsb"], count),
        "gain": rng.normal(spreads["strobe_gain"], spreads["strobe_gain_sigma"], count),
    }
    for step, sigma in zip(STEPS, spreads["step_sigma_lsb"]):
        draws[step] = spice_number(params["zm_" + step]) + rng.normal(0, sigma, count)
    return draws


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


def gain_deck(params, ron, vdd, vicm, temp):
    """Strobe gain of the model: a planted offset, code 0, sh raised for 750 ns as in a decision."""
    values = dict(params, zm_vos=GAIN_PLANT, zm_comp_vos=0, zm_ron=ron)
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
        "Xdut vdd 0 vdd 0 vcmref inp inn outp outn sh z z z z z z z z q zifamp_model",
        "CLp outp 0 1p",
        "CLn outn 0 1p",
        ".control",
        "tran 5n 1.75u",
        "let vout = v(outp) - v(outn)",
        "meas tran before find vout at=0.99u",
        "meas tran strobe find vout at=1.75u",
        f"let gain = abs(strobe - before) / {GAIN_PLANT}",
        f"echo \"gain 0 ron {ron} gain $&gain\"",
        ".endc",
        ".end",
        "",
    ])


def draw_deck(params, vdd, vicm, temp):
    return "\n".join([
        "zifamp model calibration, one draw",
        cosim.circuit(params, vdd, vicm, temp),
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
    curve = [one(gain_deck(params, ron, vdd, vicm, temp), work, f"ron_{ron}", "gain", ("ron", "gain"))
             for ron in GAIN_RONS]

    draws = draw(spreads, params, draws_count, [2026, seed])
    draws["ron"] = ron_for_gain(draws["gain"], [row["ron"] for row in curve], [row["gain"] for row in curve])

    work = cosim.prepare(folder / "population")

    def run_draw(index):
        values = dict(params)
        for name in ("vos", "comp_vos", "ron", "stephalf") + STEPS:
            values["zm_" + name] = f"{draws[name][index]:.6g}"
        return one(draw_deck(values, vdd, vicm, temp), work, f"draw_{index:04d}", "draw", RECORD)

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
