import math
import os
import shutil
from fractions import Fraction

import numpy as np
import pytest

from model import bench, blocks, modulator, netlist, read, spice, trim
from model.corner import Corner, Part

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
SAMPLER = os.path.join(os.path.dirname(__file__), "..", "circuits", "sampler.spice")
KELVIN = 273.15
THERMAL_VOLTAGE_PER_K = 1.380649e-23 / 1.602176634e-19


def case(name):
    return os.path.join(CASES, name)


def expected_count(ratio, cycles):
    """From a reset integrator the count k satisfies N mu - mu <= k < N mu + 1 - mu."""
    return math.ceil((cycles - 1) * ratio)


def linear_sensor(reference=1.3, alpha=12.0):
    """A front end whose mu is exactly linear in temperature: PTAT delta-VBE on a flat reference."""
    kelvin = np.array(blocks.TEMPERATURES) + KELVIN
    delta_vbe = THERMAL_VOLTAGE_PER_K * math.log(8) * kelvin
    vbe = reference - alpha * delta_vbe
    return vbe, delta_vbe


def synthetic_corner(vbe, delta_vbe, alpha=12.0, noise=0.0):
    part = Part("nominal", alpha, {supply: vbe for supply in blocks.SUPPLIES},
                {supply: delta_vbe for supply in blocks.SUPPLIES})
    return Corner(alpha=alpha, unit_f=50e-15, integrator_f=300e-15, gain=1e4, leak=1.0, fixed=(0.0, 0.0),
                  noise_c=0.0, noise=noise, shift_ve1=0.0, shift_delta_vbe=0.0, parts=[part])


def trim_error(parameters):
    return float(np.max(np.abs(bench.evaluate(parameters)["errors"])))


# IDEAL MODULATOR

@pytest.mark.parametrize("cycles", [128, 1024, 4096])
@pytest.mark.parametrize("vbe, signal", [(5.0, 3.0), (8.0, 5.0), (0.75, 0.625), (0.5, 0.5)])
def test_ideal_loop_returns_the_exact_count(cycles, vbe, signal):
    ratio = Fraction(signal) / (Fraction(signal) + Fraction(vbe))
    code = int(modulator.convert(vbe, signal, cycles, alpha=1.0))
    assert code == expected_count(ratio, cycles)
    assert abs(code - (cycles * ratio + Fraction(1, 2) - ratio)) <= Fraction(1, 2)


@pytest.mark.parametrize("cycles", [128, 1024, 4096])
def test_code_converts_back_within_half_a_count(cycles):
    for signal in (3.0, 4.0, 5.0):
        ratio = signal / (signal + 5.0)
        code = modulator.convert(5.0, signal, cycles, alpha=1.0)
        assert abs(float(modulator.ratio(code, cycles)) - ratio) <= 0.5 / (cycles - 1)


def test_chopped_fixed_charge_that_cancels_leaves_the_count():
    ideal = int(modulator.convert(5.0, 3.0, 1024, alpha=1.0))
    balanced = int(modulator.convert(5.0, 3.0, 1024, alpha=1.0, fixed=(0.1, -0.1)))
    unchopped = int(modulator.convert(5.0, 3.0, 1024, alpha=1.0, fixed=(0.1, 0.1)))
    assert abs(balanced - ideal) <= 1
    # 0.1 V a cycle on an 8 V count span adds 1024 * 0.1 / 8 = 12.8 counts without the chop
    assert unchopped - ideal == pytest.approx(12.8, abs=1)


def test_counter_saturates_as_the_sequencer_does():
    assert modulator.saturate(1024, 1024) == 1023
    assert modulator.saturate(4096, 4096) == 4095
    assert modulator.saturate(128, 128) == 128
    assert int(modulator.convert(1e-6, 1.0, 1024, alpha=1.0)) == 1023


def test_leak_is_the_switched_charge_lost_through_the_gain():
    capacitors = {"integrator_f": 300e-15, "summing_f": 0.0, "switched_f": 650e-15}
    assert 1 - blocks.leak(1000.0, capacitors) == pytest.approx(650 / 300 / 1000, rel=0.01)
    assert 1 - blocks.leak(2000.0, capacitors) == pytest.approx(650 / 300 / 2000, rel=0.01)


