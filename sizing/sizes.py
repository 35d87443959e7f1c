import math
import sys
from pathlib import Path

from sizing import devices, extract

OUTPUT = Path(__file__).resolve().parent / "sizes.md"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
TEMPERATURE_C = 27.0
UT = extract.thermal_voltage(TEMPERATURE_C)

# budgets at tt
TAIL_A = 150e-6
PAIR_A = TAIL_A / 2
GM1_MIN_S = 1e-3
GM1_SS_HOT_LOSS = 0.20
STAGE1_CM_V = 0.4
LOAD_DRAIN_V = 0.2
OUTPUT_CM_V = 0.6
STAGE2_A = 450e-6
GM2_MIN_S = 5e-3
STAGE2_GAIN_MIN_DB = 22.0
NETWORK_OHM = (4e3, 5e3)
TAIL_ROOM_V = 0.12
OUTPUT_HIGH_V = 0.85
SUPPLY_MIN_V = 1.08
UGF_HZ = 50e6
LOAD_F = 1e-12
LSB_V = 0.45e-3
TRIM_BIAS_A = 10e-6
TRIM_BITS = 5
TRIM_DNL_3SIGMA_LSB = 0.05e-3 / LSB_V
CMFB_TAIL_A = 20e-6
COMPARATOR_SIGMA_V = 3e-3
COMPARATOR_PAIR_SIGMA_V = 2.5e-3
AVT_NMOS_VUM = 3.9e-3
AVT_PMOS_VUM = 2.2e-3
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18

# design choices
PAIR_LENGTH_UM = 0.5
LOAD_OVERDRIVE_MIN_V = 0.1
TRIM_OVERDRIVE_V = 0.3
CMFB_LENGTH_UM = 1.0
COMPARATOR_LENGTH_UM = 0.25
FINGER_MAX_UM = 10.0


class SizingError(RuntimeError):
    pass


def specific_current(device, aspect_ratio=1.0):
    return extract.ekv_specific_current(device["n"], device["k_n"], aspect_ratio, TEMPERATURE_C)


def gm_over_id(device, inversion):
    return extract.ekv_gm_over_id(inversion, device["n"], TEMPERATURE_C)


def inversion_for_gm_over_id(device, target):
    """Invert gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC)))."""
    ratio = 2.0 / (device["n"] * UT * target) - 1.0
    if ratio <= 1.0:
        raise SizingError(f"gm/Id of {target:.1f} /V is beyond weak inversion (n = {device['n']:.3f})")
    return (ratio ** 2 - 1.0) / 4.0


def inversion_for_saturation(voltage):
    """Invert V_DSsat = 2 UT sqrt(IC + 1/4) + 3 UT."""
    root = (voltage - 3.0 * UT) / (2.0 * UT)
    if root <= 0.5:
        raise SizingError(f"{voltage:.3f} V is below the weak-inversion saturation voltage")
    return root ** 2 - 0.25


def fingers(width_um):
    return max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))


def rounded_width(width_um):
    count = fingers(width_um)
    finger = math.ceil(width_um / count * 100 - 1e-6) / 100
    return finger * count, count


def size(name, device_type, length_um, aspect_ratio, current, inversion, basis):
    width, count = rounded_width(aspect_ratio * length_um)
    return {"name": name, "device": device_type, "w": width, "l": length_um, "ng": count,
            "current": current, "inversion": inversion, "basis": basis}


def input_pair(table):
    device = table[(PMOS, PAIR_LENGTH_UM)]
    gm1 = GM1_MIN_S / (1.0 - GM1_SS_HOT_LOSS)
    inversion = inversion_for_gm_over_id(device, gm1 / PAIR_A)
    aspect = PAIR_A / (inversion * specific_current(device))
    overdrive = extract.ekv_overdrive(inversion, device["n"], TEMPERATURE_C)
    vsg = device["vth"] + overdrive
    basis = (f"gm1 {gm1 * 1e3:.3g} mS at {PAIR_A * 1e6:.0f} uA (1 mS at ss_hot after 20 % loss), "
             f"gm/Id {gm1 / PAIR_A:.1f} /V, IC {inversion:.2f}, n {device['n']:.3f}, "
             f"K_n {device['k_n'] * 1e6:.1f} uA/V2, Vth {device['vth']:.3f} V, Vsg {vsg:.3f} V, "
             f"L {PAIR_LENGTH_UM:g} um as the shortest length clear of the rise in n "
             f"({table[(PMOS, 0.25)]['n']:.2f} at 0.25 um), to keep gate area at gp and gn small")
    result = size("input pair", PMOS, PAIR_LENGTH_UM, aspect, PAIR_A, inversion, basis)
    result.update(gm=gm1, vsg=vsg)
    return result


