import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sizing import accuracy, check, design, devices, fit, kit, opamp, response, sweep  # noqa: E402
from sizing.program import Program  # noqa: E402
from sizing.table import SweepError, read_table, write_table  # noqa: E402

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
        check.predicted_figures("tt", "tt", 1.8, 25, str(tmp_path / "none.toml"))


def test_prediction_is_read_for_its_own_corner():
    path = case("predicted.toml")
    assert check.predicted_figures("tt", "tt", 1.8, 25, path) == (78.0, 1.07e7)
    assert check.predicted_figures("ss_cold", "ss", 1.62, -20, path) == (78.5, 1.05e7)


def test_prediction_of_another_corner_fails():
    path = case("predicted.toml")
    with pytest.raises(check.CheckError, match="no \\[predicted.ff_hot\\]"):
        check.predicted_figures("ff_hot", "ff", 1.98, 105, path)
    with pytest.raises(check.CheckError, match="simulated at ss, 1.8 V"):
        check.predicted_figures("ss_cold", "ss", 1.8, -20, path)
    with pytest.raises(check.CheckError, match="simulated at tt, 1.8 V, 105 C"):
        check.predicted_figures("tt", "tt", 1.8, 105, path)


def test_errors_are_absolute_and_relative():
    measured = {"gain_db": 70.0, "gbw_hz": 9e6}
    assert check.errors(measured, 72.0, 10e6) == pytest.approx((2.0, 10.0))
    assert check.errors(measured, 68.0, 8e6) == pytest.approx((2.0, 12.5))


# CORNER SHIFTS

def test_slow_shift_is_the_largest_rise_in_the_domain():
    # rising: 0.10 + 0.02 log10(J / 20 nA/um), largest at the top of the lvt box (0.4 uA/um)
    shift = devices.vgs_shift(case("shift_typical.txt"), case("shift_rising.txt"), "pfet_01v8_lvt", 1.0)
    assert shift == pytest.approx(0.10 + 0.02 * math.log10(20.0), abs=2e-4)


def test_slow_shift_ignores_densities_outside_the_domain():
    # falling: largest at the bottom of the box (20 nA/um), not at the 10 nA/um row below it
    shift = devices.vgs_shift(case("shift_typical.txt"), case("shift_falling.txt"), "pfet_01v8_lvt", 1.0)
    assert shift == pytest.approx(0.10, abs=2e-4)


def test_slow_shift_reads_its_own_length_and_vds():
    # the other rows are 0.5 V up, so a wrong row would show
    shift = devices.vgs_shift(case("shift_typical.txt"), case("shift_rising.txt"), "pfet_01v8_lvt", 1.0, vds=0.3)
    assert shift == pytest.approx(0.5, abs=2e-4)


# SWEEP DECKS

def test_pair_is_swept_with_its_well_on_the_corner_supply():
    assert sweep.bulk_bias("pfet_01v8_lvt", "tt") == pytest.approx(1.35)
    assert sweep.bulk_bias("pfet_01v8_lvt", "ff_hot_1v62") == pytest.approx(1.215)
    assert sweep.bulk_bias("pfet_01v8_lvt", "ff_hot") == pytest.approx(1.485)
    assert sweep.bulk_bias("nfet_01v8", "ff_hot") == 0.0
    text = sweep.deck_text("pfet_01v8_lvt", "raw.txt", "ff_hot_1v62")
    assert "vb b 0 1.2150" in text and ".lib" in text and " ff\n" in text and ".temp 105" in text
    assert "x0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5" in text
    assert "vd s d 0" in text and "let vsd = v(s) - v(d)" in text


def test_other_devices_have_their_bulk_on_the_source():
    text = sweep.deck_text("nfet_01v8", "raw.txt", "ss_cold")
    assert "x0 d g 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15" in text and ".temp -20" in text
    assert " b " not in text


def test_fast_corners_share_only_the_sweeps_without_body_bias():
    assert sweep.sweep_path("nfet_01v8", "ff_hot") == sweep.sweep_path("nfet_01v8", "ff_hot_1v62")
    assert sweep.sweep_path("pfet_01v8_lvt", "ff_hot") != sweep.sweep_path("pfet_01v8_lvt", "ff_hot_1v62")


def test_stale_sweep_is_not_reused(tmp_path):
    path = str(tmp_path / "sweep.txt")
    meta = sweep.meta_of("pfet_01v8_lvt", "tt")
    write_table(path, meta, sweep.COLUMNS, [[1.0] * len(sweep.COLUMNS)])
    assert sweep.current(path, "pfet_01v8_lvt", "tt")
    assert not sweep.current(path, "pfet_01v8_lvt", "ss_cold")
    write_table(path, dict(meta, bulk_above_gate_v="0.0000"), sweep.COLUMNS, [[1.0] * len(sweep.COLUMNS)])
    assert not sweep.current(path, "pfet_01v8_lvt", "tt")


# KIT PASSIVES

def test_corner_parameter_adds_the_corner_term():
    path = case("parameters_synthetic.spice")
    assert kit.corner_parameter(path, "sw_cap_mim_ca") == pytest.approx(2.23e-15)
    assert kit.corner_parameter(path, "sw_cap_mim_dw") == pytest.approx(0.55e-7)
    assert kit.corner_parameter(path, "tc1sky130_fd_pr__res_generic_pobody") == pytest.approx(0.514e-3)


