import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "track"
sys.path.insert(0, str(ROOT / "model"))

import tracking  # noqa: E402
import track  # noqa: E402
from tracking import TrackError  # noqa: E402


# step size at the pins

def test_lsb_at_pins_known_answers():
    # gain 4 without the source: (1 + 4) / 4 of the lsb, 8 lsb of 0.5 mV are 5 mV
    assert 8 * tracking.lsb_at_pins(0.5e-3, 1e3, 4e3, source=0) == pytest.approx(5e-3)
    assert 8 * tracking.lsb_at_pins(0.5e-3, 1e3, 16e3, source=0) == pytest.approx(4.25e-3)
    # with the mixer's 100 ohm the gain is 4k / 1.1k
    assert tracking.pin_gain(1e3, 4e3) == pytest.approx(4 / 1.1)
    assert tracking.lsb_at_pins(0.5e-3, 1e3, 4e3) == pytest.approx(0.5e-3 * 5.1 / 4)


def test_lsb_at_pins_refuses_bad_figures():
    with pytest.raises(TrackError):
        tracking.lsb_at_pins(0, 1e3, 4e3)
    with pytest.raises(TrackError):
        tracking.pin_gain(1e3, -4e3)


# records

def test_record_codes_and_changes():
    times, columns = tracking.read_record(CASES / "record.dat")
    grid, sampled = tracking.codes(times, columns["code"], 0.25e-6, 2.75e-6)
    assert list(grid * 1e6) == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5])
    assert list(sampled) == [0, 0, 1, 1, 0]
    assert tracking.code_changes(sampled) == 2
    assert tracking.code_changes([0, 0, 0]) == 0


def test_excursion_either_order():
    assert tracking.excursion([0, 1, -2, 0], 0) == 2
    assert tracking.excursion([-2, 1, 0, 0], 0) == 2
    assert tracking.excursion([5, 6, 4], 5) == 1
    with pytest.raises(TrackError):
        tracking.excursion([], 0)


def test_residual_is_the_time_average_over_the_gain():
    times, columns = tracking.read_record(CASES / "record.dat")
    # 1 mV up to 2 us, -1 mV after: the mean from 1 to 3 us is 0, from 0 to 2 us is 1 mV
    assert tracking.residual(times, columns["vout"], 0, 2e-6, 4) == pytest.approx(0.25e-3, rel=1e-3)
    assert tracking.residual(times, columns["vout"], 2.5e-6, 3e-6, 4) == pytest.approx(-0.25e-3, rel=1e-6)
    assert tracking.residual(times, columns["vout"], 1e-6, 3e-6, 4) == pytest.approx(0, abs=2e-7)
    with pytest.raises(TrackError):
        tracking.residual(times, columns["vout"], 2e-6, 4e-6, 4)


def test_worst_either_order():
    assert tracking.worst([0.2e-3, -0.9e-3, 0.5e-3]) == pytest.approx(0.9e-3)
    assert tracking.worst([-0.9e-3, 0.5e-3, 0.2e-3]) == pytest.approx(0.9e-3)
    with pytest.raises(TrackError):
        tracking.worst([])
    with pytest.raises(TrackError):
        tracking.worst([1.0, float("nan")])


def test_missing_or_garbled_records_fail():
    with pytest.raises(TrackError):
        tracking.read_record(CASES / "missing.dat")
    with pytest.raises(TrackError):
        tracking.read_record(CASES / "record_garbled.dat")
    times, columns = tracking.read_record(CASES / "record_half_code.dat")
    with pytest.raises(TrackError):
        tracking.codes(times, columns["code"], 0.25e-6, 2.75e-6)
    times, columns = tracking.read_record(CASES / "record.dat")
    with pytest.raises(TrackError):
        tracking.codes(times, columns["code"], 0.25e-6, 5e-6)


def test_decimated_points():
    times, columns = tracking.read_record(CASES / "record.dat")
    grid, (vout,) = tracking.decimate(times, [columns["vout"]], 4)
    assert list(grid * 1e6) == pytest.approx([0, 1, 2, 3])
    assert list(vout * 1e3) == pytest.approx([1, 1, 1, -1])


# stimulus

def test_clock_file_edges(tmp_path):
    lines = track.clock_file(tmp_path / "clock.txt", 1.2e-6).read_text().split("\n")
    assert lines[:4] == ["0 0s", "2.5e-07 1s", "5e-07 0s", "7.5e-07 1s"]


def test_comparator_noise_takes_a_value_at_every_clock_edge():
    times, values = track.comparator_noise(np.random.default_rng(1), 1e-4, 1e-6, 2.2e-6)
    assert list(times * 1e9) == pytest.approx([0, 750, 1000, 1250, 1500, 1750, 2000, 2250])
    assert values[0] == values[1] == values[-1] == 0
    assert np.all(values[2:-1] != 0)
    with pytest.raises(Exception):
        track.comparator_noise(np.random.default_rng(1), -1e-4, 1e-6, 3e-6)


def test_comparator_noise_sigma():
    values = track.comparator_noise(np.random.default_rng(2), 1e-4, 1e-6, 2.001e-3)[1][2:-1]
    assert np.std(values) == pytest.approx(1e-4, rel=0.05)


def test_step_sources_are_differential():
    text = track.step_sources(0.25, 4e-3, 22e-6)
    assert "Vip mixp 0 pwl(0 0.25 2.2e-05 0.25 2.2001e-05 0.252)" in text
    assert "Vin mixn 0 pwl(0 0.25 2.2e-05 0.25 2.2001e-05 0.248)" in text


def test_replace_once_refuses_a_missing_line():
    assert track.replace_once("a b\n", "a", "c") == "c b\n"
    with pytest.raises(Exception):
        track.replace_once("a b\n", "x", "c")
