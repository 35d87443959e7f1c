import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import cosim  # noqa: E402
import population  # noqa: E402
import tracking  # noqa: E402
from measure import MeasureError  # noqa: E402

WORKERS = 3
SEED = 2027

# record timing: en rises at 1 us and calibration is done near 20.25 us
T_TRACK = 22e-6
T_TONE = 21e-6
SETTLE_STOP = T_TRACK + 200e-6
WINDOW_M4 = 8e-6
QUIET_STOP = 2.2e-3
QUIET_FROM = 0.2e-3
HOLD_SPAN = 2e-3

STEP_LSB = 8
QUIET_SPAN = 20e-3
TONE_VPP = 1.0
TONE_HZ = (1e6, 1.0137e6)

SETTLE_DRAWS = 100
QUIET_DRAWS = 100
HOLD_DRAWS = 1

# the comparator's noise takes a fresh value at every clock edge, where tracking decisions start, and runs
# straight to the next one, so it adds no corners to the time step besides the clock's own
NOISE_EDGE = 250e-9

# the ota's noise as a pwl on the clock's 250 ns grid, whose corners fall on the clock's own restarts; it holds
# the fit's density up to 2 MHz, a quarter of the closed loop's band at gain 4
OTA_NOISE_STEP = 250e-9

FAST_STEP = "250n"
REFERENCE_STEP = "10n"

SAVE = ".save v(vdd) v(outp) v(outn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)\n"

# the clock is a digital source straight into the logic: the analog pulse's 1 ns edges cost four restarts of
# the time step a cycle and reach nothing else in the model
ANALOG_CLOCK = "Vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)\n"
ANALOG_BRIDGE = "Ain [clk en q highgain track rate1 rate0] [dclk den"
DIGITAL_CLOCK = "Aclock [dclk] clock_source\n.model clock_source d_source(input_file=\"{path}\")\n"
DIGITAL_BRIDGE = "Ain [en q highgain track rate1 rate0] [den"

# the record on the bench's own 250 ns grid, which every figure reads
CODE = """\
linearize v(vdd) v(outp) v(outn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
let level = v(vdd)[0] / 2
let magnitude = 16 * (v(t4) gt level) + 8 * (v(t3) gt level) + 4 * (v(t2) gt level)
let magnitude = magnitude + 2 * (v(t1) gt level) + (v(t0) gt level)
let code = (1 - 2 * (v(t5) gt level)) * magnitude
let vout = v(outp) - v(outn)
"""


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"the circuit has {text.count(old)} copies of {old.strip()!r}")
    return text.replace(old, new)