def test_missing_or_garbled_parameter_fails():
    with pytest.raises(kit.KitError, match="no parameter sw_garbled"):
        kit.corner_parameter(case("parameters_synthetic.spice"), "sw_garbled")
    with pytest.raises(kit.KitError, match="no parameter sw_none"):
        kit.corner_parameter(case("parameters_synthetic.spice"), "sw_none")
    with pytest.raises(kit.KitError, match="can't read"):
        kit.corner_parameter(case("no_such_parameters.spice"), "sw_cap_mim_ca")


TYPICAL = {"mim_area": 2e-15, "mim_bias": 0.15, "poly_sheet": 325.0, "poly_head": 1.0, "poly_cd": 0.0,
           "tc1": 0.514e-3, "tc2": 1.22e-6, "temp": 25}
FAST = {"mim_area": 1.78e-15, "mim_bias": 0.055, "poly_sheet": 277.0, "poly_head": 0.875, "poly_cd": -0.0055,
        "tc1": 0.514e-3, "tc2": 1.22e-6, "temp": 105}


def test_passives_match_ngspice():
    # ngspice on the kit's subcircuits: 5x5 MIM 53.045 fF (tt), 45.484 fF (low); res_high_po
    # w=0.35 l=31.3 32.073 kOhm at tt, 25 C and 29.630 kOhm at ff, low, 105 C
    assert kit.mim_capacitance(5.0, 5.0, TYPICAL) == pytest.approx(53.045e-15, rel=1e-4)
    assert kit.mim_capacitance(5.0, 5.0, FAST) == pytest.approx(45.484e-15, rel=1e-4)
    assert kit.poly_resistance(0.35, 31.3, TYPICAL) == pytest.approx(32073.3, rel=1e-4)
    assert kit.poly_resistance(0.35, 31.3, FAST) == pytest.approx(29629.7, rel=1e-4)


def test_passive_inverses():
    assert kit.mim_side(kit.mim_capacitance(9.8, 9.8, FAST), FAST) == pytest.approx(9.8)
    assert kit.poly_length(kit.poly_resistance(0.35, 39.5, FAST), FAST) == pytest.approx(39.5)


# PROGRAM PARTS

def test_condensed_kvl_touches_at_its_point_and_stays_below():
    program = Program()
    x = program.variable("x", 0.01, 10.0)
    for point, value in ((0.3, 0.3), (0.3, 0.9), (0.9, 0.3)):
        alpha = 0.45 / (0.45 + point)
        monomial = opamp.condensed(0.45, x, alpha)
        assert monomial.value(np.log([point])) == pytest.approx(0.45 + point)
        assert monomial.value(np.log([value])) <= 0.45 + value + 1e-12


def test_units_keep_even_counts_in_the_mirror():
    assert design.units(6.0, 2) == (2, 3.0)
    assert design.units(3.0, 2) == (2, 3.0)
    assert design.units(17.0, 2) == (4, 4.25)
    assert design.units(13.0) == (3, 4.35)


# FIT ACCURACY PAGE

def test_accuracy_of_an_exact_monomial_is_zero():
    points = grid()
    plane = 0.2 - 1.2 * points[:, 0] + 0.4 * points[:, 1]
    values = {key: plane for key in ("rgm", "gds", "vdsat", "vgs")}
    errors = accuracy.worst_errors(points, values)
    for monomial, piecewise in errors.values():
        assert monomial < 1e-6 and piecewise < 1e-6


def test_accuracy_shows_the_monomial_missing_a_convex_function():
    points = grid()
    curve = np.log(np.exp(2.0 * points[:, 0]) + np.exp(-2.0 * points[:, 0]) + np.exp(points[:, 1]))
    errors = accuracy.worst_errors(points, {key: curve for key in ("rgm", "gds", "vdsat", "vgs")})
    for monomial, piecewise in errors.values():
        assert monomial > 0.5 and piecewise < 0.1


def errors_of(gds_monomial, gds_piecewise):
    return {"gm": (0.05, 0.01), "gds": (gds_monomial, gds_piecewise), "vdsat": (0.05, 0.01), "vgs": (0.02, 0.005)}


@pytest.mark.parametrize("order", [1, -1])
def test_accuracy_page_names_the_worst_in_either_order(order):
    results = {"nfet_01v8": [(0.15, 100, errors_of(0.08, 0.10)), (4.0, 120, errors_of(0.30, 0.02))],
               "pfet_01v8_lvt": [(0.15, 0, None), (4.0, 110, errors_of(0.55, 0.04))]}
    results = dict(list(results.items())[::order])
    page = accuracy.render(results, "commit abc1234, on 2026-01-01")
    assert page.startswith(".. Generated by `make sizing-fits`")
    assert "commit abc1234" in page.splitlines()[0]
    text = " ".join(page.split())
    assert "gds by up to 55.0 % (pfet_01v8_lvt at L = 4 µm)" in text
    assert "8.0 % at L = 0.15 µm and 55.0 % at L = 4 µm" in text
    assert "within 4.0 % (pfet_01v8_lvt at L = 4 µm) on gds" in text
    assert "most for gds of nfet_01v8 at L = 0.15 µm (10.0 % against 8.0 %)" in text
    assert "no model below L = 0.35 µm" in text


def test_lvt_lengths_below_its_models_are_named(tmp_path):
    rows = accuracy.measure("pfet_01v8_lvt", case("shift_typical.txt"), lengths=(0.15, 0.25))
    assert rows == [(0.15, 0, None), (0.25, 0, None)]
