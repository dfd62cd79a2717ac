import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import step_check  # noqa: E402
from conversion import MeasurementError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "conversion")


def lay_out(root, names):
    """Run folders as signoff sim leaves them, each holding one of the given code files."""
    for (_, bench), name in zip(step_check.RUNS, names):
        folder = root / bench / "spec" / bench / step_check.CORNER
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, name), folder / "code.txt")


def test_difference_in_both_orders():
    assert step_check.code_difference(61, 63) == 2
    assert step_check.code_difference(63, 61) == 2
    assert step_check.code_difference(62, 62) == 0


def test_reads_both_codes(tmp_path):
    lay_out(tmp_path, ["code.txt", "code_plot_names.txt"])
    assert step_check.read_codes(str(tmp_path)) == [(64, 128), (20, 128)]


def test_missing_run_fails(tmp_path):
    lay_out(tmp_path, ["code.txt"])
    with pytest.raises(MeasurementError, match="missing"):
        step_check.read_codes(str(tmp_path))


def test_unfinished_run_fails(tmp_path):
    lay_out(tmp_path, ["code.txt", "code_unfinished.txt"])
    with pytest.raises(MeasurementError, match="did not finish"):
        step_check.read_codes(str(tmp_path))
