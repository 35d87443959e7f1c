import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cm1loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cm1loop"


def ring(zeta, sign=1, baseline=0.39, amplitude=1e-3, frequency=2e6, start=1e-6, end=6e-6, step=1e-9):
    """a kicked second-order loop: flat before start, then a decaying sine of natural frequency and damping"""
    omega = 2 * math.pi * frequency
    sigma = zeta * omega
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = [index * step for index in range(int(end / step))]
    values = [baseline if time < start else
              baseline + sign * amplitude * math.exp(-sigma * (time - start)) * math.sin(damped * (time - start))
              for time in times]
    return times, values


def test_schematic_break():
    text, path, net = cm1loop.break_loop((CASES / "schematic.spice").read_text())
    assert (path, net) == ("xcore.xota", "cm1")
    ota = text[text.index(".subckt zifamp_ota"):text.index(".ends zifamp_ota")]
    assert ota.count(f" {cm1loop.BROKEN} ") == 2 + 2
    assert "XMN3 trimp cm1_brk vss vss" in ota and "XMN4 trimn cm1_brk vss vss" in ota
    assert "XRS1 x1 cm1 vss" in ota
    assert f"Vcm1brk {cm1loop.BROKEN} cm1 dc 0 ac 0" in ota
    assert f"Icm1brk 0 {cm1loop.BROKEN} dc 0 ac 0" in ota
    core = text[text.index(".subckt zifamp_core"):]
    assert "Vcm1brk" not in core and "Vcm1brk" not in text[text.index(".subckt zifamp_cmfb"):]


def test_extracted_break():
    text, path, net = cm1loop.break_loop((CASES / "extracted.spice").read_text())
    assert (path, net) == ("xcore", "xota_cm1")
    assert text.count(f" {cm1loop.BROKEN} ") == 3 + 2
    assert "X18 xota_x1 xota_cm1 cap_cmim" in text and "Cw1 xota_cm1 vss" in text
    assert text.index("Vcm1brk") < text.index(".ends zifamp_core")


def test_break_refuses_netlists_without_one_loop():
    extracted = (CASES / "extracted.spice").read_text()
    with pytest.raises(MeasureError, match="expected one"):
        cm1loop.break_loop(extracted.replace("xota_cm1", "xota_cmx"))
    with pytest.raises(MeasureError, match="nothing but the load gates"):
        cm1loop.break_loop(extracted.replace("X18 xota_x1 xota_cm1", "X18 xota_x1 xota_cmx")
                           .replace("X20 xota_x1 xota_cm1", "X20 xota_x1 xota_cmx"))
    schematic = (CASES / "schematic.spice").read_text()
    with pytest.raises(MeasureError, match="expected one"):
        cm1loop.break_loop(schematic.replace("XMP1 y sense s1", "XMP1 y cm1 s1"))
    with pytest.raises(MeasureError, match="both"):
        cm1loop.break_loop(extracted.replace("X9 trimn xota_cm1", "X9 trimn cm1"))


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_damping_of_a_known_ring(zeta, sign):
    times, values = ring(zeta, sign)
    assert cm1loop.damping_from_ring(times, values, 1e-6, 1e-6) == pytest.approx(zeta, rel=0.02)


def test_damping_without_ring_and_with_a_growing_one():
    times = [index * 1e-9 for index in range(3000)]
    values = [0.4 if time < 1e-6 else 0.4 + 1e-3 * math.exp(-(time - 1e-6) / 50e-9) for time in times]
    assert cm1loop.damping_from_ring(times, values, 1e-6, 1e-6) == 1.0
    times, values = ring(-0.05)
    with pytest.raises(MeasureError, match="grows"):
        cm1loop.damping_from_ring(times, values, 1e-6, 1e-6)
    with pytest.raises(MeasureError, match="span"):
        cm1loop.damping_from_ring(times, values, 0.0, 0.0)


def test_margin_of_known_dampings():
    assert cm1loop.margin_from_damping(0.5) == pytest.approx(51.83, abs=0.05)
    assert cm1loop.margin_from_damping(0.7) == pytest.approx(65.16, abs=0.05)
    assert cm1loop.margin_from_damping(1.0) == pytest.approx(76.35, abs=0.05)
    with pytest.raises(MeasureError):
        cm1loop.margin_from_damping(0.0)


def test_record_reading(tmp_path):
    good = tmp_path / "ring.dat"
    good.write_text("".join(f" {index * 1e-9:e}  {0.39 + index * 1e-6:e}\n" for index in range(20)))
    times, values = cm1loop.read_record(good)
    assert len(times) == 20 and values[3] == pytest.approx(0.390003)
    with pytest.raises(MeasureError, match="not two numbers"):
        cm1loop.read_record(CASES / "record_garbled.dat")
    with pytest.raises(MeasureError, match="missing"):
        cm1loop.read_record(tmp_path / "absent.dat")
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("".join(f" {(20 - index) * 1e-9:e}  0.39\n" for index in range(20)))
    with pytest.raises(MeasureError, match="increase"):
        cm1loop.read_record(backwards)
