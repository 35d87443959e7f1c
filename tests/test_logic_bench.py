import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def record(code, t_done=20.25e-6, dones=1, half_end=0, sh_end=0, low_max=0):
    return {"code": code, "t_done": t_done, "dones": dones, "half_end": half_end, "sh_end": sh_end,
            "low_max": low_max}


def test_expected_code_rounds_and_ends_at_31():
    assert logic.expected_code(0.4) is None
    assert logic.expected_code(-0.4) is None
    assert logic.expected_code(0.6) == 1
    assert logic.expected_code(-0.6) == -1
    assert logic.expected_code(7.98) == 8
    assert logic.expected_code(15.4) == 15
    assert logic.expected_code(15.6) == 16
    assert logic.expected_code(-30.98) == -31
    assert logic.expected_code(35) == 31


def test_cases_cover_both_sides_of_every_rounding_boundary():
    offsets = {offset for _, offset, _ in logic.cases()}
    for boundary in range(31):
        for offset in (boundary + 0.4, boundary + 0.6, -boundary - 0.4, -boundary - 0.6):
            assert round(offset, 1) in offsets
    assert {0.0, 31.0, -31.0, 35.0, -35.0} <= offsets
    assert sum(drop for _, _, drop in logic.cases()) == 2


def failed(checks):
    return [name for name, passed, _ in checks if not passed]


def test_judge_passes_a_right_case_and_catches_a_wrong_code_or_sign():
    assert failed(logic.judge("a", 7.98, False, record(8))) == []
    assert failed(logic.judge("a", 7.98, False, record(-8))) == ["a code"]
    assert failed(logic.judge("a", 7.98, False, record(16))) == ["a code"]
    assert failed(logic.judge("a", 0.2, False, record(0))) == []
    assert failed(logic.judge("a", 0.2, False, record(1))) == ["a code"]


def test_judge_catches_timing_and_outputs_left_high():
    assert failed(logic.judge("a", 3.0, False, record(3, t_done=22e-6))) == ["a done time"]
    assert failed(logic.judge("a", 3.0, False, record(3, dones=2))) == ["a done rises once"]
    assert failed(logic.judge("a", 3.0, False, record(3, half_end=1.2))) == ["a half and sh low at the end"]


def test_judge_of_a_dropped_enable():
    good = record(7, t_done=logic.EN_AGAIN + 19.25e-6)
    assert failed(logic.judge("d", 7.3, True, good)) == []
    early = record(7, t_done=14e-6)
    assert "d done rises only after the restart" in failed(logic.judge("d", 7.3, True, early))
    high = record(7, t_done=logic.EN_AGAIN + 19.25e-6, low_max=1.2)
    assert failed(logic.judge("d", 7.3, True, high)) == ["d outputs low while en is low"]


def test_judge_counts_a_missing_record_as_a_failure():
    assert failed(logic.judge("a", 3.0, False, None)) == ["a runs"]


def test_reset_report_known_answer_and_bad_reports():
    assert logic.parse_reset((CASES / "reset.log").read_text()) == 2
    with pytest.raises(ValueError):
        logic.parse_reset((CASES / "reset_short.log").read_text())
    with pytest.raises(ValueError):
        logic.parse_reset((CASES / "reset_garbled.log").read_text())
    with pytest.raises(ValueError):
        logic.parse_reset("")
