import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import core_netlist  # noqa: E402
import spreads  # noqa: E402
import ugf  # noqa: E402
from measure import (MeasureError, check_log, noise_fit, one, parse_figures, sigma_upper,  # noqa: E402
                     stage1_resistance, strobe_gain, trim_steps, ugf_error_pct)

# chi-square 5 % points for 11 and 4 degrees of freedom, from the standard table
CHI2_11 = 4.575
CHI2_4 = 0.7107


def schematic_core():
    return "".join((ROOT / "spice" / f"{name}.spice").read_text()
                   for name in ("zifamp_core", "zifamp_ota", "zifamp_cmfb"))


def corner(tmp_path, netlist, header="header_ideal.spice"):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VICM": "0.25", "SIGNOFF_TEMP": "27",
               "SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / netlist),
               "SIGNOFF_DIR": str(tmp_path)}
    return blocks.Corner(environ)


# ngspice output

def test_figures_from_print_and_meas_lines():
    figures = parse_figures((CASES / "ugf.log").read_text() + "a0 = 1.25e+03\nvx_p = -4.2e-01\n")
    assert one(figures, "ugf_hz") == pytest.approx(57.01895e6)
    assert one(figures, "a0") == 1250
    assert one(figures, "vx_p") == -0.42


def test_figure_missing_repeated_or_garbled_fails():
    figures = parse_figures("a0 = 1\na0 = 2\nvx = 0.4.2\n")
    with pytest.raises(MeasureError):
        one(figures, "a0")
    with pytest.raises(MeasureError):
        one(figures, "vx")
    with pytest.raises(MeasureError):
        one(figures, "ugf_hz")


def test_error_lines_fail_and_warnings_pass():
    check_log((CASES / "trim.log").read_text(), "trim.sp")
    with pytest.raises(MeasureError, match="no crossover"):
        check_log((CASES / "failed.log").read_text(), "blocks_cmloop.sp")
    with pytest.raises(MeasureError):
        check_log("Warning from checkvalid: vector strobe_plus is not available or has zero length.\n", "x")


# statistics and figures

def test_sigma_bound_known_answer():
    values = [-1.0, 1.0] * 6
    s = math.sqrt(12 / 11)
    assert sigma_upper(values) == pytest.approx(s * math.sqrt(11 / CHI2_11), rel=1e-3)
    assert sigma_upper([v * 1e-3 + 5 for v in values]) == pytest.approx(s * 1e-3 * math.sqrt(11 / CHI2_11),
                                                                       rel=1e-3)
    assert sigma_upper([0, 0, 0, 2, -2]) == pytest.approx(math.sqrt(2) * math.sqrt(4 / CHI2_4), rel=1e-3)


def test_sigma_bound_needs_samples():
    with pytest.raises(MeasureError):
        sigma_upper([1.0, 2.0])
    with pytest.raises(MeasureError):
        sigma_upper([1.0, 2.0, float("nan")])


def test_ugf_error_either_side():
    assert ugf_error_pct(54e6, 60e6) == pytest.approx(10)
    assert ugf_error_pct(63e6, 60e6) == pytest.approx(5)
    assert ugf_error_pct(60e6, 54e6) == pytest.approx(11.111, rel=1e-4)
    with pytest.raises(MeasureError):
        ugf_error_pct(54e6, 0)
    with pytest.raises(MeasureError):
        ugf_error_pct(-54e6, 60e6)


def test_noise_fit_known_spectrum():
    def density(f):
        return (6e-9) ** 2 * (1 + 100e3 / f)
    vn, corner_hz = noise_fit(1e4, density(1e4), 1e6, density(1e6))
    assert vn == pytest.approx(6e-9, rel=1e-9)
    assert corner_hz == pytest.approx(100e3, rel=1e-9)
    with pytest.raises(MeasureError):
        noise_fit(1e6, density(1e6), 1e4, density(1e4))
    with pytest.raises(MeasureError):
        noise_fit(1e4, 1e-12, 1e6, 1e-20)


def test_trim_steps_from_log():
    result = spreads.trim_figures(parse_figures((CASES / "trim.log").read_text()))
    assert result["lsb"] == pytest.approx(0.5e-3)
    assert result["steps"] == pytest.approx([1.02, 1.99, 4.04, 8.1, 16.4])
    assert result["stephalf"] == pytest.approx(0.52)
    assert result["vos"] == pytest.approx(0.2e-3)


