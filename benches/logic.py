import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402

VDD = 1.2
LSB = 0.5e-3
WORKERS = 2
OUTPUTS = ("sh", "cclk", "half", "done", "g16", "t5", "t4", "t3", "t2", "t1", "t0")
BITS = ("t5", "t4", "t3", "t2", "t1", "t0")
RECORD = ("code", "t_done", "dones", "half_end", "sh_end", "off_rail", "g16_early", "g16_rise", "g16_fall",
          "code_moves")
RESET_SOURCES = ("benches/zifamp_cal_reset_tb.sv", "rtl/zifamp_cal.sv")
RESET_SAMPLES = 167
RESET_DECISIONS = 9

# en rises at 1 us; done follows 20 wait cycles, six decisions of 3 cycles and one to close
EN_RISE = 1e-6
DONE_AFTER = (19.0e-6, 19.6e-6)
CYCLE = 500e-9

# en dropped and raised again: in the third decision while sh is high and before its strobe, and in the
# fourth while cclk is high
TIMING = {
    "plain": dict(en_drop=1, en_again=2, stop=22e-6),
    "drop_sh": dict(en_drop=15.2e-6, en_again=17.0e-6, stop=41e-6),
    "drop_cclk": dict(en_drop=17.1e-6, en_again=18.5e-6, stop=40e-6),
    "highgain_cal": dict(en_drop=1, en_again=2, highgain_on=0.5e-6, highgain_off=1, stop=22e-6),
    "highgain_after": dict(en_drop=1, en_again=2, highgain_on=22.1e-6, highgain_off=23.6e-6, stop=24.5e-6),
}
# g16 is a register loaded on the rising clk edge, so it follows highgain or done within one cycle
FOLLOW = CYCLE + 20e-9


def expected_code(offset_lsb):
    """Signed code that the search must end on for an offset in LSB, or None where +0 and -0 both hold.

    The trim must oppose the offset, so a positive offset takes the magnitude to trimp (t5 low), which
    the code reads as positive. The half-LSB cell makes the search round, and the range ends at 31.
    """
    magnitude = min(31, math.floor(abs(offset_lsb) + 0.5))
    if magnitude == 0:
        return None
    return magnitude if offset_lsb > 0 else -magnitude


def cases():
    """(name, offset in LSB, kind) for every planted offset; kind is a key of TIMING."""
    found = [("zero", 0.0, "plain")]
    for offset in (0.3, 2.2, 5.7, 9.1, 13.4, 17.8, 22.6, 27.3):
        found += [(f"range_{offset:+.1f}", offset, "plain"), (f"range_{-offset:+.1f}", -offset, "plain")]
    for boundary in range(31):
        for side in (-0.1, 0.1):
            offset = round(boundary + 0.5 + side, 1)
            found += [(f"round_{offset:+.1f}", offset, "plain"), (f"round_{-offset:+.1f}", -offset, "plain")]
    for offset in (31.0, 31.4, 35.0):
        found += [(f"end_{offset:+.1f}", offset, "plain"), (f"end_{-offset:+.1f}", -offset, "plain")]
    for kind in ("drop_sh", "drop_cclk"):
        for offset in (7.3, -19.8):
            found.append((f"{kind}_{offset:+.1f}", offset, kind))
    for offset in (5.7, -22.6, 12.6, -0.7):
        found.append((f"highgain_cal_{offset:+.1f}", offset, "highgain_cal"))
    for offset in (9.1, -27.3):
        found.append((f"highgain_after_{offset:+.1f}", offset, "highgain_after"))
    return found