def load_candidates(table):
    lengths = sorted(length for kind, length in table if kind == NMOS)
    rows = []
    for length in lengths:
        device = table[(NMOS, length)]
        inversion = extract.ekv_inversion(STAGE1_CM_V, device["vth"], device["n"], TEMPERATURE_C)
        aspect = PAIR_A / (inversion * specific_current(device))
        gm_load = PAIR_A * gm_over_id(device, inversion)
        gm2 = gm_load * STAGE2_A / PAIR_A
        rows.append({"length": length, "device": device, "inversion": inversion, "aspect": aspect,
                     "gm_load": gm_load, "gm2": gm2,
                     "overdrive": STAGE1_CM_V - device["vth"]})
    return rows


def stage1_load(table, gm1):
    # the longest length that keeps the loads out of weak inversion and still gives gm2,
    # because a longer load has less gm, hence less noise and mismatch referred to the input
    candidates = load_candidates(table)
    passing = [row for row in candidates
               if row["overdrive"] >= LOAD_OVERDRIVE_MIN_V and row["gm2"] >= GM2_MIN_S
               and row["gm_load"] < gm1]
    if not passing:
        raise SizingError("no nmos length carries 75 uA at 0.4 V with gm2 of 5 mS")
    chosen = max(passing, key=lambda row: row["length"])
    device = chosen["device"]
    basis = (f"Vgs {STAGE1_CM_V:.2f} V at {PAIR_A * 1e6:.0f} uA, Vth {device['vth']:.3f} V, "
             f"IC {chosen['inversion']:.2f}, gm {chosen['gm_load'] * 1e3:.3g} mS "
             f"({chosen['gm_load'] / gm1:.2f} gm1), longest L with Vth at most "
             f"{STAGE1_CM_V - LOAD_OVERDRIVE_MIN_V:.2f} V and gm2 at least {GM2_MIN_S * 1e3:.0f} mS")
    result = size("stage 1 load", NMOS, chosen["length"], chosen["aspect"], PAIR_A,
                  chosen["inversion"], basis)
    result.update(gm=chosen["gm_load"], candidates=candidates)
    return result


def stage2_nmos(table, load):
    device = table[(NMOS, load["l"])]
    ratio = STAGE2_A / PAIR_A
    aspect = ratio * load["w"] / load["l"]
    gm2 = load["gm"] * ratio
    ro = 1.0 / (device["lambda"] * STAGE2_A)
    basis = (f"{STAGE2_A * 1e6:.0f} uA at the load's Vgs of {STAGE1_CM_V:.2f} V, "
             f"{ratio:.0f} times the load, gm2 {gm2 * 1e3:.3g} mS, "
             f"lambda {device['lambda']:.3f} /V so ro {ro / 1e3:.2f} kOhm")
    result = size("stage 2 nmos", NMOS, load["l"], aspect, STAGE2_A, load["inversion"], basis)

    # same finger width as the load, so that the mirror ratio is a finger count
    result.update(w=load["w"] * ratio, ng=int(round(load["ng"] * ratio)), gm=gm2, ro=ro)
    return result


def stage2_pmos(table, nmos):
    # the pmos must leave the output its swing at 1.08 V, and its ro must not load the nmos much
    room = SUPPLY_MIN_V - OUTPUT_HIGH_V
    inversion = inversion_for_saturation(room)
    lengths = sorted(length for kind, length in table if kind == PMOS)
    for length in lengths:
        device = table[(PMOS, length)]
        ro = 1.0 / (device["lambda"] * STAGE2_A)
        if ro >= 4.0 * nmos["ro"]:
            break
    else:
        raise SizingError("no pmos length has four times the stage 2 nmos output resistance")
    aspect = STAGE2_A / (inversion * specific_current(device))
    basis = (f"{STAGE2_A * 1e6:.0f} uA, Vsd room {room:.2f} V at {SUPPLY_MIN_V:.2f} V with the output "
             f"at {OUTPUT_HIGH_V:.2f} V taken as Vdsat gives IC {inversion:.2f}, "
             f"lambda {device['lambda']:.3f} /V so ro {ro / 1e3:.1f} kOhm, shortest L with at least "
             f"4 times the nmos ro")
    result = size("stage 2 pmos load", PMOS, length, aspect, STAGE2_A, inversion, basis)
    result.update(ro=ro)
    return result


