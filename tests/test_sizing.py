import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sizing import check, fit, response  # noqa: E402
from sizing.program import Program  # noqa: E402
from sizing.table import SweepError, read_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")


def case(name):
    return os.path.join(CASES, name)


# SWEEP FILES

def test_good_sweep_reads():
    meta, columns, data = read_table(case("sweep_good.txt"))
    assert meta["device"] == "sky130_fd_pr__nfet_01v8"
    assert columns[:4] == ["l_um", "w_um", "vgs", "vds"]
    assert data.shape == (3, 13)
    assert data[1, columns.index("gm")] == pytest.approx(4.48e-6)


def test_garbled_sweep_names_file_and_line():
    path = case("sweep_garbled.txt")
    with pytest.raises(SweepError, match=rf"^{path}:8: field is not a number"):
        read_table(path)


def test_truncated_row_names_file_and_line():
    path = case("sweep_truncated.txt")
    with pytest.raises(SweepError, match=rf"^{path}:8: expected 13 fields, found 4"):
        read_table(path)


def test_sweep_without_end_line_is_truncated():
    path = case("sweep_no_end.txt")
    with pytest.raises(SweepError, match=rf"^{path}:8: truncated, no end line after 2 rows"):
        read_table(path)


def test_short_row_fails():
    path = case("sweep_short_row.txt")
    with pytest.raises(SweepError, match=rf"^{path}:9: expected 13 fields, found 12"):
        read_table(path)


def test_row_count_must_match_end_line():
    path = case("sweep_count.txt")
    with pytest.raises(SweepError, match=rf"^{path}:10: end line says 4 rows, file has 3"):
        read_table(path)


def test_missing_sweep_fails():
    path = case("no_such_sweep.txt")
    with pytest.raises(SweepError, match=rf"^{path}:0: can't read"):
        read_table(path)


# FITS

def grid():
    axis = np.linspace(-1.0, 1.0, 15)
    first, second = np.meshgrid(axis, axis)
    return np.column_stack([first.ravel(), second.ravel()])


def test_max_affine_fit_of_log_sum_exp():
    points = grid()
    values = np.log(np.exp(points[:, 0]) + np.exp(2.0 * points[:, 1]))
    function = fit.fit_max_affine(points, values, tolerance=0.01)
    error = np.abs(np.exp(function(points) - values) - 1.0)
    assert error.max() == pytest.approx(function.worst_error)
    assert function.worst_error < 0.03


def test_upper_fit_bounds_every_point():
    points = grid()
    values = np.log(np.exp(points[:, 0]) + np.exp(2.0 * points[:, 1]))
    function = fit.fit_max_affine(points, values, upper=True, tolerance=0.01)
    assert np.all(function(points) - values >= -1e-9)
    assert function.worst_error < 0.05


def test_worst_error_does_not_depend_on_order():
    points = grid()
    values = np.maximum(points[:, 0] + 0.5 * points[:, 1], -points[:, 0] + 0.2)
    order = np.random.default_rng(3).permutation(len(values))
    forward = fit.fit_max_affine(points, values, upper=True, tolerance=1e-9)
    shuffled = fit.fit_max_affine(points[order], values[order], upper=True, tolerance=1e-9)
    assert forward.worst_error < 1e-6
    assert shuffled.worst_error < 1e-6


def test_monomial_fit_recovers_exponents():
    points = grid()
    values = 0.3 - 1.5 * points[:, 0] + 0.5 * points[:, 1]
    function = fit.fit_monomial(points, values)
    assert function.slopes[0] == pytest.approx([-1.5, 0.5], abs=1e-6)
    assert function.offsets[0] == pytest.approx(0.3, abs=1e-6)


def test_monomial_bounds_are_on_the_right_side():
    points = grid()
    values = np.log(np.exp(points[:, 0]) + np.exp(points[:, 1]))
    upper = fit.fit_monomial(points, values, upper=True)
    lower = fit.fit_monomial(points, values, lower=True)
    assert np.all(upper(points) >= values - 1e-9)
    assert np.all(lower(points) <= values + 1e-9)


# PROGRAMS

def test_posynomial_program_hand_solved():
    # minimize x*y with 2/x + 3/y <= 1: x = 4, y = 6, x*y = 24
    program = Program()
    x = program.variable("x", 0.1, 100.0)
    y = program.variable("y", 0.1, 100.0)
    program.add("budget", 2.0 / x + 3.0 / y)
    result = program.solve(x * y)
    assert result["feasible"]
    assert result["values"]["x"] == pytest.approx(4.0, rel=1e-3)
    assert result["values"]["y"] == pytest.approx(6.0, rel=1e-3)
    assert math.exp(result["objective"]) == pytest.approx(24.0, rel=1e-3)


