import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, one, run_deck  # noqa: E402

# stage 1's common-mode sense node: cm1 in the schematic of zifamp_ota, xota_cm1 in the extracted core
SENSE_NETS = ("cm1", "xota_cm1")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BROKEN = "cm1_brk"
GAINS = {"g4": 0, "g16": 1}

# common-mode kick into both stage-1 load drains, short beside the loop's period
KICK_AMPS = 2e-6
KICK_START = 2e-6
KICK_WIDTH = 10e-9
RECORD_END = 5e-6

# the blocks of zifamp around the core, with the top level's wire loads; the loads' drains are reachable here.
# the switched Miller plates float at gain 16, so every node gets 10 gohm to ground as in the stability bench
SURROUNDINGS = """
.include {root}/spice/zifamp.spice
.include {root}/benches/bench_supplies.inc
.options rshunt=1e10
Xcore vdd 0 gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn g16 zifamp_core
Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim 0 0 0 0 0 0 0 trimp trimn zifamp_trim
Xfb vdd 0 inp inn gp gn outp outn 0 g16 zifamp_fbnet
Xcompload vdd 0 0 0 outp outn qx zifamp_comp
Xwires 0 outp outn trimp trimn qx zifamp_wires
Vg16 g16 0 {g16_level}
CLp outp 0 1p
CLn outn 0 1p
"""


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(cells):
    """The cells with the stage-1 load gates moved off the sense node onto a node of their own and a probe
    between the two, and the path from the core's instance to the probe's subcircuit.

    Exactly one subcircuit must hold MOS gates on the sense node, and the node must also reach something that
    is not such a gate (the sense resistors), or there is no loop to break."""
    lines = logical_lines(cells)
    subckts, current, out = {}, None, []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"]:
            current = lowered[1]
            subckts[current] = {"gates": 0, "other": 0, "net": None, "instances": []}
        elif lowered[:1] == [".ends"]:
            if current is not None and subckts[current]["gates"]:
                net = subckts[current]["net"]
                out.append(f"Vcm1brk {BROKEN} {net} dc 0 ac 0")
                out.append(f"Icm1brk 0 {BROKEN} dc 0 ac 0")
            current = None
        elif current is not None and words and lowered[0][0] == "x":
            nets = [word for word in lowered[1:] if "=" not in word]
            model = nets[-1] if nets else ""
            entry = subckts[current]
            if model in MOS_MODELS and len(nets) == 5 and nets[1] in SENSE_NETS:
                if entry["net"] not in (None, nets[1]):
                    raise MeasureError(f"{current} has gates on both {entry['net']} and {nets[1]}")
                entry["net"] = nets[1]
                entry["gates"] += 1
                words[2] = BROKEN
                line = " ".join(words)
            else:
                entry["other"] += sum(net in SENSE_NETS for net in nets[:-1])
                entry["instances"].append((words[0].lower(), model))
        out.append(line)

    holders = [name for name, entry in subckts.items() if entry["gates"]]
    if len(holders) != 1:
        raise MeasureError(f"stage 1's sense node gates {len(holders)} subcircuits, expected one")
    holder = holders[0]
    if subckts[holder]["other"] == 0:
        raise MeasureError(f"{holder}: the sense node reaches nothing but the load gates")
    if holder == "zifamp_core":
        path = "xcore"
    else:
        parents = [name for name, _ in subckts.get("zifamp_core", {"instances": []})["instances"]
                   if _ == holder]
        if len(parents) != 1:
            raise MeasureError(f"zifamp_core holds {len(parents)} instances of {holder}")
        path = f"xcore.{parents[0]}"
    return "\n".join(out) + "\n", path, subckts[holder]["net"]


def loop_deck(header, cells_path, g16_level, path, net):
    """Tian's two injections at the break, as benches/stability.sp does at the outputs"""
    probe = f"v.{path}.vcm1brk"
    current = f"i.{path}.icm1brk"
    return f"""zifamp stage-1 common-mode loop broken at the load gates
.include {header}
.include {cells_path}
{SURROUNDINGS.format(root=ROOT, g16_level=g16_level)}
.control
set num_threads=1
op
alter @{probe}[acmag] = 1
ac dec 50 1k 1g
alter @{probe}[acmag] = 0
alter @{current}[acmag] = 1
ac dec 50 1k 1g
let loop_vdrive = ac1.v({path}.{net})
let loop_vload = ac1.v({path}.{BROKEN})
let loop_idrive = ac2.i({probe})
let loop_iload = 1 - loop_idrive
.include {ROOT / 'benches' / 'measure_loop.inc'}
* with the load gates held the rest of the circuit is not stable on its own: this return ratio has a
* right-half-plane pole (near 30 kHz at tt), so its phase runs upward from zero. the margin is the lag that
* takes the crossing to -180 degrees, read within +-180 degrees
let pm_cm1_deg = loop_pm_deg - 360 * floor((loop_pm_deg + 180) / 360)
let f_cm1_mhz = loop_f0_hz / 1e6
print pm_cm1_deg f_cm1_mhz
.endc
.end
"""