def stage2_gain(nmos, pmos):
    gains = []
    for network in NETWORK_OHM:
        resistance = 1.0 / (1.0 / nmos["ro"] + 1.0 / pmos["ro"] + 1.0 / network)
        gains.append((network, 20.0 * math.log10(nmos["gm"] * resistance)))
    return gains


def tail(table, pair):
    device = table[(PMOS, pair["l"])]
    inversion = inversion_for_saturation(TAIL_ROOM_V)
    aspect = TAIL_A / (inversion * specific_current(device))
    basis = (f"{TAIL_A * 1e6:.0f} uA, saturated at {TAIL_ROOM_V:.2f} V: "
             f"2 UT sqrt(IC + 1/4) + 3 UT = {TAIL_ROOM_V:.2f} V gives IC {inversion:.2f}, "
             f"same L as the pair")
    return size("tail", PMOS, pair["l"], aspect, TAIL_A, inversion, basis)


def compensation(pair, nmos):
    capacitance = pair["gm"] / (2.0 * math.pi * UGF_HZ)
    # square cap_cmim side from area and perimeter densities
    side = (-4 * CMIM_F_PER_UM + math.sqrt(16 * CMIM_F_PER_UM ** 2 + 4 * CMIM_F_PER_UM2 * capacitance)) \
        / (2 * CMIM_F_PER_UM2)
    return {"cc": capacitance, "side": side, "rz": 1.0 / nmos["gm"],
            "cm_load": LOAD_F + (1.0 + STAGE2_A / PAIR_A) * capacitance}


def trim_unit(table, pair, load):
    device_load = table[(NMOS, load["l"])]
    # injected current reaches stage 1's output through the cascode, less the part lost in the load's ro
    gds_load = device_load["lambda"] * PAIR_A
    fraction = load["gm"] / (load["gm"] + gds_load)
    lsb_current = LSB_V * pair["gm"] / fraction

    # unit mismatch from the midscale DNL, 2^5 - 1 units switch there
    units = 2 ** TRIM_BITS - 1
    sigma_unit = TRIM_DNL_3SIGMA_LSB / (3.0 * math.sqrt(units))
    for length in sorted(length for kind, length in table if kind == PMOS):
        device = table[(PMOS, length)]
        inversion = extract.ekv_inversion(device["vth"] + TRIM_OVERDRIVE_V, device["vth"],
                                          device["n"], TEMPERATURE_C)
        aspect = lsb_current / (inversion * specific_current(device))
        ratio = gm_over_id(device, inversion)
        area_needed = (ratio * AVT_PMOS_VUM / sigma_unit) ** 2
        if aspect * length * length >= area_needed:
            break
    else:
        raise SizingError("no pmos length gives the trim unit its matching area")
    basis = (f"LSB {LSB_V * 1e3:.2f} mV x gm1 {pair['gm'] * 1e3:.3g} mS / {fraction:.3f} "
             f"(cascode gm {load['gm'] * 1e3:.3g} mS against load gds {gds_load * 1e6:.1f} uS) "
             f"= {lsb_current * 1e6:.3f} uA, Vsg - Vth {TRIM_OVERDRIVE_V:.2f} V, gm/Id {ratio:.1f} /V, "
             f"sigma(I)/I per unit at most {sigma_unit * 100:.2f} % for 3 sigma DNL of "
             f"{TRIM_DNL_3SIGMA_LSB:.2f} LSB over {units} units, WL at least {area_needed:.1f} um2 "
             f"with Avt {AVT_PMOS_VUM * 1e3:.1f} mV um")
    result = size("trim unit", PMOS, length, aspect, lsb_current, inversion, basis)
    result.update(mirror=TRIM_BIAS_A / lsb_current)
    return result


