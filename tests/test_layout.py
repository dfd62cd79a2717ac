import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def make_layout(block, directory):
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "layout", f"DRAWN_BLOCKS={block}",
         f"LAYOUT_SCRIPTS={CASES}", f"LAYOUT_DIR={directory}"],
        capture_output=True, text=True, timeout=120)


def test_script_error_fails_and_removes_old_gds(tmp_path):
    gds = tmp_path / "costherm_broken.gds"
    gds.write_bytes(b"left from an earlier run")
    os.utime(gds, (0, 0))
    run = make_layout("broken", tmp_path)
    assert run.returncode != 0
    assert "paint_everything" in run.stdout + run.stderr
    assert not gds.exists()


def test_script_that_runs_writes_gds(tmp_path):
    run = make_layout("plain", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "costherm_plain.gds").stat().st_size > 0
