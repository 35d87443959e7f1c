import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sizing import devices, extract

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizing" / "sizes.md"
SPICE_DIR = ROOT / "spice"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
CMIM = "cap_cmim"
KIT_DEVICES = (NMOS, PMOS, RPPD, CMIM)
TEMPERATURE_C = 27.0
UT = extract.thermal_voltage(TEMPERATURE_C)

# kit passives at tt
RPPD_SHEET_OHM = 260.0  # rsh_rppd of res_typ in cornerRES.lib
RPPD_END_OHM_UM = 35.0  # rzspec of rppd in resistors_mod.lib, once per end
RPPD_WIDTH_OFFSET_UM = 0.012  # 0.006 um in the subcircuit's weff and 0.006 um more from xw in r3_cmc
CMIM_F_PER_UM2 = 1.5e-15  # cap_carea of cap_typ
CMIM_F_PER_UM = 40e-18  # cjsw of cmim_core
LENGTH_GRID_UM = 0.01
PLATE_GRID_UM = 1.0
FINGER_UM = 10.0

# drawn rppd lengths are rounded to 10 nm
RPPD_TOLERANCE = 0.002

# ota bias: every pmos on the ib net runs at the diode's density, so each ratio is a finger count
OTA_DIODE_A = 20e-6  # the ota's two units from zifamp_bias
OTA_PMOS_DENSITY = 1e-6  # A per um of width at l=0.5u
OTA_PMOS_LENGTH_UM = 0.5  # short, for a low saturation voltage on the tail
TAIL_A = 240e-6  # two sides of the pair
FIXED_LOAD_A = 150e-6  # a quarter of stage 2, so the cmfb can always pull the outputs down
CASCODE_GATE_A = 10e-6  # one bias unit across the 15 kohm shift

# ota pair and loads
PAIR_A = TAIL_A / 2
PAIR_DENSITY = 0.4e-6  # moderate inversion, for gm1 without too wide a gate at gp and gn
PAIR_LENGTH_UM = 1.5  # ro for stage 1's gain; at 2 um the gate capacitance at gp and gn cost 20 degrees of margin
GM1_MIN_S = 1.25e-3  # 1 mS at ss_hot after the 20 % loss there
LOAD_LENGTH_UM = 2.0  # low vth for a 0.4 V common mode, and gate area against flicker noise
LOAD_DENSITY = 3.75e-6  # 120 uA in 32 um, which lifts stage 1's common mode to 0.42 V for the cascode's room
CASCODE_LENGTH_UM = 0.5  # low vth, so the cascode leaves room for the load
CASCODE_DENSITY = 0.75e-6  # four times the load's width: its lower saturation voltage adds to the room that load and cascode share
REPLICA_A = CASCODE_GATE_A
REPLICA_DENSITY = 3.125e-6  # near the loads' 3.75 uA/um in 3.2 um
CASCODE_SHIFT_OHM = 13e3  # 0.13 V from the cascode gate down to the replica, the split of the shared room that gave the most gain at ff, 85 C
SENSE_OHM = 300e3  # stage 1's common-mode sense, a few times the pair's ro
SENSE_BYPASS_F = 1e-12  # across each sense resistor; without it stage 1's common mode rang at 1.3 MHz after a kick
NARROW_RPPD_UM = 0.5  # the kit's narrowest rppd keeps the large resistors short
STAGE1_CM_TARGET_V = 0.4  # leaves the pair 0.15 V from source to drain at every vicm
STAGE1_CM_WINDOW_V = 0.05
OUTPUT_CM_V = 0.6

# ota stage 2 and compensation
STAGE2_RATIO = 5  # 600 uA for gm2 near 6 mS, mirrored from the loads at the same length
CMFB_DIODE_A = 20e-6  # transconductor current at its balance point
CMFB_DIODE_DENSITY = 2e-6  # at l=0.5u, so 23 steered fingers carry 460 uA
STEERED_RATIO = 23  # fixed and steered loads together carry about stage 2's current
CC_F = 4.05e-12  # ugf near 85 MHz at ff_cold for the phase margin, above 40 MHz at ss_hot
CC_FIXED_F = 1.18e-12  # the part left at gain 16: beta 0.064 times gm1 / (2 pi Cc) near 10 MHz, as beta 0.216 gives at gain 4
CC_SWITCHED_F = CC_F - CC_FIXED_F
SPLIT_SWITCH_W_UM = 100.0  # 80 ohm simulated at ss_cold and 20 ohm at tt, where the gain-4 margins moved by under 1 degree
SPLIT_SWITCH_L_UM = 0.13
SPLIT_SWITCH_GATE_V = 1.08  # g4 at vdd, ss_cold
SPLIT_SWITCH_CHANNEL_V = 0.45  # stage 1's output common mode at ss_cold
SPLIT_SWITCH_SIMULATED_OHM = 80.0
INVERTER_W_UM = (2.0, 1.0)  # pmos, nmos: the switches' 0.4 pF of gate in a few ns
RZ_OHM = 300.0  # above 1/gm2, so the zero sits in the left half plane
WIDE_RPPD_UM = 2.0  # contact and width errors stay small on the resistors that set a ratio or a zero
NETWORK_OHM = 5.1e3  # Rf plus Rin plus the 100 ohm source, loading each output

