import re
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_MODELS = MOS_MODELS + ("cap_cmim", "rppd")
CORE_PORTS = ("vdd", "vss", "gp", "gn", "outp", "outn", "trimp", "trimn", "vcmref", "ib_ota", "ib_cmfb",
              "sensep", "sensen", "g16")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: list
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def spice_name(self, top):
        # ngspice names the kit's inner psp instance n.<path>.n<model>
        return "n." + ".".join([top] + self.path) + ".n" + self.model

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    def channel(self):
        return {self.nets[0], self.nets[2]}


@dataclass
class Flat:
    devices: list
    capacitors: list


@dataclass
class Topology:
    x: dict
    out: dict
    tail: str
    cm1: str
    pair: dict
    stage2: dict
    out_devices: dict
    x_devices: dict
    common_mode: dict
    miller: dict
    zero: dict
    sense: dict
    switched: dict
    switches: dict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(tokens):
    nodes, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        else:
            nodes.append(token)
    return nodes, params


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(re.sub(r"\s*=\s*", "=", text)):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports, _ = split_params(tokens[2:])
            current = {"ports": ports, "body": []}
            subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current["body"].append(tokens)
    return subcircuits


def flatten(text, top="zifamp_core", ports=CORE_PORTS):
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    devices, capacitors = [], []

    def walk(name, path, netmap):
        definition = subcircuits[name]

        def net(local):
            if local == "0" or local == "gnd":
                return "0"
            if local in netmap:
                return netmap[local]
            return ".".join(path + [local])

        for tokens in definition["body"]:
            kind = tokens[0][0]
            if kind == "x":
                nodes, params = split_params(tokens[1:])
                model = nodes.pop()
                if model in subcircuits:
                    inner = subcircuits[model]["ports"]
                    if len(inner) != len(nodes):
                        raise NetlistError(f"{tokens[0]} has {len(nodes)} nodes for {model}'s {len(inner)} ports")
                    walk(model, path + [tokens[0]], dict(zip(inner, [net(n) for n in nodes])))
                elif model in KIT_MODELS:
                    devices.append(Device(path + [tokens[0]], model, [net(n) for n in nodes], params))
                else:
                    raise NetlistError(f"{tokens[0]} uses the unknown model {model}")
            elif kind == "c":
                if len(tokens) < 4:
                    raise NetlistError(f"capacitor {tokens[0]} without a value")
                capacitors.append((net(tokens[1]), net(tokens[2]), spice_number(tokens[3])))

    top_ports = subcircuits[top]["ports"]
    if ports is not None and tuple(top_ports) != ports:
        raise NetlistError(f"{top} has the ports {' '.join(top_ports)}")
    walk(top, [], {port: port for port in top_ports})
    return Flat(devices, capacitors)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", token.lower())
    if not match:
        raise NetlistError(f"not a number: {token}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def only(items, what):
    items = list(items)
    if len(items) != 1:
        raise NetlistError(f"expected one {what}, found {len(items)}")
    return items[0]


def find_topology(flat):
    mos = [d for d in flat.devices if d.model in MOS_MODELS]
    pmos = [d for d in mos if d.model == "sg13_lv_pmos"]
    nmos = [d for d in mos if d.model == "sg13_lv_nmos"]

    # input pair: the tail is the channel net that both gates share
    pair = {side: [d for d in pmos if d.gate == gate] for side, gate in (("p", "gp"), ("n", "gn"))}
    if not pair["p"] or not pair["n"]:
        raise NetlistError("no pmos pair on gp and gn")
    tail = only(set.intersection(*[d.channel() for d in pair["p"] + pair["n"]]), "pair tail")
    x = {side: only(set.union(*[d.channel() for d in pair[side]]) - {tail}, f"stage-1 output on side {side}")
         for side in pair}

    # stage 2: nmos gated by a stage-1 output with its channel on an output port
    stage2, out = {}, {}
    for side in x:
        stage2[side] = [d for d in nmos if d.gate == x[side] and d.channel() & {"outp", "outn"}]
        if not stage2[side]:
            raise NetlistError(f"no stage-2 device on {x[side]}")
        out[side] = only(set.union(*[d.channel() for d in stage2[side]]) & {"outp", "outn"}, "stage-2 output")
    if out["p"] == out["n"]:
        raise NetlistError("both stage-2 sides drive one output")

    out_devices = {side: [d for d in mos if out[side] in d.channel()] for side in x}
    x_devices = {side: [d for d in mos if x[side] in d.channel() or d.gate == x[side]] for side in x}

    # stage-1 common mode: the load's gate, on the nmos between trimp and vss
    loads = [d for d in nmos if d.channel() == {"trimp", "vss"}]
    cm1 = only({d.gate for d in loads}, "load gate")
    common_mode = {side: [d for d in nmos if d.gate == cm1 and d.channel() & {"trimp", "trimn"}
                          and ("trimp" if side == "p" else "trimn") in d.channel()] for side in x}

    caps = [d for d in flat.devices if d.model == "cap_cmim"]
    resistors = [d for d in flat.devices if d.model == "rppd"]
    miller, zero, sense, switched, switches = {}, {}, {}, {}, {}
    for side in x:
        zero_resistors = [r for r in resistors if out[side] in r.nets[:2]]
        zero_nets = {r.nets[0] if r.nets[1] == out[side] else r.nets[1] for r in zero_resistors}
        miller[side] = [c for c in caps if x[side] in c.nets and set(c.nets) & zero_nets]
        if not miller[side]:
            raise NetlistError(f"no miller capacitor from {x[side]}")
        z = only({c.nets[0] if c.nets[1] == x[side] else c.nets[1] for c in miller[side]}, "miller node")
        zero[side] = [r for r in zero_resistors if z in r.nets[:2]]
        sense[side] = [c for c in caps if set(c.nets) == {x[side], cm1}]

        # the split part of cc: from the miller node to a plate that an nmos joins to stage 1's output
        plates = {net for d in nmos if x[side] in d.channel() for net in d.channel() - {x[side]}}
        switched[side] = [c for c in caps if z in c.nets and x[side] not in c.nets and set(c.nets) & plates]
        plate_nets = {net for c in switched[side] for net in c.nets} - {z}
        switches[side] = [d for d in nmos if x[side] in d.channel() and d.channel() & plate_nets]
        if switched[side] and not switches[side]:
            raise NetlistError(f"no switch for the split miller capacitor on {x[side]}")
    return Topology(x, out, tail, cm1, pair, stage2, out_devices, x_devices, common_mode, miller, zero, sense,
                    switched, switches)


def wiring_capacitance(flat, net, exclude=()):
    total = 0.0
    for a, b, value in flat.capacitors:
        if net in (a, b) and not {a, b} & set(exclude):
            total += value
    return total


def coupling_capacitance(flat, first, second):
    return sum(value for a, b, value in flat.capacitors if {a, b} == {first, second})