def test_noise_is_repeatable_with_its_seed():
    first = modulator.convert(np.full(50, 0.7), 0.054, 1024, 12.0, noise=0.04, seed=3)
    second = modulator.convert(np.full(50, 0.7), 0.054, 1024, 12.0, noise=0.04, seed=3)
    assert np.array_equal(first, second)
    assert len(set(first.tolist())) > 1


# TRIM

def test_trim_of_a_linear_sensor_without_quantization_reads_exactly():
    vbe, delta_vbe = linear_sensor()
    ratio = modulator.ideal_ratio(vbe, delta_vbe, 12.0)
    temperatures = list(blocks.TEMPERATURES)
    codes = {cycles: (cycles - 1) * ratio + 0.5 for cycles in (1024, 4096)}
    part_trim = trim.Trim(codes[4096][temperatures.index(0.0)], codes[4096][temperatures.index(85.0)])
    readings = part_trim.reading(codes[1024])
    assert np.max(np.abs(readings - np.array(temperatures))) < 1e-9


def test_trim_of_a_linear_sensor_errs_by_quantization_only():
    vbe, delta_vbe = linear_sensor()
    error = trim_error(synthetic_corner(vbe, delta_vbe))
    # 0.67 C a count: the reading within 0.34 C, the extrapolated trim codes within 0.16 C
    assert 0.2 < error < 0.55


def test_half_count_added_to_readings_is_seen():
    vbe, delta_vbe = linear_sensor()
    parameters = synthetic_corner(vbe, delta_vbe)
    result = bench.evaluate(parameters)
    trimmed = result["trims"][0]
    biased = trimmed.reading(result["codes"][0] + 0.5) - np.array(blocks.TEMPERATURES)
    assert np.max(np.abs(biased)) > np.max(np.abs(result["errors"])) + 0.2


def test_equal_trim_codes_report_half_the_range():
    readings = trim.Trim(1800, 1800).reading(np.array([400, 500, 600]))
    errors = readings - np.array([-20.0, 42.5, 105.0])
    assert np.allclose(errors, [62.5, 0.0, -62.5])


def test_swapped_pnps_fail_the_trim_row():
    vbe, delta_vbe = linear_sensor()
    assert trim_error(synthetic_corner(vbe, -delta_vbe)) == pytest.approx(62.5)


def test_factor_of_two_in_alpha_moves_the_count():
    vbe, delta_vbe = 0.708, 0.0541
    right = int(modulator.convert(vbe, delta_vbe, 128, 12.0))
    doubled = int(modulator.convert(vbe, delta_vbe, 128, 24.0))
    assert right == pytest.approx(61, abs=1)
    assert doubled - right > 15


def test_swapped_vbe_and_delta_vbe_are_seen():
    vbe, delta_vbe = linear_sensor()
    right = trim_error(synthetic_corner(vbe, delta_vbe))
    swapped = trim_error(synthetic_corner(delta_vbe, vbe))
    assert right < 1.0
    assert swapped > 2.5
    swapped_count = int(modulator.convert(0.0541, 0.708, 128, 12.0))
    assert swapped_count - int(modulator.convert(0.708, 0.0541, 128, 12.0)) > 50


# WORST

def test_worst_is_found_in_both_orders():
    values = [0.3, -1.2, 0.5, 1.1]
    assert trim.worst(values) == (1,)
    assert trim.worst(values[::-1]) == (2,)


def test_worst_of_a_grid_names_part_supply_and_temperature():
    errors = np.zeros((2, 3, 4))
    errors[1, 2, 0] = -0.9
    errors[0, 1, 3] = 0.8
    assert trim.worst(errors) == (1, 2, 0)
    errors[0, 1, 3] = 0.95
    assert trim.worst(errors) == (0, 1, 3)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        trim.worst([])
    with pytest.raises(ValueError):
        trim.worst([0.1, float("nan")])


# NETLIST

def test_alpha_comes_from_the_sampler_units():
    with open(SAMPLER) as handle:
        network = netlist.sampler_network(handle.read())
    assert len(network["units"]["delta"]) == 12
    assert len(network["units"]["vbe"]) == 1
    assert len(network["units"]["integrator"]) == 6
    assert network["right_plate_wire"] == pytest.approx(4e-15)


