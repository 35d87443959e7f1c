import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/zifamp.osdi"
LOGIC = ROOT / "build/rtl/zifamp_cal_cosim.vvp"
VERILATED = ROOT / "build/rtl/zifamp_cal_cosim.so"
NGSPICE = "ngspice"

# the model with the calibration logic in d_cosim. Each case is a process of its own: d_cosim's Icarus
# runs once per process, and cases run one after another behind `reset` with Verilator gave codes that
# changed with the rest of the deck. en and highgain follow the pwl of .param en_* and highgain_* so a
# case can drop or raise them. An unknown output bit leaves its bridge at vdd/2, where it reads as
# neither level.
CIRCUIT = """\
.include {model}
.param vdd = {vdd}
.param vicm = {vicm}
.param en_rise = 1u
.param en_drop = {en_drop}
.param en_again = {en_again}
.param highgain_on = {highgain_on}
.param highgain_off = {highgain_off}
.param track_on = {track_on}
.param track_off = {track_off}
.param rate = {rate}
.temp {temp}
* gear, as every signoff deck runs: the open miller plate's capacitance behind the closed switch is a pole
* near 1 ps, on which the trapezoidal rule rang and held a tracking case at femtosecond steps
.options method=gear

Vdd vdd 0 {{vdd}}
Vcm vcmref 0 0.6
Vip mixp 0 {{vicm}}
Vin mixn 0 {{vicm}}
Rsp mixp inp 100
Rsn mixn inn 100
Vclk clk 0 pulse(0 {{vdd}} 250n 1n 1n 249n 500n)
Ven en 0 pwl(0 0 {{en_rise}} 0 {{en_rise + 1n}} {{vdd}} {{en_drop}} {{vdd}} {{en_drop + 1n}} 0 {{en_again}} 0 {{en_again + 1n}} {{vdd}})
Vhighgain highgain 0 pwl(0 0 {{highgain_on}} 0 {{highgain_on + 1n}} {{vdd}} {{highgain_off}} {{vdd}} {{highgain_off + 1n}} 0)
Vtrack track 0 pwl(0 0 {{track_on}} 0 {{track_on + 1n}} {{vdd}} {{track_off}} {{vdd}} {{track_off + 1n}} 0)
Vrate1 rate1 0 {{vdd * floor(rate / 2)}}
Vrate0 rate0 0 {{vdd * (rate - 2 * floor(rate / 2))}}
Xdut vdd 0 en 0 vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp_model
CLp outp 0 1p
CLn outn 0 1p

Ain [clk en q highgain track rate1 rate0] [dclk den dq dhighgain dtrack drate1 drate0] adc_in
.model adc_in adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=100p fall_delay=100p
Acal [dclk den dq dhighgain dtrack drate1 drate0] [dsh dcclk dchop dhalf ddone dg16 dt5 dt4 dt3 dt2 dt1 dt0] cal_rtl
.model cal_rtl d_cosim {engine}
Aout [dsh dcclk dchop dhalf ddone dg16 dt5 dt4 dt3 dt2 dt1 dt0] [sh cclk chop half done g16 t5 t4 t3 t2 t1 t0] dac_out
.model dac_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} t_rise=1n t_fall=1n

.save v(vdd) v(xdut.gp) v(xdut.gn) v(outp) v(outn) v(en) v(q) v(highgain) v(g16) v(sh) v(cclk) v(chop) v(half) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
"""

# signed code from the bits at the last time point, positive when t5 is low
CODE = """\
let last = length(time) - 1
let level = v(vdd)[last] / 2
let magnitude = 16 * (v(t4)[last] gt level) + 8 * (v(t3)[last] gt level) + 4 * (v(t2)[last] gt level)
let magnitude = magnitude + 2 * (v(t1)[last] gt level) + (v(t0)[last] gt level)
let code = (1 - 2 * (v(t5)[last] gt level)) * magnitude
"""


def circuit(params, vdd, vicm=0.25, temp=27, en_drop=1, en_again=2, highgain_on=1, highgain_off=2, track_on=1,
            track_off=2, rate=0, waves=None, verilated=False):
    """The circuit around the model, with .param lines for every zm_* figure (a dict of name to value).

    waves maps a source of the circuit (Vtrack, Vrate1, ...) to a waveform that replaces its own. verilated
    runs the logic as the Verilator library in ngspice's own thread, where Icarus hands every time point to a
    thread of its own (about 20 futex calls a point), which long records and large populations can't afford.
    """
    lines = [f".param {name} = {value}" for name, value in params.items()]
    engine = f'simulation="{VERILATED}"' if verilated else f'simulation="ivlng" sim_args=["{LOGIC}"]'
    text = CIRCUIT.format(model=ROOT / "model/zifamp_model.spice", vdd=vdd, vicm=vicm, temp=temp, engine=engine,
                          en_drop=en_drop, en_again=en_again, highgain_on=highgain_on, highgain_off=highgain_off,
                          track_on=track_on, track_off=track_off, rate=rate)
    for source, wave in (waves or {}).items():
        text, count = re.subn(rf"^({re.escape(source)} \S+ \S+) .*$", lambda match: f"{match[1]} {wave}", text,
                              flags=re.M)
        if count != 1:
            raise ValueError(f"the circuit has no source {source}")
    return text + "\n".join(lines) + "\n"


def read_params(path):
    """The .param zm_* lines of a model parameter file, as a dict of name to text."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=" and words[1].startswith("zm_"):
            values[words[1]] = words[3]
    if not values:
        raise ValueError(f"{path} has no .param zm_* lines")
    return values


def prepare(folder):
    """A run folder whose .spiceinit loads the model; write it before runs share the folder."""
    for needed in (OSDI, LOGIC, VERILATED):
        if not needed.is_file():
            raise FileNotFoundError(f"{needed} is missing, run make model rtl")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def run(deck, folder, timeout, name="run"):
    """Run a deck in a prepared folder and return its output; a failed run raises."""
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise FileNotFoundError(f"{folder} is not prepared")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run([NGSPICE, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped with {result.returncode} in {folder / name}.sp")
    return result.stdout


def records(text, tag, fields):
    """Lines 'tag index name value ...' as dicts in index order; any garbled line raises."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 2 + 2 * len(fields) or words[2::2] != list(fields):
            raise ValueError(f"garbled record: {line!r}")
        found[int(words[1])] = {name: float(value) for name, value in zip(words[2::2], words[3::2])}
    return [found[index] for index in sorted(found)]
