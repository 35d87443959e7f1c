import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import review_cases  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "review"


def test_figures_known_log():
    table = review_cases.figures((CASES / "planted_run.log").read_text())
    assert review_cases.one(table, "trim_code") == 8
    assert review_cases.one(table, "vos_total_uv") == pytest.approx(123.4)
    assert table["vcm_err_mv"] == [5.0, 7.5]


def test_figures_garbled_value_fails():
    with pytest.raises(ValueError):
        review_cases.figures((CASES / "garbled_run.log").read_text())


def test_missing_figure_fails():
    table = review_cases.figures("lsb_uv = 500\n")
    with pytest.raises(KeyError):
        review_cases.one(table, "vos_signed_uv")


def test_planted_source_known_answer():
    # 7.98 LSB of 500 uV with the circuit's own V(gp) - V(gn) of -100 uV
    assert review_cases.planted_source(500.0, -100.0, 7.98) == pytest.approx(3.89e-3)
    assert review_cases.planted_source(500.0, 100.0, 7.98) == pytest.approx(4.09e-3)
    with pytest.raises(ValueError):
        review_cases.planted_source(-500.0, 0.0, 7.98)


def test_verdict_code_and_residual():
    assert review_cases.verdict(8, 300.0, 500.0, 8)
    assert review_cases.verdict(-8, 320.0, 500.0, -8)
    assert not review_cases.verdict(7, 100.0, 500.0, 8)
    assert not review_cases.verdict(8, 330.0, 500.0, 8)


def test_verdict_wrong_sign_fails_in_both_orders():
    assert not review_cases.verdict(-8, 10.0, 500.0, 8)
    assert not review_cases.verdict(8, 10.0, 500.0, -8)
    assert not review_cases.verdict(31, 10.0, 500.0, -31)


def test_expected_code_rounds_with_sign():
    assert review_cases.expected_code(7.98) == 8
    assert review_cases.expected_code(8.02) == 8
    assert review_cases.expected_code(7.4) == 7
    assert review_cases.expected_code(-7.98) == -8
    assert review_cases.expected_code(-8.02) == -8
    assert review_cases.expected_code(30.98) == 31
    assert review_cases.expected_code(-30.98) == -31
    with pytest.raises(ValueError):
        review_cases.expected_code(31.6)


def test_headroom_verdict_each_limit():
    assert review_cases.headroom_verdict(0.20, 0.20, 58.0)
    assert not review_cases.headroom_verdict(0.14, 0.20, 58.0)
    assert not review_cases.headroom_verdict(0.20, 0.11, 58.0)
    assert not review_cases.headroom_verdict(0.20, 0.20, 54.9)
