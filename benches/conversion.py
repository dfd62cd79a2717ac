import os
import sys
from collections import namedtuple

import numpy as np

ALPHA = 12              # unit capacitors of the delta-VBE array
SAMPLE_LEAD = 1e-9      # read the front end this long before a switch opens


class MeasurementError(Exception):
    pass


# FILES

def read_table(path, columns):
    """Columns of an ngspice wrdata file (single scale, vector names), by name."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasurementError(f"{path}:1: no header line")
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasurementError(f"{path}:1: no column {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in columns}


def read_code(path):
    """Code, completion flag and cycle count printed by the conversion deck."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.replace("=", " ").split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                values[fields[0].split(".")[-1]] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    for name in ("code", "finished", "cycles"):
        if name not in values:
            raise MeasurementError(f"{path}: no value for {name}")
    if values["finished"] != 1:
        raise MeasurementError(f"{path}: the conversion did not finish")
    return int(round(values["code"])), int(round(values["cycles"]))


# SAMPLING INSTANTS

def falling_edges(time, signal, level):
    """Times at which signal falls through level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, level):
    return falling_edges(time, -signal, -level)


def conversion_instants(table, cycles, level):
    """The first falling edges of p1e and p2e of each cycle of the conversion."""
    time = table["time"]
    starts = rising_edges(time, table["run"], level)
    if len(starts) == 0:
        raise MeasurementError("run never rises")
    instants = []
    for phase in ("p1e", "p2e"):
        edges = falling_edges(time, table[phase], level)
        edges = edges[edges > starts[0]]
        if len(edges) < cycles:
            raise MeasurementError(f"{phase} opens {len(edges)} times in the conversion, expected {cycles}")
        instants.append(edges[:cycles])
    return instants[0], instants[1]


def sampled(table, name, instants):
    return np.interp(instants - SAMPLE_LEAD, table["time"], table[name])


def output_swing(table, cycles, level):
    """Lowest and highest integrator output against vcm, as held through each comparison phase.

    The output is read before p1e opens, where it holds what the last transfer left. The end of the
    last transfer phase is not used, because en falls there and the op-amp is already powering down.
    """
    first, _ = conversion_instants(table, cycles, level)
    settled = sampled(table, "out", first) - sampled(table, "vcm", first)
    return settled.min(), settled.max()


def front_end(table, cycles, level):
    """VBE and delta-VBE averaged over the instants just before the sampling switches open."""
    first, second = conversion_instants(table, cycles, level)
    instants = np.concatenate([first, second])
    ve1 = sampled(table, "ve1", instants).mean()
    ve8 = sampled(table, "ve8", instants).mean()
    return ve1, ve1 - ve8


# IDEAL MODULATOR

def ideal_count(vbe, delta_vbe, cycles, alpha=ALPHA):
    """Ones of an ideal first-order incremental modulator, unchopped, from a reset integrator."""
    state = 0.0
    ones = 0
    for _ in range(cycles):
        if state > 0:
            ones += 1
            state -= vbe
        else:
            state += alpha * delta_vbe
    return ones


def ideal_code(vbe, delta_vbe, cycles, alpha=ALPHA):
    ones = ideal_count(vbe, delta_vbe, cycles, alpha)
    return min(ones, 1023) if cycles == 1024 else ones


# BENCH

Conversion = namedtuple("Conversion", "code cycles vbe delta_vbe ideal out_low out_high")


def measure(folder, level):
    """Code, front end, ideal code and settled output swing of a conversion deck's run."""
    code, cycles = read_code(os.path.join(folder, "code.txt"))
    names = {"time": "time", "ve1": "v(xtop.ve1)", "ve8": "v(xtop.ve8)", "p1e": "v(xtop.p1e)",
             "p2e": "v(xtop.p2e)", "run": "v(run)", "out": "v(xtop.out)", "vcm": "v(xtop.vcm)"}
    columns = read_table(os.path.join(folder, "frontend.txt"), list(names.values()))
    table = {key: columns[name] for key, name in names.items()}
    vbe, delta_vbe = front_end(table, cycles, level)
    out_low, out_high = output_swing(table, cycles, level)
    return Conversion(code, cycles, vbe, delta_vbe, ideal_code(vbe, delta_vbe, cycles), out_low, out_high)


def main(folder):
    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    run = measure(folder, level)
    print(f"vbe_mv = {run.vbe * 1e3:.4f}")
    print(f"dvbe_mv = {run.delta_vbe * 1e3:.4f}")
    print(f"ideal_code = {run.ideal}")
    print(f"code_error = {abs(run.code - run.ideal)}")
    print(f"out_low_mv = {run.out_low * 1e3:.2f}")
    print(f"out_high_mv = {run.out_high * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"conversion: {error}")