def test_trim_steps_fail_on_reversed_or_missing_case():
    vos = {0: 0.0, 1: 1e-3, 2: 2e-3, 4: 4e-3, 8: 8e-3, 16: 16e-3, 31: 31e-3, -31: -31e-3, "half": -0.5e-3}
    assert trim_steps(vos)[0] == pytest.approx(1e-3)
    reversed_vos = {key: -value for key, value in vos.items()}
    with pytest.raises(MeasureError):
        trim_steps(reversed_vos)
    del vos[8]
    with pytest.raises(MeasureError):
        trim_steps(vos)


def test_strobe_gain_sign_and_scale():
    assert strobe_gain(0.0934, -0.0934, 0.5e-3) == pytest.approx(186.8)
    assert strobe_gain(-0.0934, 0.0934, 0.5e-3) == pytest.approx(-186.8)
    assert strobe_gain(0.12, 0.02, 0.5e-3) == pytest.approx(100)
    with pytest.raises(MeasureError):
        strobe_gain(0.1, -0.1, 0)


def test_stage1_resistance():
    assert stage1_resistance(1000, 1e-3, 5e-3, 4e3) == pytest.approx(50e3)
    with pytest.raises(MeasureError):
        stage1_resistance(-1000, 1e-3, 5e-3, 4e3)


def test_spreads_json_keys():
    samples = [dict(vos=v * 1e-4, comp_vos=v * 1e-3, lsb=0.45e-3 + v * 1e-5, steps=[1 + v / 100] * 5,
                    stephalf=0.5 + v / 100, strobe_gain=180 + v) for v in (-1.0, 1.0) * 6]
    values = spreads.spreads(samples)
    bound = math.sqrt(12 / 11) * math.sqrt(11 / CHI2_11)
    assert values["samples"] == 12
    assert values["vos_pre_sigma_v"] == pytest.approx(1e-4 * bound, rel=1e-3)
    assert values["comp_vos_sigma_v"] == pytest.approx(1e-3 * bound, rel=1e-3)
    assert values["lsb_sigma_v"] == pytest.approx(1e-5 * bound, rel=1e-3)
    assert values["step_sigma_lsb"] == pytest.approx([0.01 * bound] * 5, rel=1e-3)
    assert values["strobe_gain"] == pytest.approx(180)
    assert values["strobe_gain_sigma"] == pytest.approx(bound, rel=1e-3)
    json.dumps(values)
    with pytest.raises(MeasureError):
        spreads.spreads(samples[:2])


# mismatch header

