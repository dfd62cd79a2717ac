"""Sweep tables: a plain text format with a header, one row a line and an end line with the row count."""

import math

import numpy as np

MAGIC = "# costherm sizing sweep"


class SweepError(Exception):
    """A sweep file that can't be used, with the file and line."""


def write_table(path, meta, columns, rows):
    with open(path, "w") as handle:
        handle.write(MAGIC + "\n")
        for key, value in meta.items():
            handle.write(f"# {key} = {value}\n")
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        handle.write(f"# end rows = {len(rows)}\n")


def read_table(path):
    """Return (meta, columns, array) and stop with FILE:LINE on anything garbled or missing."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise SweepError(f"{path}:0: can't read the sweep file ({error.strerror})") from None

    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0] != MAGIC:
        raise SweepError(f"{path}:1: not a sweep file (first line must be '{MAGIC}')")

    meta = {}
    number = 1
    while number < len(lines) and lines[number].startswith("# ") and " = " in lines[number]:
        key, value = lines[number][2:].split(" = ", 1)
        if key == "end rows":
            break
        meta[key.strip()] = value.strip()
        number += 1
    if number >= len(lines):
        raise SweepError(f"{path}:{number}: truncated before the column header")

    columns = lines[number].split()
    if not columns or any(not name.isidentifier() for name in columns):
        raise SweepError(f"{path}:{number + 1}: garbled column header")
    number += 1

    rows = []
    ended = None
    for index in range(number, len(lines)):
        line = lines[index]
        if line.startswith("# end rows = "):
            ended = index
            break
        fields = line.split()
        if len(fields) != len(columns):
            raise SweepError(f"{path}:{index + 1}: expected {len(columns)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{index + 1}: field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{index + 1}: field is not finite")
        rows.append(values)

    if ended is None:
        raise SweepError(f"{path}:{len(lines)}: truncated, no end line after {len(rows)} rows")
    try:
        count = int(lines[ended].split("=")[1])
    except ValueError:
        raise SweepError(f"{path}:{ended + 1}: garbled end line") from None
    if count != len(rows):
        raise SweepError(f"{path}:{ended + 1}: end line says {count} rows, file has {len(rows)}")
    if ended != len(lines) - 1:
        raise SweepError(f"{path}:{ended + 2}: text after the end line")
    if not rows:
        raise SweepError(f"{path}:{ended + 1}: no rows")

    return meta, columns, np.array(rows)
