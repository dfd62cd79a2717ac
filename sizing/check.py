"""Schematic AC run of the op-amp against the sizing tool's prediction (a signoff command bench)."""

import os
import subprocess
import sys
import tomllib

import numpy as np

from . import opamp, response, sweep

SIZING = os.path.join("circuits", "opamp.sizing.toml")
SCHEMATIC = os.path.join("circuits", "opamp.spice")
CELL = "costherm_opamp"


class CheckError(Exception):
    pass


def deck_text(header_lines, netlist, vdd, data_path):
    """Open loop through a 1 GOhm / 1 F DC path, loaded by the integrator in kit capacitors."""
    vcm = 0.25 * vdd
    load = [f"xcint{index} out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for index in range(1, 7)]
    load += [f"xcs{index} sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for index in range(1, 14)]
    lines = ["sizing check of the op-amp schematic"] + header_lines + [
        f".include {os.path.abspath(netlist)}",
        f"vdd vdda 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vinp inp 0 {vcm}",
        "ibias ibias 0 1u",
        f"xdut vdda 0 en inp inn out ibias {CELL}",
        "rfb out inn 1g",
        "cac inn stim 1",
        "vstim stim 0 dc 0 ac 1",
        *load,
        "rsum sum inp 1g",
        "xccmp out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
        "xcsw out 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save out inn",
        "ac dec 80 0.01 1g",
        "let h = -v(out)/v(inn)",
        "let hr = real(h)",
        "let hi = imag(h)",
        f"wrdata {data_path} hr hi",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, "sizing_check.sp")
    data_path = os.path.join(folder, "sizing_check.data")
    log_path = os.path.join(folder, "sizing_check.log")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(deck_path, "w") as handle:
        handle.write(deck(data_path))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "\nError" in text:
        raise CheckError(f"ngspice failed, see {log_path}")
    if not os.path.exists(data_path):
        raise CheckError(f"ngspice wrote no response, see {log_path}")
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100:
        raise CheckError(f"{data_path}: garbled response table")
    return response.figures(data[:, 0], data[:, 1] + 1j * data[:, 2])


def simulate_typical(netlist, folder):
    """The same run at tt, 1.8 V, 25 C with the kit's models, for the tool's own comparisons."""
    header = [f".lib {sweep.library_path()} tt", ".temp 25"]
    return run(lambda data: deck_text(header, netlist, opamp.VDD, data), folder)


def predicted_figures(corner, process, vdd, temperature, path=SIZING):
    """Predicted gain (dB) and GBW (Hz) at a corner, which must be the one simulated."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: can't read the sizing result ({error})") from None
    try:
        predicted = table["predicted"][corner]
        gain_db, gbw_hz = float(predicted["gain_db"]), float(predicted["gbw_hz"])
        predicted_process = str(predicted["process"])
        predicted_vdd, predicted_temperature = float(predicted["vdd"]), float(predicted["temp_c"])
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: no [predicted.{corner}] with gain_db, gbw_hz, process, vdd and temp_c") from None
    if (predicted_process != process or abs(predicted_vdd - vdd) > 1e-6
            or abs(predicted_temperature - temperature) > 1e-6):
        raise CheckError(f"{path}: {corner} is predicted at {predicted_process}, {predicted_vdd:g} V, "
                         f"{predicted_temperature:g} C and simulated at {process}, {vdd:g} V, {temperature:g} C")
    return gain_db, gbw_hz


def without_subcircuit(text, name):
    """The netlist text with one subcircuit's definition removed; (text, whether it was there)."""
    kept = []
    inside = False
    found = False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = found = True
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                inside = False
            continue
        kept.append(line)
    if inside:
        raise CheckError(f"subcircuit {name} has no .ends")
    return "\n".join(kept) + "\n", found


def errors(measured, predicted_gain_db, predicted_gbw_hz):
    return (abs(measured["gain_db"] - predicted_gain_db),
            100.0 * abs(measured["gbw_hz"] / predicted_gbw_hz - 1.0))


def main():
    try:
        environment = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                     "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise CheckError(f"{name} is not set")
            environment[name] = os.environ[name]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(environment[name]):
                raise CheckError(f"{name}: no file {environment[name]}")
        if not os.path.isfile(SCHEMATIC):
            raise CheckError(f"no schematic {SCHEMATIC}")
        vdd = float(environment["SIGNOFF_VDD"])
        gain_db, gbw_hz = predicted_figures(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd,
                                            float(environment["SIGNOFF_TEMP"]))

        # The op-amp comes from its schematic even when the cell netlist holds a drawn one, so its
        # definition is cut out of the cell netlist and the rest is kept.
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            others, found = without_subcircuit(handle.read(), CELL)
        if not found:
            raise CheckError(f"{environment['SIGNOFF_NETLIST']}: no {CELL} cell")
        os.makedirs(environment["SIGNOFF_DIR"], exist_ok=True)
        others_path = os.path.join(environment["SIGNOFF_DIR"], "cells_without_opamp.spice")
        with open(others_path, "w") as handle:
            handle.write(others)
        header = [f".include {os.path.abspath(environment['SIGNOFF_HEADER'])}",
                  f".include {os.path.abspath(others_path)}"]
        measured = run(lambda data: deck_text(header, SCHEMATIC, vdd, data), environment["SIGNOFF_DIR"])
    except (CheckError, response.ResponseError, ValueError) as error:
        print(f"sizing check failed: {error}")
        return 1

    gain_error, gbw_error = errors(measured, gain_db, gbw_hz)
    print(f"gain_db = {measured['gain_db']:.3f}")
    print(f"gbw_hz = {measured['gbw_hz']:.6g}")
    print(f"predicted_gain_db = {gain_db:.3f}")
    print(f"predicted_gbw_hz = {gbw_hz:.6g}")
    print(f"gain_error_db = {gain_error:.3f}")
    print(f"gbw_error_pct = {gbw_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
