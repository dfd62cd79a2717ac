"""ngspice sweeps of the kit's devices at a corner, written as sweep tables in build/sizing/."""

import os
import subprocess

import numpy as np

from . import kit
from .table import SweepError, read_table, write_table

# DEVICES
# The input pair is swept at the width of its layout units (four a side, in the 1 to 3 um bin of
# the lvt models) with its n-well on vdda and its gate at vcm, as in the op-amp, so the fits carry
# the body effect of each corner's supply. The other devices have their bulk on the source.
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "sign": 1.0, "width": 4.0, "body": "source",
                  "lengths": [0.15, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "sign": -1.0, "width": 4.0, "body": "source",
                  "lengths": [0.15, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "sign": -1.0, "width": 2.5, "body": "supply",
                      "lengths": [0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]},
}
MINIMUM_LENGTH_UM = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}

VGS_STEP = 0.01
VGS_MAX = 1.5
VDS_STEP = 0.05
VDS_MAX = 1.6

QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg", "cdg", "cgdo", "capbd"]
COLUMNS = ["l_um", "w_um", "vgs", "vds"] + QUANTITIES

BUILD = os.path.join("build", "sizing")


def library_path():
    return kit.combined_path("sky130.lib.spice")


def bulk_bias(device, corner):
    """Bulk above the gate (V) in the sweep; zero for a device with its bulk on the source."""
    if DEVICES[device]["body"] == "source":
        return 0.0
    vdd = kit.CORNERS[corner]["vdd"]
    return vdd - 0.25 * vdd


def sweep_path(device, corner="tt"):
    spec = kit.CORNERS[corner]
    stem = f"sweep_{device}_{spec['process']}_{spec['temp']:+d}C"
    if DEVICES[device]["body"] == "supply":
        stem += "_" + f"{spec['vdd']:.2f}".replace(".", "v")
    return os.path.join(BUILD, stem + ".txt")


def meta_of(device, corner):
    spec = kit.CORNERS[corner]
    return {"device": DEVICES[device]["model"], "corner": spec["process"], "temp": spec["temp"],
            "bulk_above_gate_v": f"{bulk_bias(device, corner):.4f}",
            "lengths_um": " ".join(f"{length:g}" for length in DEVICES[device]["lengths"]),
            "units": "um V A S V V F F F F, magnitudes"}


def deck_text(device, raw_path, corner="tt"):
    spec = DEVICES[device]
    model = spec["model"]
    width = spec["width"]
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    process = kit.CORNERS[corner]["process"]
    temperature = kit.CORNERS[corner]["temp"]
    lines = [f"sizing sweep of {model}",
             f".lib {library_path()} {process}",
             f".temp {temperature}"]
    if spec["body"] == "source":
        sign = spec["sign"]
        lines += ["vg g 0 0", "vd d 0 0"]
        terminals = "d g 0 0"
        sweep = f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP} vd {sign * VDS_STEP} {sign * VDS_MAX} {sign * VDS_STEP}"
        drain = "v(d)"
    else:
        # PMOS with its gate on ground: vs sets VSG, vd hangs the drain VSD below the source, and
        # the bulk stays where the circuit puts it relative to the gate.
        lines += ["vg g 0 0", f"vb b 0 {bulk_bias(device, corner):.4f}", "vs s 0 0", "vd s d 0"]
        terminals = "d g s b"
        sweep = f"dc vs 0 {VGS_MAX} {VGS_STEP} vd {VDS_STEP} {VDS_MAX} {VDS_STEP}"
        drain = "vsd"
    for index, length in enumerate(spec["lengths"]):
        lines.append(f"x{index} {terminals} {model} w={width} l={length} nf=1 "
                     f"ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
    probes = [f"@m.x{index}.m{model}[{name}]"
              for index in range(len(spec["lengths"])) for name in QUANTITIES]
    saved = "v(d)" if spec["body"] == "source" else "v(s) v(d)"
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {saved} " + " ".join(probes),
              sweep]
    if spec["body"] != "source":
        lines.append("let vsd = v(s) - v(d)")
    lines += [f"wrdata {raw_path} {drain} " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    # ngspice drops its model-check file (bsim4v5.out) in the working directory, so it runs in build/
    folder = os.path.dirname(os.path.abspath(deck_path))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.abspath(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=folder)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    return text


def convert(device, raw_path, table_path, corner="tt"):
    lengths = DEVICES[device]["lengths"]
    width = DEVICES[device]["width"]
    data = np.loadtxt(raw_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + len(lengths) * len(QUANTITIES):
        raise RuntimeError(f"{raw_path}: ngspice wrote {data.shape} values, not the probes asked for")
    vgs = np.abs(data[:, 0])
    vds = np.abs(data[:, 1])
    rows = []
    for index, length in enumerate(lengths):
        block = data[:, 2 + index * len(QUANTITIES): 2 + (index + 1) * len(QUANTITIES)]
        values = np.abs(block)
        for point in range(len(vgs)):
            rows.append([length, width, vgs[point], vds[point]] + list(values[point]))
    write_table(table_path, meta_of(device, corner), COLUMNS, rows)


def current(table_path, device, corner):
    """Whether a table on disk is the sweep that this code would write now."""
    if not os.path.exists(table_path):
        return False
    try:
        meta, _, _ = read_table(table_path)
    except SweepError:
        return False
    return meta == {key: str(value) for key, value in meta_of(device, corner).items()}


def sweep(device, corner="tt", force=False):
    table_path = sweep_path(device, corner)
    if not force and current(table_path, device, corner):
        return table_path
    os.makedirs(BUILD, exist_ok=True)
    stem = os.path.abspath(os.path.splitext(table_path)[0])
    deck_path = stem + ".sp"
    raw_path = stem + ".raw.txt"
    with open(deck_path, "w") as handle:
        handle.write(deck_text(device, raw_path, corner))
    run_ngspice(deck_path, stem + ".log")
    convert(device, raw_path, table_path, corner)
    return table_path