def cmfb_pair(table, pair):
    device = table[(PMOS, CMFB_LENGTH_UM)]
    current = CMFB_TAIL_A / 2
    inversion = pair["inversion"]
    aspect = current / (inversion * specific_current(device))
    gm = current * gm_over_id(device, inversion)
    basis = (f"{current * 1e6:.0f} uA per side from a {CMFB_TAIL_A * 1e6:.0f} uA tail, IC {inversion:.2f} "
             f"as the input pair, gm {gm * 1e6:.0f} uS")
    return size("cmfb pair", PMOS, CMFB_LENGTH_UM, aspect, current, inversion, basis)


def comparator_pair(table):
    area = (AVT_NMOS_VUM / COMPARATOR_PAIR_SIGMA_V) ** 2
    width = area / COMPARATOR_LENGTH_UM
    rest = math.sqrt(COMPARATOR_SIGMA_V ** 2 - COMPARATOR_PAIR_SIGMA_V ** 2)
    device = table[(NMOS, COMPARATOR_LENGTH_UM)]
    basis = (f"sigma {COMPARATOR_PAIR_SIGMA_V * 1e3:.1f} mV from the pair leaves {rest * 1e3:.2f} mV of "
             f"the {COMPARATOR_SIGMA_V * 1e3:.0f} mV for the latch, Avt {AVT_NMOS_VUM * 1e3:.1f} mV um "
             f"needs WL {area:.2f} um2, Vth {device['vth']:.3f} V at 0.6 V common mode")
    result = size("comparator pair", NMOS, COMPARATOR_LENGTH_UM, width / COMPARATOR_LENGTH_UM,
                  None, None, basis)
    return result


def derive(table):
    pair = input_pair(table)
    load = stage1_load(table, pair["gm"])
    nmos = stage2_nmos(table, load)
    pmos = stage2_pmos(table, nmos)
    return {"pair": pair, "load": load, "stage2_nmos": nmos, "stage2_pmos": pmos,
            "tail": tail(table, pair), "compensation": compensation(pair, nmos),
            "gain2": stage2_gain(nmos, pmos), "trim": trim_unit(table, pair, load),
            "cmfb": cmfb_pair(table, pair), "comparator": comparator_pair(table)}


def table_row(item):
    current = "" if item["current"] is None else f"{item['current'] * 1e6:.3g}"
    inversion = "" if item["inversion"] is None else f"{item['inversion']:.2f}"
    return (f"| {item['name']} | {item['device']} | {item['w']:.2f} | {item['l']:g} | {item['ng']} | "
            f"{current} | {inversion} | {item['basis']} |")


def table_lambda(result):
    return 1.0 / (result["stage2_nmos"]["ro"] * STAGE2_A)