# cmfb
CMFB_BIAS_A = 10e-6  # one unit from zifamp_bias
CMFB_BIAS_DENSITY = 1e-6  # at l=1u
CMFB_BIAS_LENGTH_UM = 1.0
CMFB_TAIL_A = 2e-6  # slews the 8 pF at y at 0.25 V/us
CMFB_PAIR_AREA_UM2 = 8.0  # matching of the error amplifier's pair
CMFB_PAIR_LENGTH_UM = 2.0
CMFB_DEGENERATION_OHM = 100e3  # lowers the error amplifier's gm for the 0.3 MHz crossover
CMFB_MIRROR_AREA_UM2 = 16.0  # its mismatch refers to the input at about 1 mV
CMFB_MIRROR_LENGTH_UM = 8.0
DIVIDER_OHM = 100e3  # sense and reference units, far above the 5.1 kohm network
Y_CAP_F = 10e-12  # dominant pole of the common-mode loop, crossover 0.39 to 0.75 MHz over the corners; 14 pF slewed too slowly at start-up
TRANSCONDUCTOR_A = CMFB_DIODE_A
TRANSCONDUCTOR_DENSITY = 1e-6  # at l=1u
TRANSCONDUCTOR_LENGTH_UM = 1.0
TRANSCONDUCTOR_DEGENERATION_OHM = 2.5e3  # holds down the loop gain and leaves y near the mirror diode, for a small systematic offset

# bias
BIAS_UNIT_A = 10e-6  # the bench current
BIAS_DENSITY = 1e-6  # 10 um per unit
BIAS_LENGTH_UM = 2.0  # output resistance of the sinks
BIAS_CASCODE_LENGTH_UM = 0.5  # low vth for a low-voltage cascode
BIAS_SHIFT_OHM = 15e3  # cascode gate 0.15 V above the bottom gate
SINKS = (("XMNC0", "XMN0", 1), ("XMNC1", "XMN1", 2), ("XMNC2", "XMN2", 1), ("XMNC3", "XMN3", 1))

# trim
TRIM_BIAS_A = 10e-6  # one unit from zifamp_bias
TRIM_DIODE_UNITS = 12  # lsb current 10 uA / 12, near 0.5 mV at gm1
TRIM_UNIT_W_UM = 2.0
TRIM_UNIT_L_UM = 4.0  # 8 um2 keeps a unit's current mismatch near 1 %
TRIM_SWITCH_W_UM = 0.5  # the switches only steer the unit current
TRIM_SWITCH_L_UM = 0.13
AVT_PMOS_VUM = 2.2e-3  # kit mismatch model

# feedback network and calibration short
UNIT_OHM = 1e3  # Rin, and a quarter of Rf
SHORT_W_UM = 90.0  # 43 ohm simulated at ss_cold, where 40 um gave 97 ohm against a 50 ohm budget
SHORT_L_UM = 0.13  # the shortest device has the most conductance per gate area
SHORT_FINGER_UM = 5.0  # short fingers keep the gate resistance low
SHORT_GATE_V = 1.08  # vdd at ss_cold
SHORT_CHANNEL_V = 0.365  # OTA input common mode at vicm 0.30 V
SHORT_SIMULATED_OHM = 43.0

# comparator, sigma of a pair taken as sqrt(2) Avt / sqrt(WL) as in its own comments
AVT_NMOS_VUM = 3.9e-3  # kit mismatch model
COMPARATOR_SIGMA_V = 3e-3
COMPARATOR_PAIR_SIGMA_V = 1.13e-3  # well inside the 3 mV, so the latch and kickback have room
COMPARATOR_PAIR_LENGTH_UM = 1.0  # vth 0.35 V at ss -40 C against 0.53 V at 0.13 um, so it conducts near 0.3 V
COMPARATOR_FINGER_UM = 4.0  # short fingers for a fast regenerating node
LATCH_NMOS = (8.0, 1.0, 0.09)  # w, l and gain from its offset to the input, from the comparator's comments
LATCH_PMOS = (8.0, 0.2, 0.21)

FIRST_CUT = """\
The first cut of this script derived other sizes from the same unit-device numbers. The pair was 142 um \
by 0.5 um at 75 uA a side, the tail 1060 um by 0.5 um for 150 uA, the loads 14.5 um by 0.5 um and stage 2 \
86.8 um by 0.5 um at 450 uA, with a PMOS stage 2 load of 321 um by 1 um, Cc of 3.98 pF and a trim unit of \
1.22 um by 8 um.

Simulation moved the circuit away from it, and the rules changed with it. The pair moved to l=1.5 um for \
stage 1's gain, and its current rose to 120 uA a side to lower its noise. The NMOS loads and stage 2 \
moved to l=2 um, where the larger gate area lowers flicker noise and ro rises. The tail was sized for weak \
inversion inside 0.12 V, which made it 1060 um wide. It is now sized by the same 1 uA/um at l=0.5 um as the \
rest of the ib net, and the 0.12 V of room across it is checked by the openloop bench instead."""


