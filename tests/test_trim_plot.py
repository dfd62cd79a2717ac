import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "trim_plot")

spec = importlib.util.spec_from_file_location("trim_plot", os.path.join(ROOT, "doc", "trim_plot.py"))
trim_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_plot)


def case(name):
    return os.path.join(CASES, name)


def test_known_table():
    curves = trim_plot.read_table(case("known.csv"))
    assert sorted(curves) == [1.62, 1.8]
    assert curves[1.8]["nominal"] == {-20.0: -0.3, 105.0: 0.2}
    assert curves[1.62]["nominal"][105.0] == pytest.approx(0.05)


def test_envelope_takes_each_extreme():
    temperatures, low, high = trim_plot.envelope(trim_plot.read_table(case("known.csv"))[1.8])
    assert temperatures == [-20.0, 105.0]
    assert low == [-0.7, -0.9]
    assert high == [0.6, 0.4]


def test_envelope_without_samples():
    assert trim_plot.envelope(trim_plot.read_table(case("known.csv"))[1.62]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    samples = {"nominal": {0.0: 0.1}, "1": {0.0: -1.4}, "2": {0.0: 0.9}}
    curves = {1.8: dict(list(samples.items())[::order])}
    assert trim_plot.worst(curves) == (-1.4, 1.8, "1", 0.0)


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "can't read"),
    ("bad_header.csv", "header"),
    ("not_a_number.csv", "not a number"),
    ("inconsistent.csv", "error_c is not"),
    ("no_nominal.csv", "no nominal"),
    ("short_row.csv", "fields"),
])
def test_garbled_tables_fail(name, words):
    with pytest.raises(trim_plot.TableError, match=words):
        trim_plot.read_table(case(name))
