import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "conversion")
PERIOD = 1e-6
CYCLES = 16
LEVEL = 0.9


def square(time, start, stop):
    phase = np.mod(time, PERIOD)
    return np.where((phase >= start) & (phase < stop), 1.8, 0.0)


def kicked_front_end(ve1_before_fall=0.65, ve1_before_rise=None):
    """Phases of a running conversion, and emitters that dip by 30 mV when a plate connects."""
    time = np.arange(0, (CYCLES + 2) * PERIOD, 0.5e-9)
    p1e = square(time, 10e-9, 495e-9)
    p2e = square(time, 515e-9, 995e-9)
    since_close = np.minimum(np.mod(time - 10e-9, PERIOD), np.mod(time - 515e-9, PERIOD))
    dip = 0.030 * np.exp(-since_close / 5e-9)
    ve1 = ve1_before_fall - dip
    if ve1_before_rise is not None:
        # a level that holds only around the closing edges, so a wrong edge reads it
        near_rise = (np.mod(time, PERIOD) < 12e-9) | (np.abs(np.mod(time, PERIOD) - 512e-9) < 4e-9)
        ve1 = np.where(near_rise, ve1_before_rise, ve1)
    ve8 = ve1 - 0.0535
    run = np.where(time >= PERIOD, 1.8, 0.0)
    return {"time": time, "ve1": ve1, "ve8": ve8, "p1e": p1e, "p2e": p2e, "run": run}


# SAMPLING INSTANTS

def test_samples_recover_from_the_kick():
    table = kicked_front_end()
    vbe, delta_vbe = conversion.front_end(table, CYCLES, LEVEL)
    assert vbe == pytest.approx(0.65, abs=5e-5)
    assert delta_vbe == pytest.approx(0.0535, abs=5e-5)
    # the time average is biased by the dips, which is what sampling avoids
    assert table["ve1"].mean() < 0.65 - 2e-4


def test_factor_of_two_is_seen():
    table = kicked_front_end()
    table["ve8"] = table["ve1"] - 2 * 0.0535
    _, delta_vbe = conversion.front_end(table, CYCLES, LEVEL)
    assert delta_vbe == pytest.approx(0.107, abs=5e-5)
    assert delta_vbe != pytest.approx(0.0535, abs=1e-3)


def test_closing_edge_is_not_taken_for_the_opening_edge():
    table = kicked_front_end(ve1_before_fall=0.65, ve1_before_rise=0.60)
    vbe, _ = conversion.front_end(table, CYCLES, LEVEL)
    assert vbe == pytest.approx(0.65, abs=5e-5)


def test_edges_before_the_conversion_are_ignored():
    table = kicked_front_end()
    first, second = conversion.conversion_instants(table, CYCLES, LEVEL)
    assert first[0] == pytest.approx(PERIOD + 495e-9, abs=1e-9)
    assert second[0] == pytest.approx(PERIOD + 995e-9, abs=1e-9)
    assert np.all(np.diff(first) == pytest.approx(PERIOD, abs=1e-9))


def test_too_few_cycles_fail():
    table = kicked_front_end()
    with pytest.raises(conversion.MeasurementError, match="p1e opens"):
        conversion.front_end(table, CYCLES + 5, LEVEL)


def test_run_that_never_starts_fails():
    table = kicked_front_end()
    table["run"] = np.zeros_like(table["time"])
    with pytest.raises(conversion.MeasurementError, match="run never rises"):
        conversion.front_end(table, CYCLES, LEVEL)


# SETTLED OUTPUT SWING

def stepping_output(levels, vcm=0.45):
    """An integrator output that steps to a new level in each transfer phase and rings after it."""
    table = kicked_front_end()
    time = table["time"]
    cycle = np.floor((time - 515e-9) / PERIOD).astype(int) - 1
    settled = np.array(levels)[np.clip(cycle, 0, len(levels) - 1)]
    since_transfer = np.mod(time - 515e-9, PERIOD)
    ring = np.where(cycle >= 0, 0.2 * np.exp(-since_transfer / 3e-9), 0.0)
    table["out"] = vcm + settled + ring
    table["vcm"] = np.full_like(time, vcm)
    return table