def clock_file(path, stop):
    """edges of the 2 MHz clock as in cosim.circuit, rising at 250 ns and every 500 ns after"""
    count = int(np.ceil((stop - 250e-9) / 250e-9)) + 2
    lines = ["0 0s"] + [f"{250e-9 * (k + 1):.9g} {'1s' if k % 2 == 0 else '0s'}" for k in range(count)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def comparator_noise(rng, sigma, start, end, edge=NOISE_EDGE):
    """a new normal value at every clock edge from start to end, straight lines between, 0 V outside"""
    if sigma < 0 or not 0 < start < end - edge:
        raise MeasureError(f"no noise with sigma {sigma} from {start} to {end}")
    edges = np.arange(np.ceil(start / edge) * edge, end, edge)
    values = rng.normal(0, sigma, len(edges))
    times = np.concatenate([[0.0, edges[0] - edge], edges, [edges[-1] + edge]])
    return times, np.concatenate([[0.0, 0.0], values, [0.0]])


def step_sources(vicm, size, at):
    """a differential step of size at the mixer, half on each side"""
    return (f"Vip mixp 0 pwl(0 {vicm} {at:.9g} {vicm} {at + 1e-9:.9g} {vicm + size / 2:.9g})\n"
            f"Vin mixn 0 pwl(0 {vicm} {at:.9g} {vicm} {at + 1e-9:.9g} {vicm - size / 2:.9g})\n")


def tone_sources(vicm, amplitude, frequency, at):
    """a differential sine of peak amplitude at the mixer from at"""
    return (f"Vip mixp 0 sin({vicm} {amplitude / 2:.9g} {frequency:.9g} {at:.9g})\n"
            f"Vin mixn 0 sin({vicm} {-amplitude / 2:.9g} {frequency:.9g} {at:.9g})\n")


def record_deck(values, corner, case, noise, clock=None):
    """one record of the model with the logic; clock names the digital clock file for the logic in Verilator,
    None keeps the analog clock and Icarus"""
    text = cosim.circuit(values, corner.vdd, corner.vicm, corner.temp, highgain_on=case["highgain_on"],
                         highgain_off=1, track_on=T_TRACK, track_off=1, rate=case["rate"],
                         verilated=clock is not None)
    quiet = "Vip mixp 0 {vicm}\nVin mixn 0 {vicm}\n"
    text = replace_once(text, quiet, case["sources"])
    text = replace_once(text, text[text.index(".save"):text.index("\n", text.index(".save")) + 1], SAVE)
    if clock is not None:
        text = replace_once(text, ANALOG_CLOCK, DIGITAL_CLOCK.format(path=clock))
        text = replace_once(text, ANALOG_BRIDGE, DIGITAL_BRIDGE)
    step = REFERENCE_STEP if clock is None else FAST_STEP
    return "\n".join([
        f"zifamp model tracking, {case['name']}",
        text,
        *(population.pwl(*source) for source in noise),
        ".control",
        f"tran {step} {case['stop']:.9g}",
        CODE,
        "wrdata record.dat code vout",
        ".endc",
        ".end",
        "",
    ])


def run_record(deck, folder):
    """run one record in a folder of its own and read its code and output"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {cosim.OSDI}\n")
    (folder / "record.dat").unlink(missing_ok=True)
    cosim.run(deck, folder, 900, "record")
    return tracking.read_record(folder / "record.dat")


def cases(params, corner):
    """every record: its name, length, rate, gain, sources and the figure that it reads"""
    rin = float(params["zm_rin"])
    lsb = float(params["zm_lsb"])
    gains = {"g4": tracking.pin_gain(rin, float(params["zm_rf"])),
             "g16": tracking.pin_gain(rin, float(params["zm_rf16"]))}
    steps = {tag: STEP_LSB * tracking.lsb_at_pins(lsb, rin, float(params[key]))
             for tag, key in (("g4", "zm_rf"), ("g16", "zm_rf16"))}
    found = []
    for tag, highgain_on in (("g4", 1), ("g16", 0.5e-6)):
        found.append(dict(name=f"settle_{tag}", record=len(found), draws=SETTLE_DRAWS, stop=SETTLE_STOP, rate=0,
                          highgain_on=highgain_on, gain=gains[tag], step=steps[tag],
                          sources=step_sources(corner.vicm, steps[tag], T_TRACK)))
    found.append(dict(name="quiet", record=len(found), draws=QUIET_DRAWS, stop=QUIET_STOP, rate=0, highgain_on=1,
                      gain=gains["g4"], sources="Vip mixp 0 {vicm}\nVin mixn 0 {vicm}\n"))
    amplitude = TONE_VPP / 2 / gains["g4"]
    for rate in (1, 3, 0):
        for frequency in TONE_HZ:
            found.append(dict(name=f"hold_m{4 ** (rate + 1)}_{frequency / 1e6:.4f}mhz", record=len(found),
                              draws=HOLD_DRAWS, stop=T_TRACK + HOLD_SPAN, rate=rate, highgain_on=1,
                              gain=gains["g4"], sources=tone_sources(corner.vicm, amplitude, frequency, T_TONE)))
    return found, gains, steps


def measure(case, times, columns):
    """the record's figure: residual at the pins, code changes or code excursion"""
    if case["name"].startswith("settle"):
        stop = case["stop"]
        return tracking.residual(times, columns["vout"], stop - WINDOW_M4, stop, case["gain"])
    if case["name"] == "quiet":
        _, sampled = tracking.codes(times, columns["code"], QUIET_FROM, case["stop"])
        return tracking.code_changes(sampled)
    _, before = tracking.codes(times, columns["code"], T_TONE - 1e-6, T_TONE)
    _, sampled = tracking.codes(times, columns["code"], T_TRACK, case["stop"])
    return tracking.excursion(sampled, before[-1])


def jobs(params, spread, corner, seed, only=None, limit=None):
    """(case, index, values, noise) for every draw of every record"""
    work = cosim.prepare(corner.dir / "strobe_gain")
    curve = population.gain_curve(params, work, corner.vdd, corner.vicm, corner.temp)
    found, gains, steps = cases(params, corner)
    vn = population.spice_number(params["zm_vn"])
    fcorner = population.spice_number(params["zm_fcorner"])
    listed = []
    for case in found:
        if only is not None and case["name"] not in only:
            continue
        count = case["draws"] if limit is None else min(limit, case["draws"])
        draws = population.draw(spread, params, count, [SEED, seed, case["record"]])
        draws["ron"] = population.ron_for_gain(draws["gain"], population.GAIN_RONS, curve)
        if case["name"] == "quiet":
            rng = np.random.default_rng([SEED, seed, case["record"], 1 << 20])
            draws["vos"] = rng.uniform(-QUIET_SPAN, QUIET_SPAN, count) / (1 + gains["g4"])
        if case["name"].startswith("hold"):
            draws["vos"] = np.zeros(count)
        for index in range(count):
            values = dict(params)
            for name in ("vos", "comp_vos", "ron", "lsb", "stephalf") + population.STEPS:
                values["zm_" + name] = f"{draws[name][index]:.6g}"
            rng = np.random.default_rng([SEED, seed, case["record"], index])
            noise = [("Vota_noise", "zm_ota_noise",
                      *population.ota_noise(rng, vn, fcorner, step=OTA_NOISE_STEP, start=population.NOISE_START,
                                            end=case["stop"])),
                     ("Vcomp_noise", "zm_comp_noise",
                      *comparator_noise(rng, spread["comp_noise_v"], population.NOISE_START, case["stop"]))]
            listed.append((case, index, values, noise))
    return listed, gains, steps


def write_plot(path, times, columns, gain, count=300):
    grid, (code, vout) = tracking.decimate(times, [columns["code"], columns["vout"]], count)
    with open(path, "w") as handle:
        handle.write("time code vout offset_pins\n")
        for t, c, v in zip(grid, code, vout):
            handle.write(f"{t:.6e} {int(round(c))} {v:.6e} {v / gain:.6e}\n")


def records(corner, params, spread):
    """every tracking record of the population at the corner, from the model bench's parameters and spreads"""
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    listed, gains, steps = jobs(params, spread, corner, seed)
    figure("track_gain_g4", gains["g4"])
    figure("track_gain_g16", gains["g16"])
    figure("track_step_g4_mv", steps["g4"] * 1e3)
    figure("track_step_g16_mv", steps["g16"] * 1e3)

    clocks = {}
    for case, _, _, _ in listed:
        if case["stop"] not in clocks:
            clocks[case["stop"]] = clock_file(corner.dir / f"clock_{len(clocks)}.txt", case["stop"])

    def run(job):
        case, index, values, noise = job
        folder = corner.dir / "track" / case["name"] / f"draw_{index:03d}"
        deck = record_deck(values, corner, case, noise, clocks[case["stop"]])
        times, columns = run_record(deck, folder)
        if case["name"] == "settle_g4" and index == 0:
            write_plot(corner.dir / "track_step.dat", times, columns, case["gain"])
        else:
            (folder / "record.dat").unlink()
        return case["name"], measure(case, times, columns)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, listed))

    by_name = {}
    for name, value in results:
        by_name.setdefault(name, []).append(value)
    for name in ("settle_g4", "settle_g16", "quiet"):
        if name not in by_name:
            raise MeasureError(f"no {name} records")
    figure("track_settle_draws", len(by_name["settle_g4"]))
    figure("track_settle_mv", tracking.worst(by_name["settle_g4"]) * 1e3)
    figure("track_settle_g16_draws", len(by_name["settle_g16"]))
    figure("track_settle_g16_mv", tracking.worst(by_name["settle_g16"]) * 1e3)
    figure("track_quiet_draws", len(by_name["quiet"]))
    figure("track_quiet_changes", tracking.worst(by_name["quiet"]))
    hold = [value for name, values in by_name.items() if name.startswith("hold_m16") or name.startswith("hold_m256")
            for value in values]
    hold_m4 = [value for name, values in by_name.items() if name.startswith("hold_m4_") for value in values]
    figure("track_hold_records", len(hold))
    figure("track_hold_lsb", tracking.worst(hold))
    figure("track_hold_m4_lsb", tracking.worst(hold_m4))