def case_deck(offset_lsb, kind):
    params = cosim.read_params(ROOT / "model/nominal.inc")
    params["zm_vos"] = f"{offset_lsb * LSB:.6g}"
    timing = dict(TIMING[kind])
    stop = timing.pop("stop")
    level = VDD / 2
    lines = [
        "zifamp calibration logic around the model, one case",
        cosim.circuit(params, VDD, **timing),
        ".control",
        f"tran 10n {stop}",
        f"meas tran t_done when v(done) = {level} rise=1",
        f"let up = v(done) gt {level}",
        "let n = length(up) - 1",
        "let m = n - 1",
        "let dones = mean(up[1,n] gt up[0,m]) * n",
        cosim.CODE,
        "let half_end = v(half)[last]",
        "let sh_end = v(sh)[last]",
        "let off_rail = 0",
    ]
    for name in OUTPUTS:
        lines.append(f"let off_rail = off_rail + (v({name})[last] gt {0.1 * VDD}) * (v({name})[last] lt {0.9 * VDD})")
    # a measure that finds no edge keeps the value set before it
    lines += [
        "let g16_early = 0",
        "let g16_rise = 0",
        "let g16_fall = 0",
        "meas tran g16_early max v(g16) from=0 to=$&t_done",
        f"meas tran g16_rise when v(g16) = {level} rise=1",
        f"meas tran g16_fall when v(g16) = {level} fall=1",
        "let code_moves = 0",
        "let held_from = t_done + 20n",
    ]
    for name in BITS:
        lines += [f"meas tran high_{name} max v({name}) from=$&held_from to={stop}",
                  f"meas tran low_{name} min v({name}) from=$&held_from to={stop}",
                  f"let code_moves = code_moves + ((high_{name} - low_{name}) gt {level})"]
    lines += [
        "echo \"case 0 code $&code t_done $&t_done dones $&dones half_end $&half_end sh_end $&sh_end"
        " off_rail $&off_rail g16_early $&g16_early g16_rise $&g16_rise g16_fall $&g16_fall"
        " code_moves $&code_moves\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judge(name, offset_lsb, kind, record):
    """Checks of one case as (name, passed, detail)."""
    if record is None:
        return [(f"{name} runs", False, "no readable record")]
    timing = TIMING[kind]
    expected = expected_code(offset_lsb)
    code = int(record["code"])
    restart = kind.startswith("drop")
    start = timing["en_again"] if restart else EN_RISE
    t_done = record["t_done"]
    done_after = t_done - start
    checks = [
        (f"{name} code", code == expected if expected is not None else code == 0,
         f"expected {'+-0' if expected is None else expected}, got {code}"),
        (f"{name} done time", DONE_AFTER[0] <= done_after <= DONE_AFTER[1],
         f"done {done_after * 1e6:.3f} us after en, expected {DONE_AFTER[0] * 1e6:.1f} to {DONE_AFTER[1] * 1e6:.1f}"),
        (f"{name} half and sh low at the end", max(record["half_end"], record["sh_end"]) < VDD / 2,
         f"half {record['half_end']:.3g} V, sh {record['sh_end']:.3g} V"),
        (f"{name} outputs at a rail at the end", record["off_rail"] == 0,
         f"{record['off_rail']:.0f} outputs between 10 and 90 % of vdd"),
        (f"{name} code held after done", record["code_moves"] == 0,
         f"{record['code_moves']:.0f} code bits moved after done"),
        (f"{name} g16 low until done", record["g16_early"] < VDD / 2,
         f"g16 up to {record['g16_early']:.3g} V before done"),
    ]
    if restart:
        checks.append((f"{name} done rises only after the restart",
                       record["dones"] == 1 and t_done > timing["en_again"],
                       f"{record['dones']:.0f} rising edges, first at {t_done * 1e6:.3f} us"))
    else:
        checks.append((f"{name} done rises once", record["dones"] == 1, f"{record['dones']:.0f} rising edges"))

    rise, fall = record["g16_rise"], record["g16_fall"]
    if kind == "highgain_cal":
        checks.append((f"{name} g16 follows done", t_done < rise <= t_done + FOLLOW and fall == 0,
                       f"g16 rises {(rise - t_done) * 1e9:.0f} ns after done, falls at {fall * 1e6:.3f} us"))
    elif kind == "highgain_after":
        on, off = timing["highgain_on"], timing["highgain_off"]
        checks += [
            (f"{name} g16 follows highgain up", on < rise <= on + FOLLOW,
             f"g16 rises {(rise - on) * 1e9:.0f} ns after highgain"),
            (f"{name} g16 follows highgain down", off < fall <= off + FOLLOW,
             f"g16 falls {(fall - off) * 1e9:.0f} ns after highgain"),
        ]
    else:
        checks.append((f"{name} g16 stays low", rise == 0, f"g16 rises at {rise * 1e6:.3f} us"))
    return checks


def run_case(folder, index, case):
    name, offset_lsb, kind = case
    try:
        found = cosim.records(cosim.run(case_deck(offset_lsb, kind), folder, 120, f"case_{index:03d}"), "case",
                              RECORD)
    except ValueError:
        found = []
    return judge(name, offset_lsb, kind, found[0] if len(found) == 1 else None)


def reset_test(folder):
    """Icarus reset test: unknown output bits, counted over every sample; a short or missing report fails."""
    binary = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in RESET_SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60, check=True)
    (folder / "reset_tb.log").write_text(result.stdout)
    return parse_reset(result.stdout)


def parse_reset(text):
    """Unknown output bits; the run must have taken every sample, made every decision and raised done once."""
    counts = {}
    for name in ("decisions", "done_rises", "samples", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"reset test printed no single {name} line")
        counts[name] = int(found[0])
    if counts["samples"] != RESET_SAMPLES:
        raise ValueError(f"reset test took {counts['samples']} samples, not {RESET_SAMPLES}")
    if counts["decisions"] != RESET_DECISIONS:
        raise ValueError(f"reset test saw {counts['decisions']} decisions, not {RESET_DECISIONS}")
    if counts["done_rises"] != 1:
        raise ValueError(f"done rose {counts['done_rises']} times in the reset test, not once")
    return counts["unknown_outputs"]


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(folder)

    work = cosim.prepare(folder / "cases")
    all_cases = cases()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda item: run_case(work, *item), enumerate(all_cases)))

    failures = 0
    for checks in results:
        for name, passed, detail in checks:
            print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})")
            failures += not passed
    print(f"checks = {sum(len(checks) for checks in results)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
