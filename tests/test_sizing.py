import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import devices, extract, sizes, sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"

# parameters of the synthetic curves in CASES
N_TRUE = 1.30
K_TRUE = 250e-6
VTH_TRUE = 0.35
ASPECT = 2.0
LAMBDA_TRUE = 0.25
LAMBDA_VDS = 0.6

VGS = np.round(np.arange(0.0, 1.2001, 0.005), 6)
VDS = np.round(np.arange(0.005, 1.2001, 0.005), 6)


def within(value, truth, tolerance=0.02):
    return abs(value / truth - 1.0) <= tolerance


def transfer(n=N_TRUE, k_n=K_TRUE, vth=VTH_TRUE):
    return extract.ekv_current(VGS, vth, n, k_n, ASPECT)


def output(lam=LAMBDA_TRUE):
    return 20e-6 * np.exp(lam * (VDS - LAMBDA_VDS)) * np.tanh(VDS / 0.05)


def read_case(name):
    columns = sweep.read_wrdata(CASES / name)
    current_name = [name for name in columns if name != "v-sweep"][0]
    return columns["v-sweep"], sweep.sweep_current(columns, current_name)


# known answers from files

def test_transfer_case_recovers_n_k_vth():
    vgs, current = read_case("transfer_nmos.dat")
    assert within(extract.slope_factor(vgs, current), N_TRUE)
    k_n, vth = extract.square_law(vgs, current, ASPECT)
    assert within(k_n, K_TRUE)
    assert within(vth, VTH_TRUE)


def test_output_case_recovers_lambda():
    vds, current = read_case("output_nmos.dat")
    assert within(extract.channel_length_modulation(vds, current, LAMBDA_VDS), LAMBDA_TRUE)


# factor of 2 and swapped sign

@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_n_fails_check(factor):
    # a higher threshold keeps the sweep's start in weak inversion at n = 2.6
    value = extract.slope_factor(VGS, transfer(n=N_TRUE * factor, vth=0.6))
    assert not within(value, N_TRUE)
    assert within(value, N_TRUE * factor)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_k_fails_check(factor):
    k_n, _ = extract.square_law(VGS, transfer(k_n=K_TRUE * factor), ASPECT)
    assert not within(k_n, K_TRUE)
    assert within(k_n, K_TRUE * factor)


def test_wrong_aspect_ratio_fails_check():
    k_n, _ = extract.square_law(VGS, transfer(), ASPECT / 2)
    assert not within(k_n, K_TRUE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_lambda_fails_check(factor):
    value = extract.channel_length_modulation(VDS, output(LAMBDA_TRUE * factor), LAMBDA_VDS)
    assert not within(value, LAMBDA_TRUE)
    assert within(value, LAMBDA_TRUE * factor)


def test_negative_n_raises():
    falling = transfer()[::-1]
    with pytest.raises(extract.ExtractionError, match="falls"):
        extract.slope_factor(VGS, falling)


def test_negative_k_raises():
    with pytest.raises(extract.ExtractionError, match="negative"):
        extract.square_law(VGS, -transfer(), ASPECT)


def test_falling_sqrt_slope_raises():
    with pytest.raises(extract.ExtractionError, match="falls"):
        extract.square_law(VGS, transfer()[::-1], ASPECT)


def test_negative_lambda_raises():
    with pytest.raises(extract.ExtractionError, match="not positive"):
        extract.channel_length_modulation(VDS, output(-LAMBDA_TRUE), LAMBDA_VDS)


def test_pmos_current_with_wrong_sign_raises():
    vgs, current = read_case("transfer_pmos_wrong_sign.dat")
    assert np.all(current < 0)
    with pytest.raises(extract.ExtractionError, match="negative"):
        extract.slope_factor(vgs, current)


def test_triode_point_raises():
    with pytest.raises(extract.ExtractionError, match="saturation"):
        extract.channel_length_modulation(VDS, output(), 0.02)


# steepest segment in both orders

@pytest.mark.parametrize("steep_first", [True, False])
def test_slope_factor_takes_steepest_segment(steep_first):
    steep = 1.0 / (1.2 * extract.thermal_voltage(27.0))
    shallow = steep / 1.5
    vgs = np.round(np.arange(0.0, 0.4001, 0.005), 6)
    knee = 0.2
    if steep_first:
        log_current = np.where(vgs < knee, steep * vgs, steep * knee + shallow * (vgs - knee))
    else:
        log_current = np.where(vgs < knee, shallow * vgs, shallow * knee + steep * (vgs - knee))
    assert within(extract.slope_factor(vgs, 1e-12 * np.exp(log_current)), 1.2)


@pytest.mark.parametrize("steep_first", [True, False])
def test_square_law_takes_steepest_segment(steep_first):
    steep, shallow = 0.02, 0.01
    vgs = np.round(np.arange(0.3, 1.2001, 0.005), 6)
    knee = 0.75
    rise = vgs - 0.3
    if steep_first:
        root = np.where(vgs < knee, steep * rise, steep * (knee - 0.3) + shallow * (vgs - knee))
    else:
        root = np.where(vgs < knee, shallow * rise, shallow * (knee - 0.3) + steep * (vgs - knee))
    root = root + 1e-4
    k_n, _ = extract.square_law(vgs, root ** 2, 1.0)
    assert within(k_n, 2 * steep ** 2)


# bad input

@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "header_only.dat", "nan.dat",
                                  "garbled.dat", "short_row.dat"])