def test_mismatch_header_sections_and_seed():
    text = spreads.mismatch_header((CASES / "header_sampled.spice").read_text(), 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text
    assert "seed=1" not in text


def test_mismatch_header_without_seed_or_mos_fails():
    text = (CASES / "header_sampled.spice").read_text()
    with pytest.raises(MeasureError):
        spreads.mismatch_header(text.replace("seed=1 ", ""), 3)
    with pytest.raises(MeasureError):
        spreads.mismatch_header("* empty\n.option seed=1\n", 3)


def test_trim_case_levels():
    assert spreads.bits(5, 0) == {"t5": 0, "half": 0, "t0": 1, "t1": 0, "t2": 1, "t3": 0, "t4": 0}
    assert spreads.bits(-16, 1) == {"t5": 1, "half": 1, "t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 1}


# core netlist in both forms

@pytest.mark.parametrize("text, x1, x2, pair", [
    (lambda: schematic_core(), "xota.x1", "xota.x2", 1),
    (lambda: (CASES / "core_extracted.spice").read_text(), "xota_x1", "xota_x2", 2),
])
def test_topology_in_both_forms(text, x1, x2, pair):
    flat = core_netlist.flatten(text())
    topology = core_netlist.find_topology(flat)
    assert topology.x == {"p": x1, "n": x2}
    assert topology.out == {"p": "outn", "n": "outp"}
    assert len(topology.pair["p"]) == pair and len(topology.pair["n"]) == pair
    assert all(d.gate == x1 for d in topology.stage2["p"])
    assert all(d.gate == x2 for d in topology.stage2["n"])
    assert len(topology.miller["p"]) == 1 and len(topology.zero["p"]) == 1 and len(topology.sense["p"]) == 1


def test_extracted_fingers_and_wiring():
    flat = core_netlist.flatten((CASES / "core_extracted.spice").read_text())
    topology = core_netlist.find_topology(flat)
    assert sorted(d.path[0] for d in topology.stage2["p"]) == ["x10", "x9"]
    assert [d.path[0] for d in topology.stage2["n"]] == ["x11"]
    assert sorted(d.path[0] for d in topology.out_devices["p"]) == ["x10", "x12", "x9"]
    assert core_netlist.wiring_capacitance(flat, "xota_x1", exclude=("outn",)) == pytest.approx(12e-15)
    assert core_netlist.coupling_capacitance(flat, "xota_x1", "outn") == pytest.approx(3e-15)
    assert core_netlist.coupling_capacitance(flat, "outp", "outn") == pytest.approx(4e-15)
    assert topology.pair["p"][0].spice_name("xcore") == "n.xcore.x0.nsg13_lv_pmos"
    chain = blocks.sense_chain(flat, "sensen")
    assert [d.path[0] for d in chain] == ["x24", "x25"]
    assert [d.path[0] for d in blocks.sense_chain(flat, "sensep")] == ["x22", "x23"]


def test_schematic_names():
    flat = core_netlist.flatten(schematic_core())
    topology = core_netlist.find_topology(flat)
    assert topology.pair["n"][0].spice_name("xcore") == "n.xcore.xota.xmp2.nsg13_lv_pmos"
    assert [d.path for d in blocks.sense_chain(flat, "sensep")] == [["xcmfb", "xra1"], ["xcmfb", "xra2"]]


def test_netlist_faults_fail():
    text = (CASES / "core_extracted.spice").read_text()
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.find_topology(core_netlist.flatten(text.replace(" gn xota_tail", " gp xota_tail")))
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.flatten(text.replace("cap_cmim l=26u", "cap_mystery l=26u"))
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.flatten(text, top="zifamp_ota")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.flatten(text.replace("sensep sensen", "sensep"))


# comparator load on the outputs

def comparator_loads(text):
    return sorted((d.gate, d.path[-1]) for d in blocks.comparator_inputs(text))


def test_comparator_inputs_through_chop_switches():
    loads = comparator_loads((ROOT / "spice" / "zifamp_comp.spice").read_text())
    assert loads == sorted([("inp", "xmsan"), ("inp", "xmsap"), ("inp", "xmcbn"), ("inp", "xmcbp"), ("inp", "xm1"),
                            ("inn", "xmsbn"), ("inn", "xmsbp"), ("inn", "xmcan"), ("inn", "xmcap"), ("inn", "xm2")])


def test_comparator_inputs_on_the_pair():
    assert comparator_loads((CASES / "comparator_direct.spice").read_text()) == [("inn", "xm2"), ("inp", "xm1")]


def test_comparator_inputs_broken_path_fails():
    text = (ROOT / "spice" / "zifamp_comp.spice").read_text()
    with pytest.raises(MeasureError):
        blocks.comparator_inputs(text.replace("XRGA sga ga vss", "XRGA sga gx vss"))
    with pytest.raises(MeasureError):
        blocks.comparator_inputs((CASES / "comparator_ideal.spice").read_text())


def test_drain_capacitance_either_order():
    values = {"cjd": 1.0, "cgdol": 0.1, "cjs": 2.0, "cgsol": 0.2}
    for nets in (["tail", "gp", "x1", "tail"], ["x1", "gp", "tail", "tail"]):
        device = core_netlist.Device(["x1"], "sg13_lv_pmos", nets)
        assert blocks.drain_capacitance(values, device, "x1") == pytest.approx(1.1)
        assert blocks.drain_capacitance(values, device, "gp") == 0


# parameter file

def test_params_round_trip_and_missing(tmp_path):
    params = {name: index + 0.5 for index, name in enumerate(blocks.MODEL_PARAMS)}
    path = tmp_path / "model_params.inc"
    blocks.write_params(path, params, "tt")
    assert blocks.params_from_file(path) == pytest.approx(params)
    assert "zm_comp_vos" in path.read_text()
    del params["ron"]
    with pytest.raises(MeasureError):
        blocks.write_params(path, params, "tt")
    path.write_text(path.read_text().replace(".param zm_ron", "* zm_ron"))
    with pytest.raises(MeasureError):
        blocks.params_from_file(path)


def test_corner_without_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner(tmp_path, "no_such_netlist.spice")


# decks on ideal stand-ins of known value

def test_passives_known_values(tmp_path):
    flat = core_netlist.flatten((CASES / "core_extracted.spice").read_text())
    topology = core_netlist.find_topology(flat)
    resistances, capacitances = blocks.passives(corner(tmp_path, "core_extracted.spice"),
                                                topology.zero["p"] + blocks.sense_chain(flat, "sensen"),
                                                topology.miller["p"] + topology.sense["p"])
    assert resistances == pytest.approx([2e3] * 3, rel=1e-6)
    assert capacitances == pytest.approx([3e-12] * 2, rel=1e-6)


def test_feedback_network_known_values(tmp_path):
    rin, rf, rf16, ron = blocks.feedback_network(corner(tmp_path, "fbnet_ideal.spice"))
    assert rin == pytest.approx(1e3, rel=1e-3)
    assert rf == pytest.approx(4010, rel=1e-4)
    assert rf16 == pytest.approx(16010, rel=1e-4)
    assert ron == pytest.approx(20, rel=1e-3)


def test_network_load_known_values(tmp_path):
    # each gain sees the capacitor beyond the string that it leaves open, through that string and its switch
    cnet, rnet, cnet16, rnet16 = blocks.network_load(corner(tmp_path, "fbnet_loaded.spice"))
    assert cnet == pytest.approx(0.5e-12, rel=5e-3)
    assert rnet == pytest.approx(16010, rel=5e-3)
    assert cnet16 == pytest.approx(1e-12, rel=5e-3)
    assert rnet16 == pytest.approx(4010, rel=5e-3)


def test_network_load_without_capacitance_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a capacitance"):
        blocks.network_load(corner(tmp_path, "fbnet_ideal.spice"))


def test_comparator_offset_from_ramp(tmp_path):
    case = corner(tmp_path, "comparator_ideal.spice")
    figures = blocks.run_deck(spreads.comparator_deck(case, case.header, tmp_path))
    offset = one(figures, "comp_vos")
    step = 2 * spreads.RAMP_END / 60
    assert offset == pytest.approx(1.3e-3, abs=step / 2)
    assert offset == pytest.approx(1.25e-3, abs=2e-6)


def test_model_ugf_known_answer(tmp_path, monkeypatch):
    # a strong stage 2 and no stage-1 capacitance leave the unity gain at gm1 / (2 pi cc)
    osdi = ROOT / "build" / "model" / "zifamp.osdi"
    assert osdi.is_file(), "make model first"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    params = {name: 0.0 for name in blocks.MODEL_PARAMS}
    params.update(gm1=1e-3, r1=1e7, gx=1e-3, vx=0.4, cc=4e-12, rw=20, rz=1, gm2=1.0, r2=1e5, fcm=1e6, vn=1e-9,
                  lsb=0.5e-3, rin=1e3, rf=4e3, rf16=16e3, ron=20, rnet=1e3, rnet16=1e3, step0=1, step1=2, step2=4,
                  step3=8, step4=16, stephalf=0.5)
    path = tmp_path / "model_params.inc"
    blocks.write_params(path, params, "tt")
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 4e-12), rel=0.01)

    # the same cc split in two, the switched part closed at gain 4
    params.update(cc=1e-12, ccw=3e-12)
    blocks.write_params(path, params, "tt")
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 4e-12), rel=0.01)

    # g16 high opens the switch and leaves cc alone
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path, g16=True)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 1e-12), rel=0.02)

    # with g16 high the plate's coupling to x, in series with the floating part, joins cc: 1.5 pF and 3 pF
    # add 1 pF. At gain 4 the closed switch shorts it
    params["cwx"] = 1.5e-12
    blocks.write_params(path, params, "tt")
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path, g16=True)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 2e-12), rel=0.02)
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 4e-12), rel=0.01)
    params["cwx"] = 0

    # cx joins x and the output directly; behind an rz of 1 Mohm cc no longer counts
    params.update(cc=4e-12, ccw=0, rz=1e6, cx=2e-12)
    blocks.write_params(path, params, "tt")
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * 2e-12), rel=0.02)
    params.update(rz=1, cx=0)

    # the pair's transcapacitance adds j w cdg1 to gm1, so unity gain moves to gm1 / sqrt(cc^2 - cdg1^2)
    params["cdg1"] = 2e-12
    blocks.write_params(path, params, "tt")
    f_model = ugf.model(corner(tmp_path, "fbnet_ideal.spice"), path)
    assert f_model == pytest.approx(1e-3 / (2 * math.pi * math.sqrt(4e-12 ** 2 - 2e-12 ** 2)), rel=0.01)


