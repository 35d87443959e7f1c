import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spur  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "spur"
STEP = 5e-9
TIME = 26e-6 + np.arange(4800) * STEP


def record(*lines, offset=0.0):
    """a 0.5 V tone at 1 MHz with (frequency, dBc) lines added"""
    signal = offset + 0.5 * np.sin(2 * np.pi * 1e6 * TIME + 0.3)
    for frequency, dbc in lines:
        signal = signal + 0.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * frequency * TIME + 1.1)
    return signal


def test_line_on_a_bin():
    amplitude, dbc, frequency = spur.largest_spur(TIME, record((0.5e6, -75.0)))
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert dbc == pytest.approx(-75.0, abs=0.2)
    assert frequency == pytest.approx(0.5e6, rel=1e-3)


def test_line_between_bins():
    dbc, frequency = spur.largest_spur(TIME, record((1.7309e6, -72.0)))[1:]
    assert dbc == pytest.approx(-72.0, abs=0.3)
    assert frequency == pytest.approx(1.7309e6, rel=3e-3)


@pytest.mark.parametrize("lines", [((0.5e6, -81.0), (2.5e6, -71.0)), ((0.5e6, -71.0), (2.5e6, -81.0))])
def test_largest_of_two_in_either_order(lines):
    expected = max(lines, key=lambda line: line[1])
    dbc, frequency = spur.largest_spur(TIME, record(*lines))[1:]
    assert dbc == pytest.approx(expected[1], abs=0.2)
    assert frequency == pytest.approx(expected[0], rel=1e-3)


def test_harmonics_and_offset_are_not_spurs():
    dbc = spur.largest_spur(TIME, record((3e6, -40.0), (2e6, -45.0), (0.5e6, -80.0), offset=20e-3))[1]
    assert dbc == pytest.approx(-80.0, abs=0.5)


def test_tone_sign_and_scale_are_kept():
    # a spur of twice the amplitude reads 6 dB higher, whatever the tone's sign
    low = spur.largest_spur(TIME, record((1.5e6, -70.0)))[1]
    high = spur.largest_spur(TIME, -record((1.5e6, -70.0 + 20 * np.log10(2))))[1]
    assert high - low == pytest.approx(6.02, abs=0.15)


@pytest.mark.parametrize("time", [TIME[:4700], np.concatenate([TIME[:2000], TIME[2000:] + 1e-9])])
def test_record_of_broken_periods_or_grid_fails(time):
    with pytest.raises(spur.SpurError):
        spur.largest_spur(time, record()[: len(time)])


def test_record_file(tmp_path):
    path = tmp_path / "track_spur.dat"
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(TIME, record((0.5e6, -75.0))))
    path.write_text(" time vout\n" + rows + "\n")
    time, signal = spur.read_record(path)
    assert spur.largest_spur(time, signal)[1] == pytest.approx(-75.0, abs=0.2)


@pytest.mark.parametrize("name", ["missing.dat", "no_header.dat", "garbled.dat"])
def test_missing_or_garbled_file_fails(name):
    with pytest.raises(spur.SpurError):
        spur.read_record(CASES / name)


def test_main_withholds_the_figure_away_from_1_vpp(tmp_path, capsys):
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(TIME, 0.8 * record()))
    (tmp_path / "track_spur.dat").write_text(" time vout\n" + rows + "\n")
    with pytest.raises(SystemExit):
        spur.main(tmp_path)
    assert "spur_dbc" not in capsys.readouterr().out
