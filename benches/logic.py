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
RECORD = ("code", "t_done", "dones", "half_end", "sh_end", "low_max")
RESET_SOURCES = ("benches/zifamp_cal_reset_tb.sv", "rtl/zifamp_cal.sv")
RESET_SAMPLES = 39

# en rises at 1 us; done follows 20 wait cycles, six decisions of 3 cycles and one to close
EN_RISE = 1e-6
DONE_AFTER = (19.0e-6, 19.6e-6)

# en dropped in the fourth decision and raised again
EN_DROP = 15.2e-6
EN_AGAIN = 17.0e-6
LOW_WINDOW = (15.4e-6, 16.9e-6)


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
    """(name, offset in LSB, en dropped mid-search) for every planted offset."""
    found = [("zero", 0.0, False)]
    for offset in (0.3, 2.2, 5.7, 9.1, 13.4, 17.8, 22.6, 27.3):
        found += [(f"range_{offset:+.1f}", offset, False), (f"range_{-offset:+.1f}", -offset, False)]
    for boundary in range(31):
        for side in (-0.1, 0.1):
            offset = round(boundary + 0.5 + side, 1)
            found += [(f"round_{offset:+.1f}", offset, False), (f"round_{-offset:+.1f}", -offset, False)]
    for offset in (31.0, 31.4, 35.0):
        found += [(f"end_{offset:+.1f}", offset, False), (f"end_{-offset:+.1f}", -offset, False)]
    for offset in (7.3, -19.8):
        found.append((f"en_drop_{offset:+.1f}", offset, True))
    return found


def case_deck(offset_lsb, drop):
    params = cosim.read_params(ROOT / "model/nominal.inc")
    params["zm_vos"] = f"{offset_lsb * LSB:.6g}"
    timing = {"en_drop": EN_DROP, "en_again": EN_AGAIN} if drop else {}
    lines = [
        "zifamp calibration logic around the model, one case",
        cosim.circuit(params, VDD, **timing),
        ".control",
        f"tran 10n {41e-6 if drop else 22e-6}",
        f"meas tran t_done when v(done) = {VDD / 2} rise=1",
        f"let up = v(done) gt {VDD / 2}",
        "let n = length(up) - 1",
        "let m = n - 1",
        "let dones = mean(up[1,n] gt up[0,m]) * n",
        cosim.CODE,
        "let half_end = v(half)[last]",
        "let sh_end = v(sh)[last]",
        "let low_max = 0",
    ]
    if drop:
        for name in OUTPUTS:
            lines += [f"meas tran low_{name} max v({name}) from={LOW_WINDOW[0]} to={LOW_WINDOW[1]}",
                      f"let low_max = max(low_max, low_{name})"]
    lines += [
        "echo \"case 0 code $&code t_done $&t_done dones $&dones half_end $&half_end sh_end $&sh_end"
        " low_max $&low_max\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def judge(name, offset_lsb, drop, record):
    """Checks of one case as (name, passed, detail)."""
    if record is None:
        return [(f"{name} runs", False, "no readable record")]
    expected = expected_code(offset_lsb)
    code = int(record["code"])
    start = EN_AGAIN if drop else EN_RISE
    done_after = record["t_done"] - start
    checks = [
        (f"{name} code", code == expected if expected is not None else code == 0,
         f"expected {'+-0' if expected is None else expected}, got {code}"),
        (f"{name} done time", DONE_AFTER[0] <= done_after <= DONE_AFTER[1],
         f"done {done_after * 1e6:.3f} us after en, expected {DONE_AFTER[0] * 1e6:.1f} to {DONE_AFTER[1] * 1e6:.1f}"),
        (f"{name} half and sh low at the end", max(record["half_end"], record["sh_end"]) < VDD / 2,
         f"half {record['half_end']:.3g} V, sh {record['sh_end']:.3g} V"),
    ]
    if drop:
        checks += [
            (f"{name} done rises only after the restart", record["dones"] == 1 and record["t_done"] > EN_AGAIN,
             f"{record['dones']:.0f} rising edges, first at {record['t_done'] * 1e6:.3f} us"),
            (f"{name} outputs low while en is low", record["low_max"] < VDD / 2,
             f"highest output {record['low_max']:.3g} V"),
        ]
    else:
        checks.append((f"{name} done rises once", record["dones"] == 1, f"{record['dones']:.0f} rising edges"))
    return checks


def run_case(folder, index, case):
    name, offset_lsb, drop = case
    try:
        found = cosim.records(cosim.run(case_deck(offset_lsb, drop), folder, 120, f"case_{index:03d}"), "case",
                              RECORD)
    except ValueError:
        found = []
    return judge(name, offset_lsb, drop, found[0] if len(found) == 1 else None)


def reset_test(folder):
    """Icarus reset test: unknown output bits, counted over every sample; a short or missing report fails."""
    binary = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in RESET_SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60, check=True)
    (folder / "reset_tb.log").write_text(result.stdout)
    return parse_reset(result.stdout)


def parse_reset(text):
    samples = re.findall(r"^samples = (\d+)$", text, re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(samples) != 1 or len(unknown) != 1:
        raise ValueError("reset test printed no single samples and unknown_outputs line")
    if int(samples[0]) != RESET_SAMPLES:
        raise ValueError(f"reset test took {samples[0]} samples, not {RESET_SAMPLES}")
    return int(unknown[0])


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
