import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_function  # noqa: E402

NS = 1e-9


def test_passing_mix_of_bits_is_dropped():
    # 7 to 8 passes through 15 for 3 ns and 0 for 2 ns as the bits switch one after another
    time = np.array([0, 100, 200, 203, 205, 207, 300]) * NS
    code = np.array([7, 7, 7, 15, 0, 8, 8])
    assert list(plot_function.settled_code(time, code)) == [7, 7, 7, 7, 7, 8, 8]


def test_settled_steps_are_kept_in_either_direction():
    time = np.arange(6) * 100 * NS
    for code in ([3, 3, -2, -2, 5, 5], [5, 5, -2, -2, 3, 3]):
        assert list(plot_function.settled_code(time, np.array(code))) == code


def test_short_first_and_last_runs_stay():
    time = np.array([0, 5, 100, 200, 205]) * NS
    code = np.array([1, 2, 2, 2, 9])
    assert list(plot_function.settled_code(time, code)) == [1, 2, 2, 2, 9]


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        plot_function.settled_code(np.arange(3) * NS, np.array([1, 2]))