def test_swing_reads_the_settled_levels():
    levels = [0.03, -0.12, 0.08, -0.05] * 4
    low, high = conversion.output_swing(stepping_output(levels), CYCLES, LEVEL)
    assert low == pytest.approx(-0.12, abs=1e-4)
    assert high == pytest.approx(0.08, abs=1e-4)


def test_swing_keeps_its_sign_and_scale():
    levels = [0.05, -0.13, 0.11, -0.02] * 4
    low, high = conversion.output_swing(stepping_output([-level for level in levels]), CYCLES, LEVEL)
    assert low == pytest.approx(-0.11, abs=1e-4)
    assert high == pytest.approx(0.13, abs=1e-4)
    low, high = conversion.output_swing(stepping_output([2 * level for level in levels]), CYCLES, LEVEL)
    assert (low, high) == (pytest.approx(-0.26, abs=1e-4), pytest.approx(0.22, abs=1e-4))


def test_swing_is_taken_against_vcm():
    levels = [0.05, -0.1] * 8
    low, high = conversion.output_swing(stepping_output(levels, vcm=0.405), CYCLES, LEVEL)
    assert (low, high) == (pytest.approx(-0.1, abs=1e-4), pytest.approx(0.05, abs=1e-4))


# IDEAL MODULATOR

def test_half_scale_alternates():
    assert conversion.ideal_count(0.6, 0.05, 128) == 64


def test_third_scale():
    assert conversion.ideal_count(1.2, 0.05, 129) == 43


def test_sign_of_the_packets():
    # more delta-VBE means more ones
    assert conversion.ideal_count(0.6, 0.06, 1024) > conversion.ideal_count(0.6, 0.05, 1024)


def test_ten_bit_code_saturates():
    assert conversion.ideal_code(1e-4, 0.06, 1024) == 1023
    assert conversion.ideal_code(0.001, 0.06, 4096) > 4000


# FILES

def test_reads_the_deck_files():
    code, cycles = conversion.read_code(os.path.join(CASES, "code.txt"))
    assert (code, cycles) == (64, 128)
    table = conversion.read_table(os.path.join(CASES, "frontend.txt"), ["time", "v(xtop.ve1)"])
    assert table["v(xtop.ve1)"][1] == pytest.approx(0.6489)


def test_reads_names_with_their_plot():
    code, cycles = conversion.read_code(os.path.join(CASES, "code_plot_names.txt"))
    assert (code, cycles) == (20, 128)


def test_missing_file_fails(tmp_path):
    with pytest.raises(conversion.MeasurementError, match="missing"):
        conversion.read_table(str(tmp_path / "frontend.txt"), ["time"])
    with pytest.raises(conversion.MeasurementError, match="missing"):
        conversion.read_code(str(tmp_path / "code.txt"))


def test_missing_column_fails():
    with pytest.raises(conversion.MeasurementError, match="no column v\\(xtop.ve8\\)"):
        conversion.read_table(os.path.join(CASES, "frontend.txt"), ["time", "v(xtop.ve8)"])


@pytest.mark.parametrize("name, line", [("frontend_garbled.txt", 3), ("frontend_truncated.txt", 4)])
def test_garbled_table_fails_at_its_line(name, line):
    path = os.path.join(CASES, name)
    with pytest.raises(conversion.MeasurementError, match=f"{name}:{line}:"):
        conversion.read_table(path, ["time", "v(xtop.ve1)"])


def test_unfinished_conversion_fails():
    with pytest.raises(conversion.MeasurementError, match="did not finish"):
        conversion.read_code(os.path.join(CASES, "code_unfinished.txt"))


def test_garbled_code_fails():
    with pytest.raises(conversion.MeasurementError, match="code_garbled.txt:1:"):
        conversion.read_code(os.path.join(CASES, "code_garbled.txt"))
