import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def steps(case):
    return [(time / 1000, code) for time, code in logic.track_reference(case)["changes"]]


def test_first_step_follows_the_sign_of_the_residual():
    # windows of four pairs run from 21.75 us; the step lands on the falling edge 0.25 us before each end
    assert steps(logic.track_case("a", [(0, 3.3)], 30)) == [(29.5, 4)]
    assert steps(logic.track_case("a", [(0, -3.3)], 30)) == [(29.5, -4)]
    assert steps(logic.track_case("a", [(0, 3.3)], 29.4)) == []


def test_quiet_offset_is_tracked_one_lsb_a_window_then_dithers():
    found = steps(logic.track_case("a", [(0, -10.3), (29550, -4.3)], 112))
    assert found[0] == (29.5, -11)
    assert found[1:8] == [(37.5 + 8 * k, -10 + k) for k in range(7)]
    # back down at once, then up after a run of two windows
    assert found[8:] == [(93.5, -5), (109.5, -4)]


def test_reversal_runs_double_and_stop_at_64():
    found = steps(logic.track_case("a", [(0, 3.3)], 1600))
    windows = [round((time - 21.5) / 8) for time, _ in found]
    assert windows == [1, 2, 4, 8, 16, 32, 64, 128, 192]
    assert [code for _, code in found] == [4, 3] * 4 + [4]


def test_every_rate_sets_the_pairs_in_a_window():
    for rate, pairs in enumerate((4, 16, 64, 256)):
        case = logic.track_case("a", [(0, 4.3), (29550, 9.3)], 21.75 + 2 * pairs + 1, rate=[(0, rate)])
        assert steps(case) == [(21.75 + 2 * pairs - 0.25, 5)]


def test_seven_eighths_of_the_pairs_step_and_fewer_hold():
    up = logic.pair_pattern(6.3, [16.3] * 7 + [-3.7], 90)
    assert steps(logic.track_case("a", up, 90, rate=[(0, 1)])) == [(53.5, 7), (85.5, 8)]
    down = logic.pair_pattern(6.3, [-3.7] * 7 + [16.3], 90)
    assert steps(logic.track_case("a", down, 90, rate=[(0, 1)])) == [(53.5, 5), (85.5, 4)]
    held = logic.pair_pattern(6.3, [16.3] * 13 + [-3.7] * 3, 90)
    assert steps(logic.track_case("a", held, 90, rate=[(0, 1)])) == []
    held = logic.pair_pattern(6.3, [-3.7] * 13 + [16.3] * 3, 90)
    assert steps(logic.track_case("a", held, 90, rate=[(0, 1)])) == []


def test_comparator_offset_makes_a_dead_band_of_either_sign():
    for vos in (2e-3, -2e-3):
        assert steps(logic.track_case("a", [(0, 7.3)], 60, comp_vos=vos)) == []
        assert steps(logic.track_case("a", [(0, 7.3), (29550, 8.7)], 40, comp_vos=vos)) == [(37.5, 8)]


def test_the_code_saturates_at_both_ends_and_steps_through_zero():
    assert steps(logic.track_case("a", [(0, 29.3), (29550, 36)], 60)) == [(29.5, 30), (37.5, 31)]
    assert steps(logic.track_case("a", [(0, -29.3), (29550, -36)], 60)) == [(29.5, -30), (37.5, -31)]
    assert steps(logic.track_case("a", [(0, 1.3), (29550, -2.7)], 46)) == [(29.5, 2), (37.5, 1), (45.5, 0)]
    assert steps(logic.track_case("a", [(0, -1.3), (21550, 2.7)], 38)) == [(29.5, 0), (37.5, 1)]


def test_a_rising_track_restarts_the_run():
    track = [(0, 0), (21100, 1), (181050, 0), (184400, 1)]
    found = steps(logic.track_case("a", [(0, 3.3)], 250, track=track))
    # runs 1, 2, 4 and 8 before, then the first window after the restart reverses at once
    assert found[5:] == [(193.0, 3), (209.0, 4), (241.0, 3)]


def test_en_low_clears_the_code_and_a_new_search_follows():
    en = [(0, 0), (1000, 1), (40600, 0), (45300, 1)]
    found = logic.track_reference(logic.track_case("a", [(0, 9.3)], 75, track=[(0, 0)], en=en,
                                                   highgain=[(0, 0), (30600, 1)]))
    assert found["dones"] == [(20250, 9), (64750, 9)]
    assert found["g16"] == [(30750, True), (40600, False), (65250, True)]