def test_bad_sweep_file_raises(name):
    with pytest.raises(sweep.DataError):
        sweep.read_wrdata(CASES / name)


@pytest.mark.parametrize("vgs, current", [
    ([], []),
    (VGS, np.where(VGS > 0.5, np.nan, transfer())),
    (VGS[::-1], transfer()),
    (np.concatenate([VGS[:100], VGS[90:]]), np.concatenate([transfer()[:100], transfer()[90:]])),
    (VGS, ["x"] * VGS.size),
    (VGS[:-1], transfer()),
    (VGS[:5], transfer()[:5]),
])
def test_bad_arrays_raise(vgs, current):
    with pytest.raises(extract.ExtractionError):
        extract.slope_factor(vgs, current)
    with pytest.raises(extract.ExtractionError):
        extract.square_law(vgs, current, ASPECT)


def test_lambda_outside_sweep_raises():
    with pytest.raises(extract.ExtractionError, match="outside"):
        extract.channel_length_modulation(VDS, output(), 1.5)


# ekv helpers

@pytest.mark.parametrize("inversion", [0.1, 1.0, 10.0])
def test_overdrive_and_inversion_are_inverse(inversion):
    overdrive = extract.ekv_overdrive(inversion, 1.25)
    assert within(extract.ekv_inversion(0.3 + overdrive, 0.3, 1.25), inversion, 1e-9)


def test_ekv_matches_square_law_in_strong_inversion():
    current = extract.ekv_current(1.2, VTH_TRUE, N_TRUE, K_TRUE, ASPECT)
    assert within(current, K_TRUE / 2 * ASPECT * (1.2 - VTH_TRUE) ** 2, 0.05)


# decks and ngspice runs

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* comment\nosdi 'psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_transfer_deck_has_threads_model_and_diffusion(fake_kit):
    deck = sweep.transfer_deck("pmos")
    assert "set num_threads=1" in deck
    assert "cornerMOSlv.lib mos_tt" in deck
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == len(sweep.LENGTHS_UM)
    for line in instances:
        assert "sg13_lv_pmos" in line
        assert all(f"{key}=" in line for key in ("as", "ad", "ps", "pd"))
        assert "as=0.34p" in line and "ps=2.68u" in line


def fake_run(returncode, stdout, write_data):
    def run(command, cwd, **kwargs):
        if write_data:
            (Path(cwd) / "transfer_nmos.dat").write_text((CASES / "transfer_nmos.dat").read_text())
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def test_run_deck_reads_data(fake_kit, tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run", fake_run(0, "No. of Data Rows : 241\n", True))
    columns = sweep.run_deck("transfer_nmos", "* deck\n", tmp_path / "run")
    assert columns["v-sweep"].size == VGS.size
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("returncode, stdout, write_data", [
    (1, "Error: unknown subckt\n", False),
    (0, "Error: no such vector\n", True),
    (0, "", False),
])
def test_run_deck_fails_loudly(fake_kit, tmp_path, monkeypatch, returncode, stdout, write_data):
    monkeypatch.setattr(sweep.subprocess, "run", fake_run(returncode, stdout, write_data))
    with pytest.raises(sweep.SimulationError):
        sweep.run_deck("transfer_nmos", "* deck\n", tmp_path / "run")


def test_missing_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SimulationError):
        sweep.transfer_deck("nmos")


# sizes from a synthetic table

def synthetic():
    return sizes.derive(devices.read_table(CASES / "devices.csv"))


def test_sizes_known_answers():
    result = synthetic()
    ota = result["zifamp_ota"]

    # pmos l=1.5u: n 1.22, K_n 84 uA/V2, 120 uA in 300/1.5 gives IC 3.59 and gm/Id 12.9 /V
    assert within(ota["XMP1"].gm, 1.547e-3, 0.005)

    # nmos l=2u: vth 0.23 V, IC 9.42 at 120 uA in 40/2
    assert abs(ota["XMN3"].vgs - 0.4444) < 1e-3
    assert within(ota["XMN8"].current, 600e-6 * math.exp(0.27 * (0.6 - ota.notes["load_drain"])), 1e-9)
    assert within(ota["XMN8"].current, 664.6e-6, 0.005)
    assert within(ota.notes["ugf"], 1.547e-3 / (2 * math.pi * 4.0915e-12), 0.005)

    # split cc: 28 um and 44 um plates, 1.1805 pF and 2.9110 pF; gain 16 keeps the first alone
    assert within(ota.notes["cc_total"], 4.0915e-12, 1e-4)
    assert within(ota.notes["ugf_g16"], 1.547e-3 / (2 * math.pi * 1.1805e-12), 0.005)
    assert within(result["zifamp_trim"].notes["lsb"], 0.531e-3, 0.01)
    assert within(result["zifamp_comp"].notes["area"], 2 * (3.9 / 1.13) ** 2, 1e-9)
    assert within(result["zifamp_fbnet"].notes["short_ohm"], 51.9, 0.02)

    # the split switch's estimate is the short's formula: 90/0.13 at 1.08 V and 0.365 V gives the short's 51.9 ohm
    table = devices.read_table(CASES / "devices.csv")
    assert within(sizes.switch_ohm(table, 90.0, 0.13, 1.08, 0.365), 51.9, 0.02)
    assert within(sizes.switch_ohm(table, 45.0, 0.13, 1.08, 0.365), 2 * 51.9, 0.02)


