import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402
import population  # noqa: E402

CASES = ROOT / "tests/cases/population"
FIELDS = ("vos_pre", "vos_cal", "code", "t_done")


def test_spice_numbers():
    assert population.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert population.spice_number("4.06p") == pytest.approx(4.06e-12)
    assert population.spice_number("300") == pytest.approx(300)
    assert population.spice_number("0.5m") == pytest.approx(0.5e-3)
    with pytest.raises(ValueError):
        population.spice_number("4.06x")


def test_ron_for_gain_interpolates_in_logs():
    rons = population.ron_for_gain([100, 200 / 2 ** 0.5], [10, 20, 40], [200, 100, 50])
    assert rons[0] == pytest.approx(20)
    assert rons[1] == pytest.approx(10 * 2 ** 0.5)


def test_ron_for_gain_refuses_a_rising_curve_and_gains_outside_it():
    with pytest.raises(ValueError):
        population.ron_for_gain([100], [10, 20, 40], [50, 100, 200])
    with pytest.raises(ValueError):
        population.ron_for_gain([250], [10, 20, 40], [200, 100, 50])
    with pytest.raises(ValueError):
        population.ron_for_gain([40], [10, 20, 40], [200, 100, 50])


def test_summary_takes_the_largest_magnitude_in_either_order():
    small = {"vos_cal": 100e-6, "t_done": 20.25e-6}
    large = {"vos_cal": -300e-6, "t_done": 20.25e-6}
    assert population.summary([small, large]) == pytest.approx(300e-6)
    assert population.summary([large, small]) == pytest.approx(300e-6)


def test_summary_fails_on_a_draw_that_never_finished_or_no_draws():
    with pytest.raises(ValueError):
        population.summary([{"vos_cal": 1e-6, "t_done": 20.25e-6}, {"vos_cal": 1e-6, "t_done": 22e-6}])
    with pytest.raises(ValueError):
        population.summary([])


def test_spreads_need_every_figure():
    spreads = population.read_spreads(CASES / "spreads.json")
    assert spreads["strobe_gain"] == 150
    with pytest.raises(ValueError):
        population.read_spreads(CASES / "spreads_no_gain.json")
    with pytest.raises(ValueError):
        population.read_spreads(CASES / "spreads_short.json")
    with pytest.raises(FileNotFoundError):
        population.read_spreads(CASES / "missing.json")


def test_draws_are_fixed_by_the_seed_and_centred_on_the_steps():
    spreads = population.read_spreads(CASES / "spreads.json")
    params = cosim.read_params(ROOT / "model/nominal.inc")
    first = population.draw(spreads, params, 2000, [2026, 1])
    again = population.draw(spreads, params, 2000, [2026, 1])
    assert (first["vos"] == again["vos"]).all()
    assert first["step4"].mean() == pytest.approx(16, abs=0.01)
    assert first["vos"].std() == pytest.approx(2e-3, rel=0.05)
    assert first["gain"].mean() == pytest.approx(150, abs=0.3)


def test_records_in_index_order():
    rows = cosim.records((CASES / "records.txt").read_text(), "draw", FIELDS)
    assert [row["code"] for row in rows] == [-11, 2]
    assert rows[1]["vos_cal"] == pytest.approx(139.453e-6)


def test_a_record_with_a_failed_measure_fails():
    with pytest.raises(ValueError):
        cosim.records((CASES / "records_bad.txt").read_text(), "draw", FIELDS)


def test_model_parameters_need_zm_lines(tmp_path):
    empty = tmp_path / "empty.inc"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        cosim.read_params(empty)
    assert cosim.read_params(ROOT / "model/nominal.inc")["zm_cc"] == "1.18p"
    assert cosim.read_params(ROOT / "model/nominal.inc")["zm_ccw"] == "2.91p"


def test_ota_noise_has_the_density_of_its_fit():
    import numpy as np
    rng = np.random.default_rng(7)
    step, vn = 50e-9, 6e-9
    # white part alone, a long record: straight lines between samples of vn / sqrt(2 step)
    times, values = population.ota_noise(rng, vn, 0, step=step, start=step * 2, end=step * 200000)
    inside = values[2:-1]
    assert inside.std() == pytest.approx(vn / np.sqrt(2 * step), rel=0.02)
    assert values[0] == values[-1] == 0
    assert np.all(np.diff(times) > 0)


def test_ota_noise_flicker_raises_the_slow_part_and_the_seed_fixes_it():
    import numpy as np
    quiet = population.ota_noise(np.random.default_rng(3), 6e-9, 0)[1]
    flicker = population.ota_noise(np.random.default_rng(3), 6e-9, 1e6)[1]
    again = population.ota_noise(np.random.default_rng(3), 6e-9, 1e6)[1]
    assert (flicker == again).all()
    assert abs(flicker.mean()) > abs(quiet.mean())
    assert flicker.std() > 1.2 * quiet.std()
    with pytest.raises(ValueError):
        population.ota_noise(np.random.default_rng(3), -1e-9, 0)


def test_decision_noise_changes_at_each_rising_edge_of_the_search():
    import numpy as np
    times, values = population.decision_noise(np.random.default_rng(5), 100e-6)
    held = values[(times > population.NOISE_START) & (times < population.NOISE_END)]
    assert len(set(np.round(held, 12))) >= 18
    assert values[(times < population.NOISE_START)].max() == 0
    assert values[-1] == 0
    with pytest.raises(ValueError):
        population.decision_noise(np.random.default_rng(5), -1)


def test_draws_take_the_lsb_from_its_spread():
    spreads = population.read_spreads(CASES / "spreads.json")
    params = cosim.read_params(ROOT / "model/nominal.inc")
    draws = population.draw(spreads, params, 4000, [2026, 2])
    assert draws["lsb"].mean() == pytest.approx(0.5e-3, rel=0.002)
    assert draws["lsb"].std() == pytest.approx(10e-6, rel=0.05)


def test_spreads_without_comparator_noise_fail():
    with pytest.raises(ValueError):
        population.read_spreads(CASES / "spreads_no_noise.json")


def test_pwl_lines_hold_every_point():
    text = population.pwl("Vx", "nx", [0, 1e-6, 2e-6], [0, 1e-5, 0])
    assert text.startswith("Vx nx 0 pwl(")
    assert "1e-06 1e-05" in text and text.endswith("+ )")