def test_split_miller_capacitor_and_its_switch():
    topology = core_netlist.find_topology(core_netlist.flatten(schematic_core()))
    for side, x in (("p", "xota.x1"), ("n", "xota.x2")):
        assert len(topology.miller[side]) == 1 and x in topology.miller[side][0].nets
        assert len(topology.switched[side]) == 1 and x not in topology.switched[side][0].nets
        assert [d.path[-1] for d in topology.switches[side]] == ["xmw1" if side == "p" else "xmw2"]
    unsplit = core_netlist.find_topology(core_netlist.flatten((CASES / "core_extracted.spice").read_text()))
    assert unsplit.switched == {"p": [], "n": []} and unsplit.switches == {"p": [], "n": []}


@pytest.mark.parametrize("chop", [0.0, 1.2])
def test_comparator_model_decides_at_the_rising_edge(tmp_path, monkeypatch, chop):
    # the input changes sign 100 ns after each rising clock edge; q must keep the sign of the edge, inverted
    # while chop crosses the inputs
    osdi = ROOT / "build" / "model" / "zifamp.osdi"
    assert osdi.is_file(), "make model first"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "latch.sp"
    deck.write_text(f"""comparator model, decision at the rising edge
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 250n 1n 1n 249n 500n)
Vinp inp 0 pwl(0 0.6 350n 0.6 351n 0.59 500n 0.59 501n 0.6 850n 0.6 851n 0.61)
Vinn inn 0 pwl(0 0.6 200n 0.6 201n 0.599 700n 0.599 701n 0.601)
Vchop chop 0 {chop}
Ncomp vdd 0 clk chop inp inn q comp
.model comp zifamp_comp_va vos=0
.control
tran 1n 1u
meas tran first find v(q) at=480n
meas tran second find v(q) at=980n
let q_first = first
let q_second = second
print q_first q_second
.endc
.end
""")
    figures = blocks.run_deck(deck)
    high, low = ("q_first", "q_second") if chop == 0 else ("q_second", "q_first")
    # at 250 ns inp - inn = +1 mV (q high) though it is -9 mV later in that phase
    assert one(figures, high) > 1.1
    # at 750 ns it is -1 mV (q low) though +9 mV later in that phase
    assert one(figures, low) < 0.1


@pytest.mark.parametrize("g16, gain", [(0.0, 4.0), (1.2, 16.0)])
def test_model_gain_follows_g16(tmp_path, monkeypatch, g16, gain):
    osdi = ROOT / "build" / "model" / "zifamp.osdi"
    assert osdi.is_file(), "make model first"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "gain.sp"
    deck.write_text(f"""model closed-loop gain at g16 = {g16}
.include {ROOT / 'model' / 'nominal.inc'}
.include {ROOT / 'model' / 'zifamp_model.spice'}
Vdd vdd 0 1.2
Vcm vcmref 0 0.6
Vg16 g16 0 {g16}
Vip inp 0 0.255
Vin inn 0 0.245
Xdut vdd 0 vdd 0 vcmref inp inn outp outn 0 0 0 0 0 0 0 0 0 q g16 0 zifamp_model
.control
op
let model_gain = (v(outn) - v(outp)) / 10m
print model_gain
.endc
.end
""")
    # nominal rin and rf are 1 and 4 or 16 kohm with no source resistance; a0 near 60 dB takes 0.5 to 2 %
    assert one(blocks.run_deck(deck), "model_gain") == pytest.approx(gain, rel=0.025)
