import json
import re
from pathlib import Path

from blocks import BENCHES, ROOT, around_core, write_deck
from measure import STROBE_PLANT, MeasureError, one, run_deck, sigma_upper, strobe_gain, trim_steps

TRIM_CASES = ((0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (31, 0), (-31, 0), (0, 1))
SH_RISE = 200e-9
STROBE_DELAY = 750e-9
RAMP_END = 7.5e-3


def mismatch_header(header_text, seed):
    """the corner's header with the kit's mismatch sections and a fixed seed, as signoff builds a sample"""
    text, count = re.subn(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                          r"\1_mismatch", header_text, flags=re.MULTILINE | re.IGNORECASE)
    if count < 2 or "mos" not in text.lower():
        raise MeasureError("the header selects no mos corner to sample")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise MeasureError("the header sets no seed")
    return text


def bits(code, half):
    magnitude = abs(code)
    levels = {"t5": int(code < 0), "half": half}
    for bit in range(5):
        levels[f"t{bit}"] = (magnitude >> bit) & 1
    return levels


def trim_deck(corner, header, directory):
    body = f"""
.include {header}
.include {corner.netlist}
.include {ROOT / 'spice' / 'zifamp.spice'}
.include {BENCHES / 'bench_supplies.inc'}
.include {BENCHES / 'bench_code.inc'}
Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p
"""
    control = []
    for index, (code, half) in enumerate(TRIM_CASES):
        for pin, level in bits(code, half).items():
            control.append(f"alter v{pin} dc = {level * corner.vdd}")
        control.append(f"op\nlet trim_{index} = v(xdut.gp) - v(xdut.gn)\nprint trim_{index}")
    return write_deck(directory, "trim.sp", "model spreads: offset at each trim case, closed loop", body,
                      "\n".join(control))


def trim_figures(figures):
    vos = {}
    for index, (code, half) in enumerate(TRIM_CASES):
        vos["half" if half else code] = one(figures, f"trim_{index}")
    lsb, steps, stephalf = trim_steps(vos)
    # the model's vos is in series with gp, so the loop holds gp - gn at minus vos
    return dict(vos=-vos[0], lsb=lsb, steps=steps, stephalf=stephalf)


def strobe_deck(corner, header, directory):
    """ota output at the comparator's strobe after sh rises, with an offset planted in series with gp"""
    strobe = SH_RISE + STROBE_DELAY
    body = f"""
.include {header}
.include {corner.netlist}
.include {BENCHES / 'bench_supplies.inc'}
Vsh shs 0 pwl(0 0 {SH_RISE} 0 {SH_RISE + 1e-9} {corner.vdd})
Rsh shs sh 50
Xcore vdd 0 gpo gn outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn 0 zifamp_core
{around_core("gp", "gn", "outp", "outn", sh="sh")}Vplant gpo gp {STROBE_PLANT}
"""
    control = f"""save outp outn
tran 2n {strobe + 50e-9}
let vdiff = v(outn) - v(outp)
meas tran strobe_plus find vdiff at={strobe}
alter vplant dc = {-STROBE_PLANT}
tran 2n {strobe + 50e-9}
let vdiff = v(outn) - v(outp)
meas tran strobe_minus find vdiff at={strobe}
"""
    return write_deck(directory, "strobe.sp", "model spreads: detection gain at the strobe", body, control)


def comparator_deck(corner, header, directory):
    """offset from a rising ramp, one decision each 100 ns, as in benches/comparator.sp"""
    edges = 60
    step = 2 * RAMP_END / edges
    start = 1.15e-6
    stop = start + edges * 100e-9
    # the ramp sits half a step off the grid so that no edge sees exactly 0 V
    low = (-RAMP_END + step / 2) / 2
    high = (RAMP_END + step / 2) / 2
    body = f"""
.include {header}
.include {corner.netlist}
Vdd vdd 0 {corner.vdd}
Vclks clks 0 pulse(0 {corner.vdd} 0.15u 1n 1n 49n 100n {edges + 12})
Rclk clks clk 50
Cclk clk 0 20f
Vcm cm 0 0.6
Vhalfp srcp cm pwl(0 -10m 1.1u -10m {start} {low} {stop} {high})
Vhalfn cm srcn pwl(0 -10m 1.1u -10m {start} {low} {stop} {high})
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Cloadp inp 0 1p
Cloadn inn 0 1p
Xcomp vdd 0 clk 0 inp inn q zifamp_comp
Cwire q 0 5f
"""
    control = f"""save v(clk) v(q) v(inp) v(inn)
tran 0.2n {stop + 100e-9} 0 2n
let vh = {corner.vdd / 2}
meas tran tramp when v(clk)=$&vh rise=11
let flip_q = v(q)
let flip_input = v(inp) - v(inn)
let flip_high = {corner.vdd}
let flip_edge = tramp
let flip_period = 100n
let flip_edges = {edges}
.include {BENCHES / 'measure_flip.inc'}
let comp_vos = flip_level - {step / 2}
print comp_vos
"""
    return write_deck(directory, "comparator.sp", "model spreads: comparator offset from a ramp", body, control)


def run_sample(corner, header_text, name):
    directory = corner.dir / name
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text(header_text)
    result = trim_figures(run_deck(trim_deck(corner, header, directory)))
    figures = run_deck(strobe_deck(corner, header, directory))
    result["strobe_gain"] = strobe_gain(one(figures, "strobe_plus"), one(figures, "strobe_minus"), STROBE_PLANT)
    comp_vos = one(run_deck(comparator_deck(corner, header, directory)), "comp_vos")
    if abs(comp_vos) > RAMP_END * 0.9:
        raise MeasureError(f"{name}: comparator offset {comp_vos:.2e} V is at the end of the ramp")
    result["comp_vos"] = comp_vos
    return result


def spreads(samples):
    """sigmas over the samples, each at its one-sided 95 % upper confidence bound"""
    if len(samples) < 3:
        raise MeasureError("spreads need three samples or more")
    return {
        "vos_pre_sigma_v": sigma_upper([s["vos"] for s in samples]),
        "comp_vos_sigma_v": sigma_upper([s["comp_vos"] for s in samples]),
        "lsb_sigma_v": sigma_upper([s["lsb"] for s in samples]),
        "step_sigma_lsb": [sigma_upper([s["steps"][bit] for s in samples]) for bit in range(5)],
        "stephalf_sigma_lsb": sigma_upper([s["stephalf"] for s in samples]),
        "strobe_gain": sum(s["strobe_gain"] for s in samples) / len(samples),
        "strobe_gain_sigma": sigma_upper([s["strobe_gain"] for s in samples]),
        "samples": len(samples),
    }


def write_spreads(path, values):
    Path(path).write_text(json.dumps(values, indent=2) + "\n")