def render(result):
    pair, load = result["pair"], result["load"]
    nmos, pmos = result["stage2_nmos"], result["stage2_pmos"]
    comp, trim = result["compensation"], result["trim"]
    items = [pair, result["tail"], load, nmos, pmos, trim, result["cmfb"], result["comparator"]]
    gains = ", ".join(f"{gain:.1f} dB into {network / 1e3:.0f} kOhm" for network, gain in result["gain2"])
    short = [network for network, gain in result["gain2"] if gain < STAGE2_GAIN_MIN_DB]

    lines = [
        "Generated by sizing/sizes.py from sizing/devices.csv. Do not edit.",
        "",
        "# First-cut sizes",
        "",
        "The sizes follow the method of \"Design of a single-stage OTA\" (TU Dresden course report, "
        "sections 2 and 6) with the unit-device parameters in devices.csv, all at tt and 27 C. "
        "Strong inversion uses Id = (K_n/2)(W/L)(Vgs - Vth)^2. Because the report's square law "
        "does not cover weak and moderate inversion, currents and gm use the EKV interpolation "
        "built on the same numbers: I_spec = 2 n^2 K_n (W/L) UT^2, IC = Id / I_spec and "
        "gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))). The saturation voltage is taken as "
        "2 UT sqrt(IC + 1/4) + 3 UT. Widths are rounded up to 0.01 um per finger with fingers "
        f"of at most {FINGER_MAX_UM:g} um. Voltages are magnitudes.",
        "",
        "| device | type | W (um) | L (um) | ng | Id (uA) | IC | from |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [table_row(item) for item in items]
    lines += [
        "",
        "## Compensation",
        "",
        f"Cc = gm1 / (2 pi 50 MHz) = {comp['cc'] * 1e12:.2f} pF with gm1 = {pair['gm'] * 1e3:.3g} mS. "
        f"As a square cap_cmim at the kit's typical 1.5 fF/um2 and 40 aF/um this is "
        f"{comp['side']:.1f} um by {comp['side']:.1f} um. "
        f"Rz starts at 1/gm2 = {comp['rz']:.0f} Ohm. The output common mode then sees "
        f"C_L + (1 + I2/I1) Cc = {comp['cm_load'] * 1e12:.1f} pF.",
        "",
        "## Tail",
        "",
        "The tail's width comes from its saturation voltage with UT at 27 C. At -40 C, where the room "
        "across the tail is smallest, UT is lower and the same width saturates at a lower voltage. "
        "Because 3 UT alone is 0.08 V at 27 C, the 0.12 V room puts the tail in weak inversion "
        "and makes it wide.",
        "",
        "## Stage 1 loads and stage 2",
        "",
        "The loads' gates follow stage 1's own common mode, so stage 1's output sits at the loads' Vgs "
        f"and stage 2 mirrors them {STAGE2_A / PAIR_A:.0f} to 1 at the same length. The table below "
        f"gives each nmos length at Vgs = {STAGE1_CM_V:.2f} V and {PAIR_A * 1e6:.0f} uA. "
        f"The chosen length is {load['l']:g} um. The cascode devices take the loads' W and L.",
        "",
        "| L (um) | Vth (V) | Vgs - Vth (V) | IC | W for 75 uA (um) | gm load (mS) | gm2 (mS) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in load["candidates"]:
        lines.append(f"| {row['length']:g} | {row['device']['vth']:.3f} | {row['overdrive']:.3f} | "
                     f"{row['inversion']:.2f} | {row['aspect'] * row['length']:.1f} | "
                     f"{row['gm_load'] * 1e3:.3g} | {row['gm2'] * 1e3:.3g} |")
    mirror_error = math.exp(table_lambda(result) * (OUTPUT_CM_V - LOAD_DRAIN_V)) - 1.0
    lines += [
        "",
        f"The 6 to 1 ratio holds for equal drain voltages. Stage 2's drain sits at {OUTPUT_CM_V:.1f} V "
        f"and the loads' drains near {LOAD_DRAIN_V:.1f} V under their cascodes, so with lambda "
        f"{table_lambda(result):.3f} /V stage 2 carries about {mirror_error * 100:.0f} % more than "
        f"{STAGE2_A * 1e6:.0f} uA. Because lambda grows at lower Vds, this is a lower bound.",
        "",
        f"Stage 2 reaches {gains} with both devices' ro from lambda at 0.6 V.",
    ]
    if short:
        lines.append(f"This is short of the {STAGE2_GAIN_MIN_DB:.0f} dB budget into "
                     + " and ".join(f"{network / 1e3:.0f} kOhm" for network in short)
                     + ", mostly because of the nmos ro. The openloop bench decides whether the "
                     "first stage makes up for it.")
    lines += [
        "",
        "## Trim",
        "",
        "A trim current I injected at one side of stage 1 reaches that output through the cascode, "
        "less the part lost in the load's ro, and the pair cancels it with a differential input of "
        "I / gm1, so the input-referred LSB is V_lsb = I_lsb x fraction / gm1. The load's gm sets that "
        "fraction, gm / (gm + gds), and moves stage 1's common mode by I / (2 gm), "
        "which gives no differential term. "
        f"The unit cell carries {trim['current'] * 1e6:.3f} uA, so the {TRIM_BIAS_A * 1e6:.0f} uA "
        f"diode is {trim['mirror']:.1f} units wide at the unit's length. The half-LSB cell is not "
        "sized here.",
        "",
    ]
    return "\n".join(lines)


def main():
    table = devices.read_table()
    result = derive(table)
    OUTPUT.write_text(render(result))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