def test_sizes_follow_the_rules():
    result = synthetic()
    ota, cmfb = result["zifamp_ota"], result["zifamp_cmfb"]
    assert (ota["XMPT"].w, ota["XMPT"].ng) == (240.0, 24)
    assert (ota["XMP1"].w, ota["XMP1"].l, ota["XMP1"].ng) == (300.0, 1.5, 30)
    assert ota["XMN8"].w == 5 * ota["XMN3"].w
    assert ota["XMP12"].w == 23 * cmfb["XMPD"].w
    assert (ota["XCC1"].w, ota["XCC1"].l) == (28.0, 28.0)
    assert (ota["XCW1"].w, ota["XCW1"].l) == (44.0, 44.0)
    assert (ota["XMW1"].w, ota["XMW1"].l, ota["XMW1"].ng) == (100.0, 0.13, 10)
    assert (result["zifamp_trim"]["XMPB"].w, result["zifamp_trim"]["XMPB"].ng) == (24.0, 12)
    assert (result["zifamp_comp"]["XM1"].w, result["zifamp_comp"]["XM1"].ng) == (24.0, 6)
    assert result["zifamp_fbnet"]["XMSH"].ng == 18


def test_sizes_independent_of_row_order():
    forward = sizes.all_devices(synthetic())
    backward = sizes.all_devices(sizes.derive(devices.read_table(CASES / "devices_reversed.csv")))
    assert forward == backward


# rppd and cap_cmim against the kit at tt, 27 C (operating points of the kit's own subcircuits)

@pytest.mark.parametrize("width, length, ohm", [(0.5, 192.0, 97640.16), (0.5, 9.6, 5015.07),
                                                (2.0, 7.42, 993.87), (1.0, 20.0, 5208.34)])
def test_rppd_resistance_matches_kit(width, length, ohm):
    assert within(sizes.rppd_resistance(width, length), ohm, 1e-4)


def test_rppd_length_inverts_resistance():
    assert sizes.rppd_length(100e3, 0.5) == 196.65
    assert sizes.rppd_length(1e3, 2.0) == 7.47
    assert within(sizes.rppd_resistance(0.5, sizes.rppd_length(15e3, 0.5)), 15e3, 1e-3)


def test_rppd_below_contacts_raises():
    with pytest.raises(sizes.SizingError, match="contacts"):
        sizes.rppd_length(100.0, 0.5)


def test_cmim_side():
    assert sizes.capacitor("cell", ["XC"], 3.6e-12).w == 49.0
    assert sizes.capacitor("cell", ["XC"], 8e-12).w == 73.0


# tables that break a rule

def edited_table(tmp_path, kind, length, column, factor=None):
    lines = (CASES / "devices.csv").read_text().splitlines()
    header = [line for line in lines if line.startswith("device,")][0].split(",")
    kept = []
    for line in lines:
        cells = line.split(",")
        if cells[:2] == [kind, length]:
            if factor is None:
                continue
            index = header.index(column)
            cells[index] = f"{float(cells[index]) * factor:.4f}"
        kept.append(",".join(cells))
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(kept) + "\n")
    return devices.read_table(path)


def test_missing_length_raises(tmp_path):
    table = edited_table(tmp_path, "sg13_lv_pmos", "1.5", None)
    with pytest.raises(sizes.SizingError, match="sg13_lv_pmos at l = 1.5 um"):
        sizes.derive(table)


def test_low_gm1_raises(tmp_path):
    table = edited_table(tmp_path, "sg13_lv_pmos", "1.5", "k_n_ua_per_v2", 0.25)
    with pytest.raises(sizes.SizingError, match="gm1"):
        sizes.derive(table)


def test_high_load_vgs_raises(tmp_path):
    table = edited_table(tmp_path, "sg13_lv_nmos", "2", "vth_v", 1.5)
    with pytest.raises(sizes.SizingError, match="vgs"):
        sizes.derive(table)


def test_comparator_over_budget_raises(monkeypatch):
    monkeypatch.setattr(sizes, "LATCH_PMOS", (8.0, 0.2, 1.5))
    with pytest.raises(sizes.SizingError, match="comparator"):
        sizes.derive(devices.read_table(CASES / "devices.csv"))


@pytest.mark.parametrize("name, error", [("missing.csv", FileNotFoundError),
                                         ("devices_garbled.csv", ValueError),
                                         ("empty.dat", ValueError)])
def test_bad_device_table_raises(name, error):
    with pytest.raises(error):
        devices.read_table(CASES / name)
