import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def record(code, t_done=20.25e-6, dones=1, half_end=0, sh_end=0, off_rail=0, g16_early=0, g16_rise=0,
           g16_fall=0, code_moves=0):
    return {"code": code, "t_done": t_done, "dones": dones, "half_end": half_end, "sh_end": sh_end,
            "off_rail": off_rail, "g16_early": g16_early, "g16_rise": g16_rise, "g16_fall": g16_fall,
            "code_moves": code_moves}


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
    offsets = {offset for _, offset, kind in logic.cases() if kind == "plain"}
    for boundary in range(31):
        for offset in (boundary + 0.4, boundary + 0.6, -boundary - 0.4, -boundary - 0.6):
            assert round(offset, 1) in offsets
    assert {0.0, 31.0, -31.0, 35.0, -35.0} <= offsets
    kinds = [kind for _, _, kind in logic.cases()]
    assert kinds.count("drop_sh") == 2 and kinds.count("drop_cclk") == 2
    assert kinds.count("highgain_cal") == 4 and kinds.count("highgain_after") == 2


def test_en_drops_fall_in_the_third_and_fourth_decisions():
    # decision k runs from 11.25 + 1.5 k us with en at 1 us; sh is high from 0.5 to 1.5 us into it and
    # cclk from 1.25 to 1.5 us
    start = 11.25e-6
    sh_drop = logic.TIMING["drop_sh"]["en_drop"] - start
    cclk_drop = logic.TIMING["drop_cclk"]["en_drop"] - start
    assert 2 * 1.5e-6 + 0.5e-6 < sh_drop < 2 * 1.5e-6 + 1.25e-6
    assert 3 * 1.5e-6 + 1.25e-6 < cclk_drop < 3 * 1.5e-6 + 1.5e-6


def failed(checks):
    return [name for name, passed, _ in checks if not passed]


def test_judge_passes_a_right_case_and_catches_a_wrong_code_or_sign():
    assert failed(logic.judge("a", 7.98, "plain", record(8))) == []
    assert failed(logic.judge("a", 7.98, "plain", record(-8))) == ["a code"]
    assert failed(logic.judge("a", 7.98, "plain", record(16))) == ["a code"]
    assert failed(logic.judge("a", 0.2, "plain", record(0))) == []
    assert failed(logic.judge("a", 0.2, "plain", record(1))) == ["a code"]


def test_judge_catches_timing_and_outputs_left_high():
    assert failed(logic.judge("a", 3.0, "plain", record(3, t_done=22e-6))) == ["a done time"]
    assert failed(logic.judge("a", 3.0, "plain", record(3, dones=2))) == ["a done rises once"]
    assert failed(logic.judge("a", 3.0, "plain", record(3, half_end=1.2))) == ["a half and sh low at the end"]


def test_judge_of_a_dropped_enable():
    again = logic.TIMING["drop_cclk"]["en_again"]
    good = record(7, t_done=again + 19.25e-6)
    assert failed(logic.judge("d", 7.3, "drop_cclk", good)) == []
    early = record(7, t_done=14e-6)
    assert "d done rises only after the restart" in failed(logic.judge("d", 7.3, "drop_cclk", early))
    twice = record(7, t_done=again + 19.25e-6, dones=2)
    assert failed(logic.judge("d", 7.3, "drop_sh", twice)) == ["d done time", "d done rises only after the restart"]


def test_judge_catches_unknown_outputs_and_a_moving_code():
    assert failed(logic.judge("a", 3.0, "plain", record(3, off_rail=1))) == ["a outputs at a rail at the end"]
    assert failed(logic.judge("a", 3.0, "plain", record(3, code_moves=2))) == ["a code held after done"]


def test_judge_of_gain_select():
    done = 20.25e-6
    good = record(6, t_done=done, g16_rise=done + 0.5e-6)
    assert failed(logic.judge("h", 5.7, "highgain_cal", good)) == []
    early = record(6, t_done=done, g16_early=1.2, g16_rise=5e-6)
    assert failed(logic.judge("h", 5.7, "highgain_cal", early)) == ["h g16 low until done", "h g16 follows done"]
    late = record(6, t_done=done, g16_rise=done + 1.0e-6)
    assert failed(logic.judge("h", 5.7, "highgain_cal", late)) == ["h g16 follows done"]
    never = record(6, t_done=done)
    assert failed(logic.judge("h", 5.7, "highgain_cal", never)) == ["h g16 follows done"]

    on = logic.TIMING["highgain_after"]["highgain_on"]
    off = logic.TIMING["highgain_after"]["highgain_off"]
    both = record(9, g16_rise=on + 0.15e-6, g16_fall=off + 0.15e-6)
    assert failed(logic.judge("a", 9.1, "highgain_after", both)) == []
    stuck = record(9, g16_rise=on + 0.15e-6)
    assert failed(logic.judge("a", 9.1, "highgain_after", stuck)) == ["a g16 follows highgain down"]
    swapped = record(9, g16_rise=off + 0.15e-6, g16_fall=on + 0.15e-6)
    assert failed(logic.judge("a", 9.1, "highgain_after", swapped)) == ["a g16 follows highgain up",
                                                                        "a g16 follows highgain down"]
    assert failed(logic.judge("p", 9.1, "plain", record(9, g16_rise=21e-6))) == ["p g16 stays low"]


def test_judge_counts_a_missing_record_as_a_failure():
    assert failed(logic.judge("a", 3.0, "plain", None)) == ["a runs"]


def test_reset_report_known_answer_and_bad_reports():
    assert logic.parse_reset((CASES / "reset.log").read_text()) == 2
    with pytest.raises(ValueError):
        logic.parse_reset((CASES / "reset_short.log").read_text())
    with pytest.raises(ValueError):
        logic.parse_reset((CASES / "reset_garbled.log").read_text())
    for name in ("reset_no_done.log", "reset_few_decisions.log"):
        with pytest.raises(ValueError):
            logic.parse_reset((CASES / name).read_text())
    with pytest.raises(ValueError):
        logic.parse_reset("")
