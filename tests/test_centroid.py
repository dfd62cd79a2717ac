import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import centroid  # noqa: E402

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "centroid.py")
PITCH = 10.0


# MIM units 5 um square on a 10 um grid, one string a row from the bottom up.
# A letter's unit has its top plate on net t<letter> and its bottom plate on
# bot; a dummy (D) has both plates on dum.
def mim_layout(path, rows):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mims")
    met3, capm, via3, met4 = (layout.layer(70, 20), layout.layer(89, 44), layout.layer(70, 44),
                              layout.layer(71, 20))
    met3_label, met4_label = layout.layer(70, 5), layout.layer(71, 5)
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters.split()):
            x, y = column * PITCH, row * PITCH
            for layer, box in ((met3, (-0.5, -0.5, 5.5, 5.5)), (capm, (0, 0, 5, 5)),
                               (via3, (2.4, 2.4, 2.6, 2.6)), (met4, (0.5, 0.5, 4.5, 4.5))):
                cell.shapes(layer).insert(db.DBox(x + box[0], y + box[1], x + box[2], y + box[3]))
            top = "dum" if letter == "D" else "t" + letter.lower()
            bottom = "dum" if letter == "D" else "bot"
            cell.shapes(met3_label).insert(db.DText(bottom, db.DTrans(x - 0.3, y + 2.5)))
            cell.shapes(met4_label).insert(db.DText(top, db.DTrans(x + 1.0, y + 1.0)))
    layout.write(str(path))
    return str(path)


# One row of nfets (w = 2, l = 0.5) 4 um apart over a substrate tap on vssa,
# each unit given as (gate, drain, source)
def mos_layout(path, units):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nmos")
    layer = {name: layout.layer(*number) for name, number in {
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nsdm": (93, 44), "psdm": (94, 20),
        "licon": (66, 44), "li": (67, 20), "label": (67, 5)}.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    def contact(net, x, y):
        box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.2, y - 0.5, x + 0.2, y + 0.5)
        cell.shapes(layer["label"]).insert(db.DText(net, db.DTrans(x, y)))

    for index, (gate, drain, source) in enumerate(units):
        x = index * 4.0
        box("diff", x - 1.0, 0, x + 1.0, 2.0)
        box("nsdm", x - 1.2, -0.2, x + 1.2, 2.2)
        box("poly", x - 0.25, -0.5, x + 0.25, 3.2)
        contact(drain, x - 0.6, 1.0)
        contact(source, x + 0.6, 1.0)
        contact(gate, x, 2.7)
    box("tap", -2.0, -3.0, len(units) * 4.0, -2.4)
    box("psdm", -2.2, -3.2, len(units) * 4.0 + 0.2, -2.2)
    contact("vssa", 0, -2.7)
    layout.write(str(path))
    return str(path)


def measure(path, cell, tmp_path):
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    return centroid.measure(path, cell, str(work))


