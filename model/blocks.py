import math
import os
from pathlib import Path

import core_netlist
import cosim
from measure import MeasureError, noise_fit, one, parallel, run_deck, stage1_resistance

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MOS_VALUES = ("gm", "gds", "cdg", "cgg", "cgs", "cgb", "cgd", "cgsol", "cgdol", "cjs", "cjd")


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vicm = float(environ["SIGNOFF_VICM"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.dir = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"missing {path}")
        self.cells = self.netlist.read_text()


def write_deck(directory, name, title, body, control):
    path = Path(directory) / name
    path.write_text(f"{title}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return path


# ota inputs broken from the network: a large inductor closes the loop at dc, a large capacitor drives them at ac
LOOP_BREAK = """Lbp gpn gpo 1e9
Lbn gnn gno 1e9
Cbp gpo acp 1
Cbn gno acn 1
Eacp acp 0 vd 0 0.5
Eacn acn 0 vd 0 -0.5
Vd vd 0 dc 0 ac 1
"""


def around_core(gp, gn, outp, outn, sh="0", g16="0"):
    """the other blocks as in zifamp, with the network's side of the inputs and the loaded outputs named"""
    return f"""Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim 0 0 0 0 0 0 0 trimp trimn zifamp_trim
Xfb vdd 0 inp inn {gp} {gn} {outp} {outn} {sh} {g16} zifamp_fbnet
Xcompload vdd 0 0 0 {outp} {outn} qx zifamp_comp
CLp {outp} 0 1p
CLn {outn} 0 1p
"""


def open_loop_circuit(corner, g16="0"):
    """the transistors with the loop broken at the ota inputs, as in benches/openloop.sp; g16 names the node or
    level of the gain select"""
    return f"""
.include {corner.header}
.include {corner.netlist}
.include {BENCHES / 'bench_supplies.inc'}

{LOOP_BREAK}
Xcore vdd 0 gpo gno outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn {g16} zifamp_core
{around_core("gpn", "gnn", "outp", "outn", g16=g16)}"""


def comparator_inputs(cells):
    """devices that load inp and inn with chop low, each returned with the input it loads as its gate"""
    # the chop switches on an input load it directly, and the pair's gate loads it through the switches
    # closed with chop low (pmos on chop, nmos on its complement) and the rppd in series
    flat = core_netlist.flatten(cells, "zifamp_comp", ports=None)
    mos = [d for d in flat.devices if d.model in core_netlist.MOS_MODELS]
    resistors = [d for d in flat.devices if d.model == "rppd"]
    loads = []
    for port in ("inp", "inn"):
        switches = [d for d in mos if port in d.channel()]
        closed = [d for d in switches if (d.gate == "chop") == (d.model == "sg13_lv_pmos")]
        reached, frontier = {port}, [port]
        while frontier:
            net = frontier.pop()
            links = [d.channel() for d in closed if net in d.channel()]
            links += [set(r.nets[:2]) for r in resistors if net in r.nets[:2]]
            for other in set().union(*links) - reached:
                reached.add(other)
                frontier.append(other)
        pair = [d for d in mos if d.gate in reached]
        if not pair:
            raise MeasureError(f"no comparator input device behind {port}")
        loads += [core_netlist.Device(d.path, d.model, [d.drain, port] + d.nets[2:], d.params)
                  for d in switches + pair]
    return loads


def operating_point(corner, topology, comparator):
    """device values at the open-loop operating point, the dc gain, and the input noise"""
    devices = {}
    for group in (topology.x_devices, topology.out_devices, topology.common_mode):
        for side in group.values():
            for device in side:
                devices[device.spice_name("xcore")] = device
    for device in comparator:
        devices[device.spice_name("xcompload")] = device
    prints = "\n".join(f"print @{name}[{value}]" for name in devices for value in MOS_VALUES)
    control = f"""op
let vx_p = v(xcore.{topology.x['p']})
let vx_n = v(xcore.{topology.x['n']})
print vx_p vx_n
{prints}
ac lin 1 1 1
let a0 = mag(v(outn) - v(outp))
print a0
noise v(outn,outp) vd dec 1 10k 1meg
setplot noise1
let density = inoise_spectrum
let noise_10k = density[0]
let noise_1meg = density[2]
print noise_10k noise_1meg
"""
    deck = write_deck(corner.dir, "blocks_op.sp", "model blocks: open-loop operating point and noise",
                      open_loop_circuit(corner) + ".options klu=0\n", control)
    figures = run_deck(deck)
    device_values = {name: {what: one(figures, f"@{name}[{what}]") for what in MOS_VALUES} for name in devices}
    return figures, device_values


def switch_values(corner, topology):
    """the miller switches' device values at the open-loop operating point with g16 high, where they are open"""
    names = [d.spice_name("xcore") for side in topology.switches.values() for d in side]
    if not names:
        return {}
    prints = "\n".join(f"print @{name}[{value}]" for name in names for value in MOS_VALUES)
    deck = write_deck(corner.dir, "blocks_op_g16.sp", "model blocks: open-loop operating point with g16 high",
                      open_loop_circuit(corner, g16="vdd"), f"op\n{prints}\n")
    figures = run_deck(deck)
    return {name: {what: one(figures, f"@{name}[{what}]") for what in MOS_VALUES} for name in names}


def passives(corner, resistors, capacitors):
    """each distinct kit resistor and capacitor of the core, alone at the corner"""
    lines, prints = [], []
    for index, device in enumerate(resistors):
        params = " ".join(f"{k}={v}" for k, v in device.params.items())
        lines.append(f"Ir{index} 0 r{index} 1u\nXr{index} r{index} 0 0 rppd {params}")
        prints.append(f"let res_{index} = v(r{index}) / 1u\nprint res_{index}")
    for index, device in enumerate(capacitors):
        params = " ".join(f"{k}={v}" for k, v in device.params.items())
        lines.append(f"Vc{index} c{index} 0 dc 0 ac 1\nXc{index} c{index} 0 cap_cmim {params}")
        prints.append(f"let cap_{index} = abs(imag(i(vc{index}))) / (2 * pi * 1meg)\nprint cap_{index}")
    body = f".include {corner.header}\n" + "\n".join(lines)
    control = "op\n" + "\n".join(p for p in prints if "res_" in p) + "\nac lin 1 1meg 1meg\n" + \
        "\n".join(p for p in prints if "cap_" in p)
    deck = write_deck(corner.dir, "blocks_passives.sp", "model blocks: kit resistors and capacitors", body, control)
    figures = run_deck(deck)
    return ([one(figures, f"res_{i}") for i in range(len(resistors))],
            [one(figures, f"cap_{i}") for i in range(len(capacitors))])


def sense_chain(flat, start):
    """rppd units in series from a cmfb sense pin up to the first net where more than two things meet"""
    resistors = [d for d in flat.devices if d.model == "rppd"]
    chain, net, seen = [], start, set()
    while True:
        attached = [r for r in resistors if net in r.nets[:2] and id(r) not in seen]
        if len(attached) != 1:
            break
        resistor = attached[0]
        seen.add(id(resistor))
        chain.append(resistor)
        net = resistor.nets[1] if resistor.nets[0] == net else resistor.nets[0]
        others = [d for d in flat.devices if net in d.nets and id(d) not in seen]
        if len(others) != 1 or others[0].model != "rppd" or net.split(".")[-1] in core_netlist.CORE_PORTS:
            break
    if not chain:
        raise MeasureError(f"no resistor string from {start}")
    return chain


def common_mode_loop(corner):
    """output common-mode loop crossover by two injections at the core's outputs, as benches/stability.sp"""
    body = f"""
.include {corner.header}
.include {corner.netlist}
.include {BENCHES / 'bench_supplies.inc'}
Xcore vdd 0 gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb outpl outnl 0 zifamp_core
{around_core("gp", "gn", "outpl", "outnl")}Vdp outpl outp dc 0 ac 0.5
Vdn outnl outn dc 0 ac 0.5
Idp 0 outpl dc 0 ac 0
Idn 0 outnl dc 0 ac 0
"""
    control = f"""op
ac dec 20 1 1g
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
ac dec 20 1 1g
let loop_vdrive = ac1.v(outp) + ac1.v(outn)
let loop_vload = ac1.v(outpl) + ac1.v(outnl)
let loop_idrive = ac2.i(vdp) + ac2.i(vdn)
let loop_iload = 1 - loop_idrive
.include {BENCHES / 'measure_loop.inc'}
let fcm_hz = loop_f0_hz
print fcm_hz
"""
    deck = write_deck(corner.dir, "blocks_cmloop.sp", "model blocks: output common-mode loop", body, control)
    return one(run_deck(deck), "fcm_hz")


def network_common_modes(corner):
    """the ota inputs' common mode in closed loop at gain 4 and at gain 16, with the outputs at 0.6 V"""
    return (4 * corner.vicm + 0.6) / 5, (16 * corner.vicm + 0.6) / 17


def network_supplies(corner):
    """the network alone at the corner, with g16 low until a deck alters vg16"""
    return f"""
.include {corner.header}
.include {corner.netlist}
Vdd vdd 0 {corner.vdd}
Vg16 g16 0 0"""


def feedback_network(corner):
    """input and feedback resistors at both gains and the input short, each from port currents of the network
    alone, with the ota inputs at each gain's common mode"""
    vg, vg16 = network_common_modes(corner)
    body = f"""{network_supplies(corner)}
Vinp inp 0 {corner.vicm}
Vinn inn 0 {corner.vicm}
Voutp outp 0 0.6
Voutn outn 0 0.6
Vgp gp 0 {vg + 0.5e-3}
Vgn gn 0 {vg - 0.5e-3}
Vsh sh 0 0
Xfb vdd 0 inp inn gp gn outp outn sh g16 zifamp_fbnet
"""
    control = f"""op
let fb_in = i(vinp)
let fb_out = i(voutp)
let fb_open = i(vgn) - i(vgp)
print fb_in fb_out fb_open
alter vsh dc = {corner.vdd}
op
let fb_short = i(vgn) - i(vgp)
print fb_short
alter vsh dc = 0
alter vg16 dc = {corner.vdd}
alter vgp dc = {vg16 + 0.5e-3}
alter vgn dc = {vg16 - 0.5e-3}
op
let fb_out16 = i(voutp)
print fb_out16
"""
    deck = write_deck(corner.dir, "blocks_fbnet.sp", "model blocks: gain network and input short", body, control)
    figures = run_deck(deck)
    rin = abs(corner.vicm - (vg + 0.5e-3)) / abs(one(figures, "fb_in"))
    rf = abs(vg + 0.5e-3 - 0.6) / abs(one(figures, "fb_out"))
    rf16 = abs(vg16 + 0.5e-3 - 0.6) / abs(one(figures, "fb_out16"))
    conductance = (one(figures, "fb_short") - one(figures, "fb_open")) / (2 * 1e-3)
    if conductance <= 0:
        raise MeasureError("the input short conducts less when closed")
    if not rf < rf16:
        raise MeasureError(f"the gain-16 string ({rf16:.4g} ohm) is not longer than the gain-4 one ({rf:.4g} ohm)")
    return rin, rf, rf16, 1 / conductance


def network_load(corner):
    """the strings' capacitance at each output and the resistance in series with it, at gain 4 and at gain 16,
    from the network's output admittance with its ota side held only at dc, as in the open-loop set-up"""
    vg, vg16 = network_common_modes(corner)
    body = f"""{network_supplies(corner)}
Vmp mixp 0 {corner.vicm}
Vmn mixn 0 {corner.vicm}
Rsp mixp inp 100
Rsn mixn inn 100
Voutp outp 0 dc 0.6 ac 0.5
Voutn outn 0 dc 0.6 ac -0.5
Lgp gp vg 1e9
Lgn gn vg 1e9
Vg vg 0 {vg}
Xfb vdd 0 inp inn gp gn outp outn 0 g16 zifamp_fbnet
"""
    # the capacitance from the susceptance well below the strings' corner, the series resistance from the
    # conductance the output gains well above it
    measure = """ac dec 1 1meg 1g
let yout = -i(voutp) / 0.5
let cnet{tag} = imag(yout[0]) / (2 * pi * 1meg)
let gnet{tag} = real(yout[length(yout) - 1]) - real(yout[0])
print cnet{tag} gnet{tag}
"""
    control = f"""op
{measure.format(tag="")}
alter vg16 dc = {corner.vdd}
alter vg dc = {vg16}
op
{measure.format(tag="16")}
"""
    deck = write_deck(corner.dir, "blocks_fbnet_load.sp", "model blocks: gain network's load on the outputs",
                      body, control)
    figures = run_deck(deck)
    values = []
    for tag in ("", "16"):
        capacitance, conductance = one(figures, f"cnet{tag}"), one(figures, f"gnet{tag}")
        if capacitance <= 0 or conductance <= 0:
            raise MeasureError(f"the network's output admittance at g16 = {bool(tag)} is not a capacitance "
                               f"behind a resistance ({capacitance:.3e} F, {conductance:.3e} S)")
        values += [capacitance, 1 / conductance]
    return tuple(values)


# the StrongARM is clocked and ngspice's devices are silent in transient, so its input noise is an estimate
# from .noise: clk high with the pair's drains held 0.3 V below vdd, as early in the integration, and the
# input-referred density integrated from 50 kHz (slower noise stays within a calibration and acts as offset)
# up to 1/(2 x 1 ns), the integration time of a decision. The deck reaches the comparator's inner nets da
# and db by name
COMP_NOISE_BAND = (50e3, 500e6)


def comparator_noise(corner):
    """rms input noise of the comparator for one decision, an estimate from .noise"""
    drains = corner.vdd - 0.3
    body = f"""
.include {corner.header}
.include {corner.netlist}
Vdd vdd 0 {corner.vdd}
Vclk clk 0 {corner.vdd}
Vcm cm 0 0.6
Vd vd 0 dc 0 ac 1
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xcomp vdd 0 clk 0 inp inn q zifamp_comp
Vda xcomp.da 0 {drains}
Vdb xcomp.db 0 {drains}
Hda sa 0 vda 1k
Hdb sb 0 vdb 1k
.options klu=0
"""
    control = f"""op
noise v(sa, sb) vd dec 20 {COMP_NOISE_BAND[0]:g} {COMP_NOISE_BAND[1]:g}
setplot noise2
let comp_noise = inoise_total
print comp_noise
"""
    deck = write_deck(corner.dir, "blocks_comp_noise.sp", "model blocks: comparator input noise, .noise estimate",
                      body, control)
    return one(run_deck(deck), "comp_noise")


def drain_capacitance(values, device, net):
    # psp reports its capacitances by the conducting drain and source, whatever the netlist's order, and the
    # stage-1 and output nets are always on the drain side
    return values["cjd"] + values["cgdol"] if net in device.channel() else 0.0


# the unity-gain deck runs at code 0 without an offset, where the trim and comparator figures do not enter
AC_NOMINAL = dict(vos=0.0, lsb=0.5e-3, steps=[1, 2, 4, 8, 16], stephalf=0.5, comp_vos=0.0)


def extract(corner, nominal=AC_NOMINAL):
    """model parameters from block simulations at the corner; nominal holds the trim and comparator figures"""
    flat = core_netlist.flatten(corner.cells)
    topology = core_netlist.find_topology(flat)
    comparator = comparator_inputs(corner.cells)
    figures, values = operating_point(corner, topology, comparator)
    open_switches = switch_values(corner, topology)

    # both sides are drawn alike, so the passives of one stand for both
    resistors = [topology.zero["p"][0]] + sense_chain(flat, "sensen")
    capacitors = [topology.miller["p"][0]] + topology.switched["p"][:1] + topology.sense["p"][:1]
    resistances, capacitances = passives(corner, resistors, capacitors)
    rz, sense_resistance = resistances[0], sum(resistances[1:])
    cc_mim = capacitances[0]
    ccw = capacitances[1] if topology.switched["p"] else 0.0
    c_sense = capacitances[-1] if topology.sense["p"] else 0.0

    def v(device, top="xcore"):
        return values[device.spice_name(top)]

    per_side = {}
    for side in ("p", "n"):
        x, out = topology.x[side], topology.out[side]
        plates = {net for c in topology.switched[side] for net in c.nets} - set(topology.zero[side][0].nets)
        other_x = topology.x["n" if side == "p" else "p"]
        other_out = topology.out["n" if side == "p" else "p"]
        gm1 = sum(v(d)["gm"] for d in topology.pair[side])
        gm2 = sum(v(d)["gm"] for d in topology.stage2[side])
        cdg1 = sum(v(d)["cdg"] for d in topology.pair[side])
        cdg2 = sum(v(d)["cdg"] for d in topology.stage2[side])
        gx = sum(v(d)["gm"] for d in topology.common_mode[side])
        g_out = sum(v(d)["gds"] for d in topology.out_devices[side])
        r2 = parallel(1 / g_out, sense_resistance)

        # stage 2's gate-drain charge and the wiring from x to out join those nets directly, beside the
        # miller branch and not through rz; the rest of its gate sits on stage 1
        cx = sum(v(d)["cgd"] + v(d)["cgdol"] for d in topology.stage2[side])
        cx += core_netlist.coupling_capacitance(flat, x, out)
        c1 = sum(v(d)["cgs"] + v(d)["cgb"] + v(d)["cgsol"] for d in topology.stage2[side])
        c1 += sum(drain_capacitance(v(d), d, x) for d in topology.x_devices[side])
        c1 += core_netlist.wiring_capacitance(flat, x, exclude=(out, *plates))
        c1 += core_netlist.coupling_capacitance(flat, x, other_x) + c_sense

        # comparator input gates load both outputs
        comp_gate = "inp" if out == "outp" else "inn"
        # stage 2's gate-drain overlap is already in cx
        stage2 = {id(d) for d in topology.stage2[side]}
        cout = sum(drain_capacitance(v(d), d, out) - (v(d)["cgdol"] if id(d) in stage2 else 0.0)
                   for d in topology.out_devices[side])
        cout += sum(v(d, "xcompload")["cgg"] + v(d, "xcompload")["cgsol"] + v(d, "xcompload")["cgdol"]
                    for d in comparator if d.gate == comp_gate)
        cout += core_netlist.wiring_capacitance(flat, out, exclude=(x,))
        cout += core_netlist.coupling_capacitance(flat, out, other_out)
        # the split part's switch, closed at gain 4 with its channel at stage 1's level
        switch_conductance = sum(v(d)["gds"] for d in topology.switches[side])
        rw = 1 / switch_conductance if switch_conductance > 0 else 1.0

        # with g16 high the open switch leaves its far diffusions and overlaps, the plate's wiring and the
        # plate's coupling to x on the switched part's free plate
        cws = sum(open_switches[d.spice_name("xcore")]["cjs"] + open_switches[d.spice_name("xcore")]["cgsol"]
                  for d in topology.switches[side])
        miller_node = {net for c in topology.miller[side] for net in c.nets} - {x}
        cws += sum(core_netlist.wiring_capacitance(flat, plate, exclude=(x, *miller_node)) for plate in plates)
        cwx = sum(core_netlist.coupling_capacitance(flat, x, plate) for plate in plates)
        per_side[side] = dict(gm1=gm1, gm2=gm2, cdg1=cdg1, cdg2=cdg2, gx=gx, r2=r2, c1=c1, cout=cout,
                              cx=cx, rw=rw, cws=cws, cwx=cwx)

    def mean(key):
        return (per_side["p"][key] + per_side["n"][key]) / 2

    rin, rf, rf16, ron = feedback_network(corner)
    cnet, rnet, cnet16, rnet16 = network_load(corner)
    a0 = one(figures, "a0")
    r2 = mean("r2")
    # the network and the mixer's 100 ohm load each output in the open-loop set-up
    r1 = stage1_resistance(a0, mean("gm1"), mean("gm2"), parallel(r2, rf + rin + 100))
    # the load's gm holds stage 1's common mode, and the model already counts 1/r1 there
    gx = mean("gx") - 1 / r1
    if gx <= 0:
        raise MeasureError(f"stage-1 common-mode conductance {mean('gx'):.3e} S is below 1/r1")
    vn, fcorner = noise_fit(1e4, one(figures, "noise_10k") ** 2, 1e6, one(figures, "noise_1meg") ** 2)
    vx = (one(figures, "vx_p") + one(figures, "vx_n")) / 2

    params = dict(gm1=mean("gm1"), cdg1=mean("cdg1"), cdg2=mean("cdg2"), r1=r1, c1=mean("c1"), gx=gx, vx=vx,
                  cc=cc_mim, ccw=ccw, rw=mean("rw"), rz=rz, cws=mean("cws"), cwx=mean("cwx"), cx=mean("cx"),
                  gm2=mean("gm2"), r2=r2, cout=mean("cout"),
                  fcm=common_mode_loop(corner),
                  vos=nominal["vos"], vn=vn, fcorner=fcorner, lsb=nominal["lsb"],
                  step0=nominal["steps"][0], step1=nominal["steps"][1], step2=nominal["steps"][2],
                  step3=nominal["steps"][3], step4=nominal["steps"][4], stephalf=nominal["stephalf"],
                  rin=rin, rf=rf, rf16=rf16, ron=ron, cnet=cnet, rnet=rnet, cnet16=cnet16, rnet16=rnet16,
                  comp_vos=nominal["comp_vos"])
    extra = dict(a0_db=20 * math.log10(a0))
    return params, extra


MODEL_PARAMS = ("gm1", "cdg1", "r1", "c1", "gx", "vx", "cc", "ccw", "rw", "rz", "cws", "cwx", "cx", "gm2", "cdg2",
                "r2", "cout", "fcm", "vos", "vn", "fcorner", "lsb", "step0", "step1", "step2", "step3", "step4",
                "stephalf", "rin", "rf", "rf16", "ron", "cnet", "rnet", "cnet16", "rnet16", "comp_vos")


def write_params(path, params, corner_name):
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise MeasureError(f"no value for {' '.join(missing)}")
    lines = [f"* model figures at {corner_name} from the block simulations of model/blocks.py"]
    lines += [f".param zm_{name} = {params[name]:.6e}" for name in MODEL_PARAMS]
    Path(path).write_text("\n".join(lines) + "\n")


def params_from_file(path):
    try:
        values = {name[3:]: float(text) for name, text in cosim.read_params(path).items()}
    except ValueError as error:
        raise MeasureError(str(error)) from error
    missing = [name for name in MODEL_PARAMS if name not in values]
    if missing:
        raise MeasureError(f"{path} has no value for {' '.join(missing)}")
    return values