def test_doubled_array_doubles_the_unit_count():
    with open(SAMPLER) as handle:
        text = handle.read()
    array = [line for line in text.splitlines() if line.startswith("xcd")]
    copies = [line.replace("xcd", "xce", 1) for line in array]
    doubled = text.replace(array[-1], "\n".join([array[-1]] + copies))
    assert len(netlist.sampler_network(doubled)["units"]["delta"]) == 24


def test_sampler_without_its_array_fails():
    with open(case("sampler_no_array.spice")) as handle:
        text = handle.read()
    with pytest.raises(spice.SimulationError, match="delta group"):
        netlist.sampler_network(text)


def test_netlist_without_a_sampler_fails():
    with open(case("cells.spice")) as handle:
        text = handle.read()
    with pytest.raises(spice.SimulationError, match="no sampler"):
        netlist.sampler_network(text)


def test_spice_numbers():
    assert netlist.number("4f") == pytest.approx(4e-15)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("2.5") == 2.5
    with pytest.raises(spice.SimulationError):
        netlist.number("w5")


# OUTPUTS

def test_values_are_read():
    values = spice.read_values(case("values.txt"), ["state_start", "state_chop", "state_end"])
    assert values["state_chop"] == pytest.approx(0.045)


@pytest.mark.parametrize("name, message", [
    ("values_missing.txt", "no value for state_chop"),
    ("values_garbled.txt", "not a number"),
    ("values_unreadable.txt", "cannot read"),
    ("no_such_file.txt", "missing"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_values(case(name), ["state_start", "state_chop", "state_end"])


def test_sweep_is_read():
    table = spice.read_columns(case("sweep.txt"), ["temp-sweep", "ve1_0", "ve8_0"])
    assert table["ve1_0"][1] - table["ve8_0"][1] == pytest.approx(0.046070596)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_renamed.txt", "no_such_file.txt"])
def test_bad_sweeps_fail(name):
    with pytest.raises(spice.SimulationError):
        spice.read_columns(case(name), ["temp-sweep", "ve1_0", "ve8_0"])


def test_front_end_on_a_rail_fails():
    ve1 = np.full(3, 0.01)
    with pytest.raises(spice.SimulationError, match="ve1 leaves"):
        blocks.check_front_end("test", 1.8, ve1, ve1 - 0.05)


# HEADERS

def test_sample_header_switches_mismatch_on_with_its_seed():
    with open(case("header.spice")) as handle:
        text = spice.mismatch_header(handle.read(), 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1\n" not in text


def test_header_without_mismatch_switch_fails():
    with open(case("header_no_switch.spice")) as handle:
        text = handle.read()
    with pytest.raises(spice.SimulationError, match="MC_MM_SWITCH"):
        spice.mismatch_header(text, 7)


# RUNS

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@ngspice
def test_a_deck_runs_and_its_values_are_read(tmp_path):
    sim = spice.Simulator(case("header.spice"), case("cells.spice"), tmp_path)
    assert (sim.temperature, sim.vdd) == (25.0, 1.8)
    sim.run("divider", "divider", ["vtop top 0 {vdd}", "x1 top 0 middle divider", ".control", "op",
                                   "let middle = v(middle)", "print middle > divider.txt", ".endc"])
    assert spice.read_values(sim.path("divider.txt"), ["middle"])["middle"] == pytest.approx(0.9)


@ngspice
def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    sim = spice.Simulator(case("header.spice"), case("cells.spice"), tmp_path)
    with pytest.raises(spice.SimulationError):
        sim.run("broken", "broken", ["vtop top 0 {vdd}", "x1 top 0 middle nosuchcell", ".control", "op",
                                     "let middle = v(middle)", "print middle > broken.txt", ".endc"])


def test_missing_header_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no file"):
        spice.Simulator(case("no_such_header.spice"), case("cells.spice"), tmp_path)


# READING A CODE

def test_reading_refuses_a_code_beyond_its_length(capsys):
    assert read.main(["--code", "1024", "--cycles", "1024"]) == 1
    assert "not a conversion result" in capsys.readouterr().err


def test_reading_refuses_an_unfinished_conversion(capsys):
    assert read.main(["--code-file", case("code_unfinished.txt")]) == 1
    assert "did not finish" in capsys.readouterr().err