class SizingError(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    cell: str
    names: tuple
    kind: str
    w: float
    l: float
    ng: int = None
    role: str = ""
    current: float = None
    inversion: float = None
    gm_over_id: float = None
    gm: float = None
    vgs: float = None
    vdsat: float = None
    ro: float = None
    resistance: float = None
    capacitance: float = None
    notes: dict = field(default_factory=dict)

    @property
    def file(self):
        # inner subcircuits such as zifamp_trim_unit live in their block's file
        return SPICE_DIR / ("_".join(self.cell.split("_")[:2]) + ".spice")


@dataclass
class Block:
    devices: list
    notes: dict

    def __getitem__(self, name):
        for item in self.devices:
            if name in item.names:
                return item
        raise KeyError(name)


def grid(value, step=LENGTH_GRID_UM):
    return round(round(value / step) * step, 6)


def lookup(table, kind, length):
    try:
        return table[(kind, float(length))]
    except KeyError:
        raise SizingError(f"devices.csv has no {kind} at l = {length:g} um") from None


def specific_current(device, aspect_ratio=1.0):
    return extract.ekv_specific_current(device["n"], device["k_n"], aspect_ratio, TEMPERATURE_C)


def gm_over_id(device, inversion):
    return extract.ekv_gm_over_id(inversion, device["n"], TEMPERATURE_C)


def gate_voltage(device, inversion, source_v=0.0):
    """Vgs from the EKV pinch-off voltage, with the body effect through n when the source is lifted."""
    pinch_off = source_v + extract.ekv_overdrive(inversion, device["n"], TEMPERATURE_C) / device["n"]
    return device["vth"] + device["n"] * pinch_off - source_v


def source_voltage(device, inversion, gate_v):
    overdrive = extract.ekv_overdrive(inversion, device["n"], TEMPERATURE_C)
    return (gate_v - device["vth"] - overdrive) / device["n"]


def mosfet(table, cell, names, kind, length, current, width, finger=FINGER_UM, role="", source_v=0.0):
    width = grid(width)
    device = lookup(table, kind, length)
    inversion = current / specific_current(device, width / length)
    ratio = gm_over_id(device, inversion)
    return Device(cell, tuple(names), kind, width, length, max(1, math.ceil(width / finger - 1e-9)), role,
                  current=current, inversion=inversion, gm_over_id=ratio, gm=ratio * current,
                  vgs=gate_voltage(device, inversion, source_v),
                  vdsat=extract.ekv_saturation_voltage(inversion, TEMPERATURE_C),
                  ro=1.0 / (device["lambda"] * current))


def rppd_resistance(width_um, length_um):
    return (RPPD_SHEET_OHM * length_um / (width_um + RPPD_WIDTH_OFFSET_UM)
            + 2.0 * RPPD_END_OHM_UM / width_um)


def rppd_length(resistance, width_um):
    body = resistance - 2.0 * RPPD_END_OHM_UM / width_um
    if body <= 0:
        raise SizingError(f"{resistance:g} ohm is below the contacts of a {width_um:g} um rppd")
    return grid(body * (width_um + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM)


def resistor(cell, names, resistance, width, role=""):
    return Device(cell, tuple(names), RPPD, width, rppd_length(resistance, width), role=role,
                  resistance=resistance)


def cmim_capacitance(side_um):
    return CMIM_F_PER_UM2 * side_um ** 2 + CMIM_F_PER_UM * 4 * side_um


def capacitor(cell, names, capacitance, role=""):
    side = grid(math.sqrt(capacitance / CMIM_F_PER_UM2), PLATE_GRID_UM)
    return Device(cell, tuple(names), CMIM, side, side, role=role, capacitance=cmim_capacitance(side))


def ota(table):
    cell = "zifamp_ota"
    density = OTA_PMOS_DENSITY
    diode = mosfet(table, cell, ["XMPB"], PMOS, OTA_PMOS_LENGTH_UM, OTA_DIODE_A, OTA_DIODE_A / density,
                   role="bias diode")
    tail = mosfet(table, cell, ["XMPT"], PMOS, OTA_PMOS_LENGTH_UM, TAIL_A, TAIL_A / density, role="tail")
    pair = mosfet(table, cell, ["XMP1", "XMP2"], PMOS, PAIR_LENGTH_UM, PAIR_A, PAIR_A / PAIR_DENSITY,
                  role="input pair")
    if pair.gm < GM1_MIN_S:
        raise SizingError(f"gm1 {pair.gm * 1e3:.3g} mS is below {GM1_MIN_S * 1e3:.3g} mS")

    # loads, their cascodes and the replica that biases the cascode gate
    load = mosfet(table, cell, ["XMN3", "XMN4"], NMOS, LOAD_LENGTH_UM, PAIR_A, PAIR_A / LOAD_DENSITY,
                  role="stage 1 load")
    replica = mosfet(table, cell, ["XMN7"], NMOS, LOAD_LENGTH_UM, REPLICA_A, REPLICA_A / REPLICA_DENSITY,
                     role="load replica")
    cascode_gate = replica.vgs + CASCODE_GATE_A * CASCODE_SHIFT_OHM
    cascode = mosfet(table, cell, ["XMN5", "XMN6"], NMOS, CASCODE_LENGTH_UM, PAIR_A, PAIR_A / CASCODE_DENSITY,
                     role="cascode")
    load_drain = source_voltage(lookup(table, NMOS, CASCODE_LENGTH_UM), cascode.inversion, cascode_gate)
    cascode.vgs = cascode_gate - load_drain
    gate_source = mosfet(table, cell, ["XMPC"], PMOS, OTA_PMOS_LENGTH_UM, CASCODE_GATE_A,
                         CASCODE_GATE_A / density, role="cascode gate source")
    if abs(load.vgs - STAGE1_CM_TARGET_V) > STAGE1_CM_WINDOW_V:
        raise SizingError(f"the loads' vgs of {load.vgs:.3f} V is not near {STAGE1_CM_TARGET_V} V")

    # stage 2 mirrors the loads, and carries more because its drain sits higher
    nmos_device = lookup(table, NMOS, LOAD_LENGTH_UM)
    mirror_gain = math.exp(nmos_device["lambda"] * (OUTPUT_CM_V - load_drain))
    stage2_current = STAGE2_RATIO * PAIR_A * mirror_gain
    stage2 = mosfet(table, cell, ["XMN8", "XMN9"], NMOS, LOAD_LENGTH_UM, STAGE2_RATIO * PAIR_A,
                    STAGE2_RATIO * load.w, role="stage 2")
    stage2.current, stage2.gm = stage2_current, stage2.gm * mirror_gain
    stage2.ro = 1.0 / (nmos_device["lambda"] * stage2_current)
    fixed = mosfet(table, cell, ["XMP10", "XMP11"], PMOS, OTA_PMOS_LENGTH_UM, FIXED_LOAD_A,
                   FIXED_LOAD_A / density, role="stage 2 fixed load")
    steered_current = STEERED_RATIO * CMFB_DIODE_A
    steered = mosfet(table, cell, ["XMP12", "XMP13"], PMOS, OTA_PMOS_LENGTH_UM, steered_current,
                     STEERED_RATIO * CMFB_DIODE_A / CMFB_DIODE_DENSITY, role="stage 2 steered load")

    sense = resistor(cell, ["XRS1", "XRS2"], SENSE_OHM, NARROW_RPPD_UM, role="stage 1 common-mode sense")
    shift = resistor(cell, ["XRC"], CASCODE_SHIFT_OHM, NARROW_RPPD_UM, role="cascode gate shift")
    bypass = capacitor(cell, ["XCS1", "XCS2"], SENSE_BYPASS_F, role="common-mode sense bypass")
    cc = capacitor(cell, ["XCC1", "XCC2"], CC_FIXED_F, role="Miller capacitor, fixed part")
    cc_switched = capacitor(cell, ["XCW1", "XCW2"], CC_SWITCHED_F, role="Miller capacitor, switched part")
    split = Device(cell, ("XMW1", "XMW2"), NMOS, SPLIT_SWITCH_W_UM, SPLIT_SWITCH_L_UM,
                   math.ceil(SPLIT_SWITCH_W_UM / FINGER_UM - 1e-9), role="Miller split switch")
    inverter = [Device(cell, (name,), kind, width, SPLIT_SWITCH_L_UM, 1, role="g16 inverter")
                for name, kind, width in (("XMI1", PMOS, INVERTER_W_UM[0]), ("XMI2", NMOS, INVERTER_W_UM[1]))]
    cc_total = cc.capacitance + cc_switched.capacitance
    rz = resistor(cell, ["XRZ1", "XRZ2"], RZ_OHM, WIDE_RPPD_UM, role="zero resistor")

    pmos_ro = 1.0 / (lookup(table, PMOS, OTA_PMOS_LENGTH_UM)["lambda"] * (FIXED_LOAD_A + steered_current))
    output_ohm = 1.0 / (1.0 / stage2.ro + 1.0 / pmos_ro + 1.0 / NETWORK_OHM)
    notes = {"load_drain": load_drain, "cascode_gate": cascode_gate, "mirror_gain": mirror_gain,
             "ugf": pair.gm / (2 * math.pi * cc_total), "ugf_g16": pair.gm / (2 * math.pi * cc.capacitance),
             "cc_total": cc_total, "pmos_ro": pmos_ro,
             "split_ohm": switch_ohm(table, SPLIT_SWITCH_W_UM, SPLIT_SWITCH_L_UM, SPLIT_SWITCH_GATE_V,
                                     SPLIT_SWITCH_CHANNEL_V),
             "stage2_gain": stage2.gm * output_ohm, "sense_over_ro": SENSE_OHM / pair.ro,
             "rz_gm2": RZ_OHM * stage2.gm}
    return Block([diode, tail, pair, cascode, load, gate_source, replica, stage2, fixed, steered,
                  sense, bypass, shift, cc, cc_switched, split] + inverter + [rz], notes)


def switch_ohm(table, width, length, gate_v, channel_v):
    """On resistance at zero drain voltage, g = (I_spec / UT) softplus(x) sigmoid(x), with tt numbers."""
    device = lookup(table, NMOS, length)
    argument = ((gate_v - device["vth"]) / device["n"] - channel_v) / (2.0 * UT)
    conductance = (specific_current(device, width / length) / UT * math.log1p(math.exp(argument))
                   / (1.0 + math.exp(-argument)))
    return 1.0 / conductance


def cmfb(table):
    cell = "zifamp_cmfb"
    bias = mosfet(table, cell, ["XMPB"], PMOS, CMFB_BIAS_LENGTH_UM, CMFB_BIAS_A,
                  CMFB_BIAS_A / CMFB_BIAS_DENSITY, role="bias diode")
    tail = mosfet(table, cell, ["XMPT"], PMOS, CMFB_BIAS_LENGTH_UM, CMFB_TAIL_A,
                  CMFB_TAIL_A / CMFB_BIAS_DENSITY, role="error amplifier tail")
    pair = mosfet(table, cell, ["XMP1", "XMP2"], PMOS, CMFB_PAIR_LENGTH_UM, CMFB_TAIL_A / 2,
                  CMFB_PAIR_AREA_UM2 / CMFB_PAIR_LENGTH_UM, role="error amplifier pair")
    mirror = mosfet(table, cell, ["XMN1", "XMN2"], NMOS, CMFB_MIRROR_LENGTH_UM, CMFB_TAIL_A / 2,
                    CMFB_MIRROR_AREA_UM2 / CMFB_MIRROR_LENGTH_UM, role="error amplifier mirror")

    # the transconductor's source sits on its degeneration, which lifts its gate through n
    degeneration_v = TRANSCONDUCTOR_A * TRANSCONDUCTOR_DEGENERATION_OHM
    transconductor = mosfet(table, cell, ["XMNS"], NMOS, TRANSCONDUCTOR_LENGTH_UM, TRANSCONDUCTOR_A,
                            TRANSCONDUCTOR_A / TRANSCONDUCTOR_DENSITY, role="transconductor",
                            source_v=degeneration_v)
    diode = mosfet(table, cell, ["XMPD"], PMOS, OTA_PMOS_LENGTH_UM, CMFB_DIODE_A,
                   CMFB_DIODE_A / CMFB_DIODE_DENSITY, role="cmfb diode")

    degenerated = pair.gm / (1.0 + pair.gm * CMFB_DEGENERATION_OHM)
    items = [bias, tail, pair, mirror, transconductor, diode,
             resistor(cell, ["XRD1", "XRD2"], CMFB_DEGENERATION_OHM, NARROW_RPPD_UM, role="pair degeneration"),
             resistor(cell, ["XRA1", "XRA2", "XRA3", "XRA4", "XRB1"], DIVIDER_OHM, NARROW_RPPD_UM,
                      role="sense divider"),
             resistor(cell, ["XRR1", "XRR2"], DIVIDER_OHM, NARROW_RPPD_UM, role="reference divider"),
             resistor(cell, ["XRSD"], TRANSCONDUCTOR_DEGENERATION_OHM, NARROW_RPPD_UM,
                      role="transconductor degeneration"),
             capacitor(cell, ["XCY"], Y_CAP_F, role="dominant pole")]
    return Block(items, {"degenerated_gm": degenerated, "y": transconductor.vgs + degeneration_v,
                           "slew": CMFB_TAIL_A / Y_CAP_F})


def bias(table):
    cell = "zifamp_bias"
    items = []
    notes = {}
    for cascode_name, bottom_name, units in SINKS:
        current = units * BIAS_UNIT_A
        width = current / BIAS_DENSITY
        bottom = mosfet(table, cell, [bottom_name], NMOS, BIAS_LENGTH_UM, current, width,
                        role=f"sink bottom, {units} unit" + ("s" if units > 1 else ""))
        cascode_gate = bottom.vgs + BIAS_UNIT_A * BIAS_SHIFT_OHM
        cascode = mosfet(table, cell, [cascode_name], NMOS, BIAS_CASCODE_LENGTH_UM, current, width,
                         role=f"sink cascode, {units} unit" + ("s" if units > 1 else ""))
        drain = source_voltage(lookup(table, NMOS, BIAS_CASCODE_LENGTH_UM), cascode.inversion, cascode_gate)
        cascode.vgs = cascode_gate - drain
        items += [cascode, bottom]
        notes.setdefault("vds", drain)
        notes.setdefault("cascode_gate", cascode_gate)
    items[0].role, items[1].role = "reference cascode", "reference bottom"
    items.append(resistor(cell, ["XRB"], BIAS_SHIFT_OHM, NARROW_RPPD_UM, role="gate shift"))
    return Block(items, notes)


def trim(table, gm1, cascode_gm, load_gds):
    unit_current = TRIM_BIAS_A / TRIM_DIODE_UNITS
    diode = mosfet(table, "zifamp_trim", ["XMPB"], PMOS, TRIM_UNIT_L_UM, TRIM_BIAS_A,
                   TRIM_DIODE_UNITS * TRIM_UNIT_W_UM, finger=TRIM_UNIT_W_UM, role="bias diode")
    unit = mosfet(table, "zifamp_trim_unit", ["XMPU"], PMOS, TRIM_UNIT_L_UM, unit_current, TRIM_UNIT_W_UM,
                  role="unit source")
    half = Device("zifamp_trim_half", ("XMPU1", "XMPU2"), PMOS, TRIM_UNIT_W_UM, TRIM_UNIT_L_UM, 1,
                  role="half cell, two units in series")
    switches = [Device(cell, ("XMSP", "XMSN", "XMSD"), PMOS, TRIM_SWITCH_W_UM, TRIM_SWITCH_L_UM, 1,
                       role=f"{cell.split('_')[-1]} cell switches")
                for cell in ("zifamp_trim_unit", "zifamp_trim_half")]

    # the cascode takes the injected current from the load's ro, and the pair cancels it
    fraction = cascode_gm / (cascode_gm + load_gds)
    sigma_vt = AVT_PMOS_VUM / math.sqrt(TRIM_UNIT_W_UM * TRIM_UNIT_L_UM)
    return Block([diode, unit, half] + switches,
                 {"lsb": unit_current * fraction / gm1, "fraction": fraction, "sigma_vt": sigma_vt,
                  "sigma_unit": unit.gm_over_id * sigma_vt})


def fbnet(table):
    cell = "zifamp_fbnet"
    units = ["XRIP", "XRIN"] + [f"XRF{side}{index}" for side in "PN" for index in range(1, 5)]
    device = lookup(table, NMOS, SHORT_L_UM)
    switch = Device(cell, ("XMSH",), NMOS, SHORT_W_UM, SHORT_L_UM,
                    math.ceil(SHORT_W_UM / SHORT_FINGER_UM - 1e-9), role="calibration short")

    # on resistance at zero drain voltage, g = (I_spec / UT) sqrt(IC) sigmoid, with tt numbers
    aspect = SHORT_W_UM / SHORT_L_UM
    argument = ((SHORT_GATE_V - device["vth"]) / device["n"] - SHORT_CHANNEL_V) / (2.0 * UT)
    softplus = math.log1p(math.exp(argument))
    conductance = specific_current(device, aspect) / UT * softplus / (1.0 + math.exp(-argument))
    return Block([resistor(cell, units, UNIT_OHM, WIDE_RPPD_UM, role="network unit"), switch],
                 {"short_ohm": 1.0 / conductance})


def comparator(table):
    cell = "zifamp_comp"
    area = 2.0 * (AVT_NMOS_VUM / COMPARATOR_PAIR_SIGMA_V) ** 2
    fingers = math.ceil(area / COMPARATOR_PAIR_LENGTH_UM / COMPARATOR_FINGER_UM - 1e-9)
    width = fingers * COMPARATOR_FINGER_UM
    pair = Device(cell, ("XM1", "XM2"), NMOS, width, COMPARATOR_PAIR_LENGTH_UM, fingers, role="input pair")
    pair.notes = {"sigma": math.sqrt(2.0) * AVT_NMOS_VUM / math.sqrt(width * pair.l), "gain": 1.0}

    # latch devices are set for speed, and only their offset is checked here
    latch = []
    terms = [pair.notes["sigma"]]
    for names, kind, (w, l, gain), avt in ((("XM3", "XM4"), NMOS, LATCH_NMOS, AVT_NMOS_VUM),
                                           (("XM5", "XM6"), PMOS, LATCH_PMOS, AVT_PMOS_VUM)):
        device = Device(cell, names, kind, w, l, math.ceil(w / COMPARATOR_FINGER_UM - 1e-9), role="latch")
        sigma = math.sqrt(2.0) * avt / math.sqrt(w * l)
        device.notes = {"sigma": sigma, "gain": gain}
        terms.append(sigma * gain)
        latch.append(device)
    total = math.sqrt(sum(term ** 2 for term in terms))
    if total > COMPARATOR_SIGMA_V:
        raise SizingError(f"comparator offset sigma {total * 1e3:.2f} mV is over {COMPARATOR_SIGMA_V * 1e3:g} mV")
    return Block([pair] + latch, {"area": area, "total": total})


def derive(table):
    amplifier = ota(table)
    load = amplifier["XMN3"]
    load_gds = lookup(table, NMOS, load.l)["lambda"] * load.current
    return {"zifamp_ota": amplifier, "zifamp_cmfb": cmfb(table), "zifamp_bias": bias(table),
            "zifamp_trim": trim(table, amplifier["XMP1"].gm, amplifier["XMN5"].gm, load_gds),
            "zifamp_fbnet": fbnet(table), "zifamp_comp": comparator(table)}


def all_devices(result):
    return [item for block in result.values() for item in block.devices]


# netlist reading

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_netlist(path):
    """Kit device sizes in um by (subcircuit, instance); the top level is the subcircuit ""."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    sizes = {}
    cell = ""
    for number, line in logical_lines(path.read_text()):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            cell = tokens[1].lower()
            continue
        if head.startswith(".ends"):
            cell = ""
            continue
        if not head.startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1].lower()
        if model not in KIT_DEVICES:
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        where = f"{path.name}:{number}: {tokens[0]}"
        values = {}
        for key in ("w", "l", "ng"):
            if key not in parameters:
                if key == "ng":
                    continue
                raise NetlistError(f"{where} has no {key}")
            try:
                values[key] = spice_number(parameters[key])
            except ValueError:
                raise NetlistError(f"{where} has a garbled {key}={parameters[key]}") from None
        ng = values.get("ng", 1.0 if model in (NMOS, PMOS) else None)
        if ng is not None and (ng != int(ng) or ng < 1):
            raise NetlistError(f"{where} has ng={ng:g}")
        key = (cell, tokens[0].upper())
        if key in sizes:
            raise NetlistError(f"{where} appears twice in {cell or 'the top level'}")
        sizes[key] = {"model": model, "w": round(values["w"] * 1e6, 6), "l": round(values["l"] * 1e6, 6),
                      "ng": None if ng is None else int(ng), "line": number}
    return sizes


def instance(netlist, cell, name):
    try:
        return netlist[(cell.lower(), name.upper())]
    except KeyError:
        raise NetlistError(f"{name} is not a kit device in {cell}") from None


def drawn(devices_by_cell):
    """Netlist sizes for every derived instance, read from spice/."""
    netlists = {}
    result = {}
    for item in all_devices(devices_by_cell):
        if item.file not in netlists:
            netlists[item.file] = read_netlist(item.file)
        for name in item.names:
            result[(item.cell, name)] = instance(netlists[item.file], item.cell, name)
    return result


# sizes.md

def number(value, scale=1.0, digits=3):
    """Three significant figures without an exponent."""
    if value is None:
        return ""
    value *= scale
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value)))) if value else 0
    return f"{value:.{decimals}f}"


def fixed(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def mos_table(items):
    lines = ["| instances | role | type | W (um) | L (um) | ng | Id (uA) | IC | gm/Id (1/V) | gm (uS) "
             "| Vgs (V) | Vdsat (V) | ro (kOhm) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        if item.kind not in (NMOS, PMOS):
            continue
        lines.append(f"| {', '.join(item.names)} | {item.role} | {item.kind.split('_')[-1]} | {item.w:g} "
                     f"| {item.l:g} | {item.ng} | {number(item.current, 1e6)} | {fixed(item.inversion, 2)} "
                     f"| {fixed(item.gm_over_id, 1)} | {number(item.gm, 1e6)} | {fixed(item.vgs)} "
                     f"| {fixed(item.vdsat)} | {number(item.ro, 1e-3)} |")
    return lines


def passive_table(items, netlist):
    lines = ["| instances | role | value | W (um) | L (um) | drawn L (um) | drawn value |",
             "|---|---|---|---|---|---|---|"]
    for item in items:
        if item.kind == RPPD:
            value = f"{item.resistance / 1e3:g} kOhm"
            lengths = sorted({netlist[(item.cell, name)]["l"] for name in item.names})
            drawn_values = ", ".join(f"{rppd_resistance(item.w, length) / 1e3:.4g} kOhm" for length in lengths)
        elif item.kind == CMIM:
            value = f"{item.capacitance * 1e12:.3g} pF"
            lengths = sorted({netlist[(item.cell, name)]["l"] for name in item.names})
            drawn_values = ", ".join(f"{cmim_capacitance(length) * 1e12:.3g} pF" for length in lengths)
        else:
            continue
        lines.append(f"| {', '.join(item.names)} | {item.role} | {value} | {item.w:g} | {item.l:g} "
                     f"| {', '.join(f'{length:g}' for length in lengths)} | {drawn_values} |")
    return lines


def render(result, netlist):
    amplifier, loop, reference = result["zifamp_ota"], result["zifamp_cmfb"], result["zifamp_bias"]
    dac, network, comparator_block = result["zifamp_trim"], result["zifamp_fbnet"], result["zifamp_comp"]
    ota_notes, cmfb_notes, trim_notes = amplifier.notes, loop.notes, dac.notes
    pair, load, replica = amplifier["XMP1"], amplifier["XMN3"], amplifier["XMN7"]
    stage2, tail = amplifier["XMN8"], amplifier["XMPT"]
    cmfb_pair, switch, comp_pair = loop["XMP1"], network["XMSH"], comparator_block["XM1"]

    lines = [
        "Generated by sizing/sizes.py from sizing/devices.csv and the rppd and cap_cmim sizes in spice/. "
        "Do not edit.",
        "",
        "# Device sizes",
        "",
        "The sizes in spice/ follow from the design rules in sizing/sizes.py and the unit-device numbers "
        "in devices.csv (n, K_n, Vth and lambda for each length, at tt and 27 C). "
        "tests/test_netlist_sizes.py checks every instance listed here against its netlist by name. "
        "MOSFETs and capacitors must match exactly. An rppd must match in width and in the length of "
        "its units, and its drawn length must give its value within "
        f"{RPPD_TOLERANCE * 100:g} %.",
        "",
        "Operating points use the EKV interpolation built on the same numbers: "
        "I_spec = 2 n^2 K_n (W/L) UT^2, IC = Id / I_spec, gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))) and "
        "Vgs = Vth + n Vs + 2 n UT ln(exp(sqrt(IC)) - 1) - Vs with the source Vs above the bulk. "
        "The saturation voltage is 2 UT sqrt(IC + 1/4) + 3 UT, and ro is 1 / (lambda Id). "
        "Voltages are magnitudes, and every finger is 10 um wide unless stated.",
        "",
        f"An rppd is R = {RPPD_SHEET_OHM:g} ohm/sq x L / (W + {RPPD_WIDTH_OFFSET_UM:g} um) + "
        f"2 x {RPPD_END_OHM_UM:g} ohm um / W at tt. The kit adds 0.006 um to W in the rppd subcircuit and "
        "r3_cmc adds another 0.006 um (xw), and an operating point of the kit's rppd at res_typ and 27 C "
        "agrees with this formula within 0.01 %. Lengths are rounded to 0.01 um. A cap_cmim is a square "
        f"at {CMIM_F_PER_UM2 * 1e15:g} fF/um2 and {CMIM_F_PER_UM * 1e18:g} aF/um, with its side rounded "
        "to 1 um.",
        "",
        "## OTA (zifamp_ota)",
        "",
    ]
    lines += mos_table(amplifier.devices)
    lines += [
        "",
        f"Every PMOS on the ib net runs at {OTA_PMOS_DENSITY * 1e6:g} uA/um at l=0.5 um, so the tail is "
        f"{TAIL_A / OTA_DIODE_A:g} times the diode and each ratio is a finger count. "
        f"gm1 is {pair.gm * 1e3:.3g} mS against the {GM1_MIN_S * 1e3:g} mS that keeps it above 1 mS at "
        f"ss_hot, and gm1 / (2 pi Cc) is {ota_notes['ugf'] / 1e6:.0f} MHz.",
        "",
        f"Cc is split. At gain 4 both parts act, {ota_notes['cc_total'] * 1e12:.2f} pF a side. While g16 is "
        f"high the inverter pulls g4 low, the switches open and only the fixed part is left, so gm1 / (2 pi Cc) "
        f"rises to {ota_notes['ugf_g16'] / 1e6:.0f} MHz and the loop at beta 0.064 crosses over near "
        f"{0.064 * ota_notes['ugf_g16'] / 1e6:.0f} MHz. The switches sit on the stage-1 side, where the swing is "
        f"small. Their Ron estimate from the tt numbers at a {SPLIT_SWITCH_GATE_V:g} V gate and a {SPLIT_SWITCH_CHANNEL_V:g} V channel "
        f"is {ota_notes['split_ohm']:.0f} ohm, against {SPLIT_SWITCH_SIMULATED_OHM:g} ohm simulated at ss_cold, "
        f"in series with the switched part beside Rz of {RZ_OHM:g} ohm.",
        "",
        f"The loads' Vgs of {load.vgs:.3f} V sets stage 1's output common mode. The cascode gate sits at "
        f"the replica's {replica.vgs:.3f} V plus {CASCODE_GATE_A * CASCODE_SHIFT_OHM:.2f} V, "
        f"{ota_notes['cascode_gate']:.3f} V, which leaves {ota_notes['load_drain']:.3f} V on the loads "
        f"with the cascodes' body effect through n. This is below the loads' saturation voltage of "
        f"{load.vdsat:.3f} V, so the estimate puts them at the edge of saturation, and the openloop "
        "bench's gain is the check.",
        "",
        f"Stage 2 is {STAGE2_RATIO} times the loads, {STAGE2_RATIO * PAIR_A * 1e6:.0f} uA for equal drain "
        f"voltages. Its drain at {OUTPUT_CM_V:g} V against the loads' {ota_notes['load_drain']:.2f} V "
        f"adds exp(lambda dVds) = {ota_notes['mirror_gain']:.3f}, so it carries "
        f"{stage2.current * 1e6:.0f} uA with gm2 {stage2.gm * 1e3:.3g} mS. The fixed and steered PMOS loads "
        f"carry {(FIXED_LOAD_A + STEERED_RATIO * CMFB_DIODE_A) * 1e6:.0f} uA at the CMFB's balance point, "
        "and the CMFB moves the steered part to supply stage 2 and the network. Into ro "
        f"{stage2.ro / 1e3:.3g} kOhm, the PMOS loads' {ota_notes['pmos_ro'] / 1e3:.3g} kOhm and the "
        f"{NETWORK_OHM / 1e3:g} kOhm network, stage 2's gain is {ota_notes['stage2_gain']:.1f} "
        f"({20 * math.log10(ota_notes['stage2_gain']):.1f} dB). Rz is {ota_notes['rz_gm2']:.2f} times "
        f"1/gm2, and the sense resistors are {ota_notes['sense_over_ro']:.2f} times the pair's ro.",
        "",
        f"The tail's saturation voltage is {tail.vdsat:.3f} V by the estimate, above the "
        "0.12 V of room that it must keep at ss_cold. The openloop bench checks that room.",
        "",
        "## CMFB (zifamp_cmfb)",
        "",
    ]
    lines += mos_table(loop.devices)
    lines += [
        "",
        f"Each side of the error amplifier's pair has gm {cmfb_pair.gm * 1e6:.3g} uS, and "
        f"{CMFB_DEGENERATION_OHM / 1e3:g} kOhm of degeneration brings it to "
        f"{cmfb_notes['degenerated_gm'] * 1e6:.3g} uS. The tail slews y at "
        f"{cmfb_notes['slew'] / 1e6:.2g} V/us. The transconductor's source sits "
        f"{TRANSCONDUCTOR_A * TRANSCONDUCTOR_DEGENERATION_OHM:.2f} V up on its degeneration, so y rests near "
        f"{cmfb_notes['y']:.3f} V. The steered loads in the OTA are {STEERED_RATIO} times the cmfb diode.",
        "",
        "## Bias (zifamp_bias)",
        "",
    ]
    lines += mos_table(reference.devices)
    lines += [
        "",
        f"Each sink is built from {BIAS_UNIT_A * 1e6:g} uA units of one 10 um finger. The "
        f"{BIAS_SHIFT_OHM / 1e3:g} kOhm resistor puts the cascode gates at "
        f"{reference.notes['cascode_gate']:.3f} V, which leaves {reference.notes['vds']:.3f} V on the "
        f"bottom devices against their saturation voltage of {reference['XMN0'].vdsat:.3f} V.",
        "",
        "## Trim (zifamp_trim)",
        "",
    ]
    lines += mos_table(dac.devices)
    lines += [
        "",
        f"The diode is {TRIM_DIODE_UNITS} unit fingers of {TRIM_UNIT_W_UM:g} um, so a unit carries "
        f"{TRIM_BIAS_A / TRIM_DIODE_UNITS * 1e6:.3f} uA and the half cell, two units in series, half of it. "
        f"The cascode passes {trim_notes['fraction']:.3f} of an injected current past the load's ro, so the "
        f"LSB referred to the input is {trim_notes['lsb'] * 1e3:.3f} mV at gm1 {pair.gm * 1e3:.3g} mS. "
        f"With Avt {AVT_PMOS_VUM * 1e3:g} mV um a unit's sigma(Vt) is {trim_notes['sigma_vt'] * 1e3:.2f} mV, "
        f"or {trim_notes['sigma_unit'] * 100:.2f} % of its current. The switches are not sized from "
        "an operating point.",
        "",
        "## Feedback network (zifamp_fbnet)",
        "",
        f"Rin is one {UNIT_OHM / 1e3:g} kOhm rppd unit and Rf four in series, all {WIDE_RPPD_UM:g} um wide. "
        f"Ssh is {switch.w:g} um by {switch.l:g} um in {switch.ng} fingers of {SHORT_FINGER_UM:g} um. "
        f"The netlist records {SHORT_SIMULATED_OHM:g} ohm from simulation at ss_cold. "
        f"The estimate from devices.csv, with the tt and 27 C numbers at a {SHORT_GATE_V:g} V gate and a "
        f"{SHORT_CHANNEL_V:g} V channel, is {network.notes['short_ohm']:.0f} ohm. K_n and Vth come from the 0.13 um "
        "unit device in saturation at 0.6 V, which describes a switch at zero drain voltage poorly, so "
        "the simulated value is the one that sets the detection gain.",
        "",
        "## Comparator (zifamp_comp)",
        "",
        f"The comparator's offset sigma must stay below {COMPARATOR_SIGMA_V * 1e3:g} mV. The pair takes "
        f"{COMPARATOR_PAIR_SIGMA_V * 1e3:g} mV of it, which with Avt {AVT_NMOS_VUM * 1e3:g} mV um needs "
        f"WL of {comparator_block.notes['area']:.2f} um2 per device, {comp_pair.w:g} um by {comp_pair.l:g} um in "
        f"{comp_pair.ng} fingers of {COMPARATOR_FINGER_UM:g} um ({comp_pair.notes['sigma'] * 1e3:.2f} mV). "
        "The latch is sized for speed. Its offsets, referred to the input by the gains in the "
        "comparator's own comments, bring the total to "
        f"{comparator_block.notes['total'] * 1e3:.2f} mV.",
        "",
        "| instances | role | type | W (um) | L (um) | ng | sigma (mV) | gain to input | at input (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in comparator_block.devices:
        sigma, gain = item.notes["sigma"], item.notes["gain"]
        lines.append(f"| {', '.join(item.names)} | {item.role} | {item.kind.split('_')[-1]} | {item.w:g} "
                     f"| {item.l:g} | {item.ng} | {sigma * 1e3:.2f} | {gain:g} | {sigma * gain * 1e3:.2f} |")
    lines += [
        "",
        "## Resistors and capacitors",
        "",
        "The drawn columns are read from spice/.",
        "",
    ]
    lines += passive_table(all_devices(result), netlist)
    lines += ["", "## First cut", ""]
    lines += FIRST_CUT.split("\n")
    lines.append("")
    return "\n".join(lines)


def main():
    table = devices.read_table()
    result = derive(table)
    OUTPUT.write_text(render(result, drawn(result)))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
