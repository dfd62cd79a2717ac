"""ngspice sweeps of the kit's devices at tt, 25 C, written as sweep tables in build/sizing/."""

import os
import subprocess

import numpy as np

from .table import write_table

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "sign": 1.0},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "sign": -1.0},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "sign": -1.0},
}

LENGTHS_UM = [0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
WIDTH_UM = 4.0
VGS_STEP = 0.01
VGS_MAX = 1.5
VDS_STEP = 0.05
VDS_MAX = 1.6
TEMPERATURE = 25
CORNER = "tt"

QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg", "cdg", "cgdo", "capbd"]
COLUMNS = ["l_um", "w_um", "vgs", "vds"] + QUANTITIES

BUILD = os.path.join("build", "sizing")


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def sweep_path(device, corner=CORNER, temperature=TEMPERATURE):
    if (corner, temperature) == (CORNER, TEMPERATURE):
        return os.path.join(BUILD, f"sweep_{device}.txt")
    return os.path.join(BUILD, f"sweep_{device}_{corner}_{temperature:+d}C.txt")


def deck_text(device, raw_path, corner=CORNER, temperature=TEMPERATURE):
    model = DEVICES[device]["model"]
    sign = DEVICES[device]["sign"]
    junction = 0.29 * WIDTH_UM
    lines = [f"sizing sweep of {model}",
             f".lib {library_path()} {corner}",
             f".temp {temperature}",
             "vg g 0 0",
             "vd d 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"x{index} d g 0 0 {model} w={WIDTH_UM} l={length} nf=1 "
                     f"ad={junction:.4f} as={junction:.4f} "
                     f"pd={2 * (WIDTH_UM + 0.29):.4f} ps={2 * (WIDTH_UM + 0.29):.4f}")
    probes = [f"@m.x{index}.m{model}[{name}]"
              for index in range(len(LENGTHS_UM)) for name in QUANTITIES]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(d) " + " ".join(probes),
              f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP} vd {sign * VDS_STEP} {sign * VDS_MAX} {sign * VDS_STEP}",
              f"wrdata {raw_path} v(d) " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    return text


def convert(device, raw_path, table_path, corner=CORNER, temperature=TEMPERATURE):
    data = np.loadtxt(raw_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + len(LENGTHS_UM) * len(QUANTITIES):
        raise RuntimeError(f"{raw_path}: ngspice wrote {data.shape} values, not the probes asked for")
    vgs = np.abs(data[:, 0])
    vds = np.abs(data[:, 1])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 2 + index * len(QUANTITIES): 2 + (index + 1) * len(QUANTITIES)]
        values = np.abs(block)
        for point in range(len(vgs)):
            rows.append([length, WIDTH_UM, vgs[point], vds[point]] + list(values[point]))
    meta = {"device": DEVICES[device]["model"], "corner": corner, "temp": temperature,
            "units": "um V A S V V F F F F, magnitudes"}
    write_table(table_path, meta, COLUMNS, rows)


def sweep(device, corner=CORNER, temperature=TEMPERATURE, force=False):
    table_path = sweep_path(device, corner, temperature)
    if os.path.exists(table_path) and not force:
        return table_path
    os.makedirs(BUILD, exist_ok=True)
    stem = os.path.splitext(table_path)[0]
    deck_path = stem + ".sp"
    raw_path = stem + ".raw.txt"
    with open(deck_path, "w") as handle:
        handle.write(deck_text(device, raw_path, corner, temperature))
    run_ngspice(deck_path, stem + ".log")
    convert(device, raw_path, table_path, corner, temperature)
    return table_path