def ring_deck(header, cells_path, g16_level, path, sense_net, record):
    """the whole loop closed, with a short common-mode kick into both load drains"""
    kick = f"pulse(0 {KICK_AMPS} {KICK_START} 1n 1n {KICK_WIDTH - 1e-9} 1)"
    return f"""zifamp stage-1 common-mode kick on the closed loop
.include {header}
.include {cells_path}
{SURROUNDINGS.format(root=ROOT, g16_level=g16_level)}
Ikickp 0 trimp {kick}
Ikickn 0 trimn {kick}
.control
set num_threads=1
save v({path}.{sense_net})
tran 1n {RECORD_END} 0 1n
let ring = v({path}.{sense_net})
set wr_singlescale
wrdata {record} ring
.endc
.end
"""


def read_record(path):
    """(time, value) columns of a wrdata file; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing record {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not two numbers: {line!r}") from error
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 10:
        raise MeasureError(f"{path} holds {len(times)} points")
    return times, values


def damping_from_ring(times, values, start, end):
    """Damping ratio of a kicked second-order loop from the ratio of its first two opposite extrema.

    The baseline is the value just before start. The first extremum is the first peak after end that reaches half
    the largest excursion, and the second the largest excursion of the other sign after it. No opposite
    excursion at all reads as critical damping, and any later excursion beyond the first as a growing ring."""
    before = [value for time, value in zip(times, values) if time < start]
    after = [value for time, value in zip(times, values) if time >= end]
    if not before or len(after) < 3:
        raise MeasureError("the record does not span the kick")
    excursions = [value - before[-1] for value in after]
    sizes = [abs(value) for value in excursions]
    largest = max(sizes)
    if largest == 0:
        raise MeasureError("the kick moved nothing")
    peak_index = next(index for index in range(len(sizes))
                      if sizes[index] >= largest / 2 and (index + 1 == len(sizes) or sizes[index + 1] < sizes[index]))
    peak = excursions[peak_index]
    later = excursions[peak_index + 1:]
    if any(abs(value) > abs(peak) for value in later):
        raise MeasureError("the ring grows")
    sign = 1 if peak > 0 else -1
    ratio = max([0.0] + [-sign * value for value in later]) / abs(peak)
    if ratio == 0:
        return 1.0
    decrement = -math.log(ratio)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2)


def margin_from_damping(zeta):
    """Phase margin of the two-pole loop whose closed loop has this damping ratio, in degrees."""
    if not zeta > 0:
        raise MeasureError(f"damping ratio {zeta} is not positive")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def main(environ=os.environ):
    try:
        header = Path(environ["SIGNOFF_HEADER"])
        netlist = Path(environ["SIGNOFF_NETLIST"])
        directory = Path(environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from error
    for needed in (header, netlist):
        if not needed.is_file():
            raise MeasureError(f"missing {needed}")
    vdd = float(environ["SIGNOFF_VDD"])
    cells = netlist.read_text()
    broken, path, net = break_loop(cells)
    broken_path = directory / "cells_broken.spice"
    broken_path.write_text(broken)

    for gain, level in GAINS.items():
        deck = directory / f"cm1_loop_{gain}.sp"
        deck.write_text(loop_deck(header, broken_path, level * vdd, path, net))
        figures = run_deck(deck)
        print(f"pm_cm1_deg = {one(figures, 'pm_cm1_deg'):.6g}")
        print(f"f_cm1_mhz = {one(figures, 'f_cm1_mhz'):.6g}")

        record = directory / f"cm1_ring_{gain}.dat"
        deck = directory / f"cm1_ring_{gain}.sp"
        deck.write_text(ring_deck(header, netlist, level * vdd, path, net, record.name))
        run_deck(deck)
        times, values = read_record(record)
        zeta = damping_from_ring(times, values, KICK_START, KICK_START + KICK_WIDTH)
        print(f"zeta_cm1_ring = {zeta:.6g}")
        print(f"pm_cm1_ring_deg = {margin_from_damping(zeta):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"cm1loop bench: {error}", file=sys.stderr)
        sys.exit(1)
