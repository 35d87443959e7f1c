import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make_dry(goal, pdk_root):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-n", "--no-print-directory", goal], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("goal", ["demo", "test"])
def test_unset_kit_stops_with_one_line(goal):
    result = make_dry(goal, None)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT is not set" in lines[0]


@pytest.mark.parametrize("goal", ["demo", "test"])
def test_kit_folder_without_the_kit_stops(goal, tmp_path):
    result = make_dry(goal, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"PDK_ROOT is {tmp_path}, which holds no IHP SG13G2 kit" in result.stderr


def test_clean_needs_no_kit():
    assert make_dry("clean", None).returncode == 0