# COMMON CENTROID
def test_symmetric_row_has_no_offset(tmp_path):
    found = measure(mim_layout(tmp_path / "row.gds", ["D A B B A D"]), "mims", tmp_path)
    assert found["cap_mim_m3_1_ta_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["cap_mim_m3_1_tb_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["cap_mim_m3_1_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["cap_mim_m3_1_edge_units"] == 0


def test_swapped_entries_give_their_distance(tmp_path):
    found = measure(mim_layout(tmp_path / "row.gds", ["D A A B B D"]), "mims", tmp_path)
    assert found["cap_mim_m3_1_ta_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)
    assert found["cap_mim_m3_1_tb_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)
    assert found["cap_mim_m3_1_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)


def test_two_rows_in_common_centroid(tmp_path):
    found = measure(mim_layout(tmp_path / "rows.gds", ["D A B B A D", "D B A A B D"]), "mims", tmp_path)
    assert found["cap_mim_m3_1_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["cap_mim_m3_1_edge_units"] == 0


def test_worst_group_in_both_orders(tmp_path):
    first = measure(mim_layout(tmp_path / "first.gds", ["A B A C"]), "mims", tmp_path)
    second = measure(mim_layout(tmp_path / "second.gds", ["C B C A"]), "mims", tmp_path)
    assert first["cap_mim_m3_1_tc_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)
    assert first["cap_mim_m3_1_ta_offset_um"] == pytest.approx(PITCH, abs=1e-3)
    assert second["cap_mim_m3_1_ta_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)
    assert second["cap_mim_m3_1_tc_offset_um"] == pytest.approx(PITCH, abs=1e-3)
    assert first["cap_mim_m3_1_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)
    assert second["cap_mim_m3_1_offset_um"] == pytest.approx(2 * PITCH, abs=1e-3)


# OUTER EDGE
def test_row_without_dummies_has_active_ends(tmp_path):
    found = measure(mim_layout(tmp_path / "row.gds", ["A B B A"]), "mims", tmp_path)
    assert found["cap_mim_m3_1_edge_units"] == 2


def test_column_ends_count_from_three_rows(tmp_path):
    rows = ["D B D", "D A D", "D D D"]
    found = measure(mim_layout(tmp_path / "square.gds", rows), "mims", tmp_path)
    assert found["cap_mim_m3_1_edge_units"] == 1
    found = measure(mim_layout(tmp_path / "closed.gds", ["D D D"] + rows[1:]), "mims", tmp_path)
    assert found["cap_mim_m3_1_edge_units"] == 0


# TRANSISTORS
# The last unit has its gate on the substrate's net and is a dummy too.
def test_mos_groups_and_dummies(tmp_path):
    units = [("vssa", "vssa", "vssa"), ("ga", "da", "s"), ("gb", "db", "s"),
             ("gb", "db", "s"), ("ga", "da", "s"), ("vssa", "da", "db")]
    found = measure(mos_layout(tmp_path / "row.gds", units), "nmos", tmp_path)
    assert found["nfet_01v8_ga_da_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["nfet_01v8_gb_db_offset_um"] == pytest.approx(0, abs=1e-6)
    assert found["nfet_01v8_edge_units"] == 0
    assert len(found) == 4


def test_mos_swap(tmp_path):
    units = [("vssa", "vssa", "vssa"), ("ga", "da", "s"), ("ga", "da", "s"),
             ("gb", "db", "s"), ("gb", "db", "s"), ("vssa", "vssa", "vssa")]
    found = measure(mos_layout(tmp_path / "row.gds", units), "nmos", tmp_path)
    assert found["nfet_01v8_offset_um"] == pytest.approx(8.0, abs=1e-3)


# BAD INPUT
def run_bench(*arguments):
    return subprocess.run([sys.executable, BENCH, *arguments], capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": ""})


def test_missing_layout_fails(tmp_path):
    run = run_bench(str(tmp_path / "none.gds"), "mims")
    assert run.returncode != 0
    assert run.stdout == ""


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 50)
    run = run_bench(str(garbled), "mims")
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_cell_fails(tmp_path):
    run = run_bench(mim_layout(tmp_path / "row.gds", ["D A B B A D"]), "other")
    assert run.returncode != 0


def test_layout_without_devices_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    run = run_bench(str(tmp_path / "empty.gds"), "empty")
    assert run.returncode != 0


# NETLIST CHECK
def test_devices_must_match_the_netlist(tmp_path):
    gds = mim_layout(tmp_path / "row.gds", ["D A B B A D"])
    netlist = tmp_path / "cells.spice"
    caps = [f"X{index} ta bot sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" for index in range(6)]
    netlist.write_text(".subckt mims ta tb bot dum\n" + "".join(caps) + "C0 ta bot 1f\n.ends\n")
    assert centroid.measure(gds, "mims", str(tmp_path), str(netlist))["cap_mim_m3_1_edge_units"] == 0
    netlist.write_text(".subckt mims ta tb bot dum\n" + "".join(caps[1:]) + ".ends\n")
    with pytest.raises(centroid.CentroidError):
        centroid.measure(gds, "mims", str(tmp_path), str(netlist))