def test_program_with_fitted_epigraph():
    # minimize max(x, 1/x) * (1 + 1/(4x)) ... a fitted max-affine part: optimum where x = 1
    program = Program()
    x = program.variable("x", 0.01, 100.0)
    function = fit.MaxAffine([[1.0], [-1.0]], [0.0, 0.0])
    bound = program.fitted("t", function, [x])
    result = program.solve(bound)
    assert result["feasible"]
    assert math.exp(result["objective"]) == pytest.approx(1.0, rel=1e-4)
    assert result["values"]["x"] == pytest.approx(1.0, rel=1e-3)


def test_infeasible_program_is_reported():
    program = Program()
    x = program.variable("x", 1.0, 2.0)
    program.add("impossible", 3.0 / x)
    result = program.solve(x)
    assert not result["feasible"]


# RESPONSE FIGURES

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) / 1.0 * (1 + s / second))


def test_gbw_is_a0_times_f3db():
    frequency = np.logspace(0, 9, 1801)
    h = two_pole(frequency, 1000.0, 1e3, 1e8)
    figures = response.figures(frequency, h)
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-4)
    assert figures["f3db_hz"] == pytest.approx(1e3, rel=2e-3)
    assert figures["gbw_hz"] == pytest.approx(1e6, rel=2e-3)


def test_phase_margin_at_crossover():
    gain, first, second = 1e4, 100.0, 1e6
    frequency = np.logspace(0, 9, 3601)
    figures = response.figures(frequency, two_pole(frequency, gain, first, second))
    # |H| = 1: (1 + X/first^2)(1 + X/second^2) = gain^2 with X = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    squared = (-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    unity = math.sqrt(squared)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    assert figures["unity_hz"] == pytest.approx(unity, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert 50 < margin < 55


def test_response_inputs_are_checked():
    frequency = np.logspace(0, 6, 50)
    h = two_pole(frequency, 100.0, 10.0, 1e5)
    with pytest.raises(response.ResponseError):
        response.figures(frequency[:-1], h)
    with pytest.raises(response.ResponseError):
        response.figures(frequency[::-1], h[::-1])
    with pytest.raises(response.ResponseError):
        response.figures(frequency, -h)
    with pytest.raises(response.ResponseError):
        response.figures(frequency[:10], h[:10])  # never reaches unity gain


def test_opamp_model_dc_gain():
    point = {"gm1": 10e-6, "gds1": 0.1e-6, "gds5": 0.01e-6, "gm3": 20e-6, "gds3": 0.1e-6, "gds4": 0.1e-6,
             "gm6": 80e-6, "gds6": 0.5e-6, "gds7": 0.1e-6, "cm1": 0.0, "cm4": 0.0, "cm6": 0.0,
             "cc": 200e-15, "rz": 25e3, "cgd6": 0.0, "c1": 50e-15, "cl": 250e-15, "cd1": 30e-15,
             "cgate1": 0.0}
    h = response.opamp_response(point, [1e-3, 1e9])
    # the mirror gives gm1 from both sides, less the tail's common-mode loss
    expected = 10e-6 / 0.2e-6 * 80e-6 / 0.6e-6
    assert h[0].real == pytest.approx(expected, rel=0.02)
    assert abs(h[0].imag) < 1e-3 * abs(h[0])


# SIZING CHECK

def test_netlist_loses_only_the_opamp():
    with open(case("netlist_cells.spice")) as handle:
        text, found = check.without_subcircuit(handle.read(), "costherm_opamp")
    assert found
    assert ".subckt costherm_opamp" not in text
    assert "xm1" not in text
    assert ".subckt vcm" in text and ".subckt bias" in text and ".ends bias" in text


def test_unterminated_subcircuit_fails():
    with pytest.raises(check.CheckError):
        check.without_subcircuit(".subckt opamp a b\nxm1 a b c d model\n", "opamp")


def test_check_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert check.main() != 0
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().out


def test_check_fails_on_missing_prediction(tmp_path):
    with pytest.raises(check.CheckError):
        check.predicted_figures(str(tmp_path / "none.toml"))


def test_errors_are_absolute_and_relative():
    measured = {"gain_db": 70.0, "gbw_hz": 9e6}
    assert check.errors(measured, 72.0, 10e6) == pytest.approx((2.0, 10.0))
    assert check.errors(measured, 68.0, 8e6) == pytest.approx((2.0, 12.5))