def test_the_reference_refuses_an_unclear_case():
    with pytest.raises(ValueError):
        logic.track_reference(logic.track_case("a", [(0, 3.3), (30000, 9.3)], 40))
    with pytest.raises(ValueError):
        logic.track_reference(logic.track_case("a", [(0, 3.3)], 40, track=[(0, 0), (21250, 1)]))
    with pytest.raises(ValueError):
        logic.track_reference(logic.track_case("a", [(0, 3.45)], 40))
    with pytest.raises(ValueError):
        logic.track_reference(logic.track_case("a", [(0, 7.3), (29550, 7.8)], 40, comp_vos=2e-3))


def test_every_tracking_case_is_clear_and_the_set_is_complete():
    found = logic.track_cases()
    for case in found:
        logic.track_reference(case)
    assert {level for case in found for _, level in case["rate"]} == {0, 1, 2, 3}
    assert {case["comp_vos"] > 0 for case in found if case["comp_vos"]} == {True, False}
    assert len({case["name"] for case in found}) == len(found)


def test_wave_text():
    assert logic.wave_text([(0, 0), (1000, 1)], 1.2) == "pwl(0 0 1000n 0 1001n 1.2)"


def test_trace_known_answer():
    record = logic.trace_record(logic.read_trace(CASES / "track_trace.data"))
    assert record["dones"] == [(20.253e-6, 3)]
    assert record["changes"] == [(29.5035e-6, 4), (37.503e-6, 3)]
    assert record["g16"] == [(30.753e-6, True), (40.6e-6, False)]
    assert record["high_while_done"] == 0
    assert record["final"] == 0


def test_trace_counts_sh_high_while_done():
    rows = logic.read_trace(CASES / "track_trace.data")
    rows[6] = rows[6][:4] + (1.2, 0.0)
    assert logic.trace_record(rows)["high_while_done"] == 1


def test_bad_traces_fail():
    for name in ("track_trace_garbled.data", "track_trace_no_header.data"):
        with pytest.raises(ValueError):
            logic.read_trace(CASES / name)
    with pytest.raises(OSError):
        logic.read_trace(CASES / "missing.data")


def failed(checks):
    return [name for name, passed, _ in checks if not passed]


def traced(expected, final, off_rail=0):
    record = {key: [(time * 1e-9, value) for time, value in expected[key]] for key in ("dones", "changes", "g16")}
    record.update(high_while_done=0, final=final, off_rail=off_rail)
    return record


def test_judge_track_passes_the_reference_and_catches_each_fault():
    case = logic.track_case("r", [(0, 3.3)], 60)
    expected = logic.track_reference(case)
    assert [time for time, _ in expected["changes"]] == [29500, 37500, 53500]
    good = traced(expected, 4)
    assert failed(logic.judge_track(case, expected, good)) == []

    late = dict(good, changes=[(time + 1e-6, code) for time, code in good["changes"]])
    assert failed(logic.judge_track(case, expected, late)) == ["r change times"]
    swapped = dict(good, changes=[(good["changes"][1][0], 4), (good["changes"][0][0], 3), good["changes"][2]])
    assert failed(logic.judge_track(case, expected, swapped)) == ["r change times"]
    flipped = dict(good, changes=[(time, -code) for time, code in good["changes"]], final=-4)
    assert failed(logic.judge_track(case, expected, flipped)) == ["r code changes", "r final code"]
    missing = dict(good, changes=good["changes"][:2], final=3)
    assert failed(logic.judge_track(case, expected, missing)) == ["r code changes", "r change times",
                                                                  "r final code"]
    assert failed(logic.judge_track(case, expected, dict(good, dones=[]))) == ["r done and its code"]
    assert failed(logic.judge_track(case, expected, dict(good, g16=[(30e-6, True)]))) == ["r g16 edges"]
    assert failed(logic.judge_track(case, expected, dict(good, high_while_done=3))) == [
        "r sh and half low while done"]
    assert failed(logic.judge_track(case, expected, dict(good, off_rail=1))) == ["r outputs at a rail at the end"]
    assert failed(logic.judge_track(case, expected, None)) == ["r runs"]


def test_judge_track_final_code_is_zero_with_en_low():
    en = [(0, 0), (1000, 1), (40600, 0)]
    case = logic.track_case("e", [(0, 9.3)], 45, track=[(0, 0)], en=en)
    expected = logic.track_reference(case)
    assert failed(logic.judge_track(case, expected, traced(expected, 0))) == []
    assert failed(logic.judge_track(case, expected, traced(expected, 9))) == ["e final code"]


def test_reset_report_needs_chop():
    for name in ("reset_no_chop.log", "reset_no_chop_line.log"):
        with pytest.raises(ValueError):
            logic.parse_reset((CASES / name).read_text())