def compare(count):
    """the first draws of settle_g4 and one quiet draw at the analog clock and tran 10n against the bench's
    settings, from the parameter files that a model or track run left in SIGNOFF_DIR"""
    corner = blocks.Corner()
    params = cosim.read_params(corner.dir / "model_params.inc")
    spread = population.read_spreads(corner.dir / "spreads.json")
    listed, _, _ = jobs(params, spread, corner, 0, only=("settle_g4", "quiet"), limit=count)
    listed = [job for job in listed if job[0]["name"] == "settle_g4" or job[1] == 0]
    for case, index, values, noise in listed:
        rows = {}
        for label, clock in (("reference", None), ("fast", clock_file(corner.dir / "clock_compare.txt",
                                                                       case["stop"]))):
            start = time.time()
            folder = corner.dir / "compare" / case["name"] / f"draw_{index:03d}_{label}"
            times, columns = run_record(record_deck(values, corner, case, noise, clock), folder)
            _, sampled = tracking.codes(times, columns["code"], T_TRACK, case["stop"])
            rows[label] = (measure(case, times, columns), sampled, time.time() - start)
        differ = int(np.count_nonzero(rows["reference"][1] != rows["fast"][1]))
        print(f"compare {case['name']} {index} figure {rows['reference'][0]:.6g} {rows['fast'][0]:.6g} "
              f"cycles_differing {differ} wall_s {rows['reference'][2]:.1f} {rows['fast'][2]:.1f}", flush=True)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3 or sys.argv[1] != "--compare":
            sys.exit("usage: track.py --compare COUNT, in the SIGNOFF_DIR of a model bench run")
        compare(int(sys.argv[2]))
    except (MeasureError, tracking.TrackError, ValueError, RuntimeError) as error:
        print(f"track bench: {error}", file=sys.stderr)
        sys.exit(1)
