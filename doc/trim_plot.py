import argparse
import csv
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join("build", "plots", "model")
TABLE = os.path.join(RUN, "spec", "model", "tt", "trim_error.csv")
PNG = os.path.join("doc", "trim_error.png")
COLUMNS = ["sample", "supply_v", "temp_c", "code", "reading_c", "error_c"]
LIMIT_C = 2.5
STRETCH_C = 1.0
TRIM_TEMPERATURES_C = (0, 85)


class TableError(Exception):
    pass


# READING

def read_table(path):
    """Nominal and sample curves of error against temperature, by supply."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: can't read the trim-error table ({error.strerror})") from None
    if not rows or [word.strip() for word in rows[0]] != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")

    curves = {}
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}, line {line}: {len(row)} fields instead of {len(COLUMNS)}")
        sample = row[0].strip()
        if sample != "nominal" and not sample.isdigit():
            raise TableError(f"{path}, line {line}: sample {sample!r} is neither nominal nor a seed")
        try:
            supply, temperature, _, reading, error = (float(word) for word in row[1:])
        except ValueError:
            raise TableError(f"{path}, line {line}: a value is not a number") from None
        if not all(math.isfinite(value) for value in (supply, temperature, reading, error)):
            raise TableError(f"{path}, line {line}: a value is not finite")
        if abs(reading - temperature - error) > 0.01:
            raise TableError(f"{path}, line {line}: error_c is not reading_c - temp_c")
        points = curves.setdefault(round(supply, 3), {}).setdefault(sample, {})
        if temperature in points:
            raise TableError(f"{path}, line {line}: sample {sample} repeats {temperature:g} C at {supply:g} V")
        points[temperature] = error

    if not curves:
        raise TableError(f"{path}: no rows")
    for supply, samples in curves.items():
        nominal = samples.get("nominal")
        if nominal is None or len(nominal) < 2:
            raise TableError(f"{path}: no nominal curve at {supply:g} V")
        for sample, points in samples.items():
            if set(points) != set(nominal):
                raise TableError(f"{path}: sample {sample} at {supply:g} V has other temperatures than nominal")
    return curves


def envelope(samples):
    """Lowest and highest error of the mismatch samples at each temperature, or None without samples."""
    seeds = [points for sample, points in samples.items() if sample != "nominal"]
    if not seeds:
        return None
    temperatures = sorted(seeds[0])
    low = [min(points[temperature] for points in seeds) for temperature in temperatures]
    high = [max(points[temperature] for points in seeds) for temperature in temperatures]
    return temperatures, low, high


def worst(curves):
    """Largest error magnitude over every supply, sample and temperature, with where it lies."""
    found = None
    for supply, samples in curves.items():
        for sample, points in samples.items():
            for temperature, error in points.items():
                if found is None or abs(error) > abs(found[0]):
                    found = (error, supply, sample, temperature)
    return found


# PLOT

def plot(curves, png, title):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    colours = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange"]
    for index, supply in enumerate(sorted(curves)):
        colour = colours[index % len(colours)]
        samples = curves[supply]
        spread = envelope(samples)
        if spread is not None:
            count = len(samples) - 1
            axes.fill_between(spread[0], spread[1], spread[2], color=colour, alpha=0.18, linewidth=0,
                              label=f"{supply:g} V, {count} samples")
        temperatures = sorted(samples["nominal"])
        axes.plot(temperatures, [samples["nominal"][temperature] for temperature in temperatures],
                  color=colour, linewidth=0.9, label=f"{supply:g} V, nominal")
    for temperature in TRIM_TEMPERATURES_C:
        axes.axvline(temperature, color="grey", linewidth=0.6)
    for bound, style, name in ((LIMIT_C, "--", "limit"), (STRETCH_C, ":", "stretch")):
        axes.axhline(bound, color="black", linestyle=style, linewidth=0.8, label=f"{name}, {bound:g} C")
        axes.axhline(-bound, color="black", linestyle=style, linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim (C)")
    reach = max(1.2 * LIMIT_C, 1.1 * abs(worst(curves)[0]))
    axes.set_ylim(-reach, reach)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


# RUN

def simulate():
    command = ["signoff", "sim", "signoff/costherm.toml", "model", "--corner", "tt", "--out", RUN]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise TableError(f"{' '.join(command)} failed ({tail[0]})")
    return os.path.join(ROOT, TABLE)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/trim_plot.py")
    parser.add_argument("--csv", help="plot this table instead of running the model bench at tt")
    parser.add_argument("--png", default=os.path.join(ROOT, PNG))
    args = parser.parse_args(arguments)
    try:
        path = args.csv or simulate()
        curves = read_table(path)
    except TableError as error:
        print(f"trim plot: {error}", file=sys.stderr)
        return 1

    plot(curves, args.png, "Error after two-point trim at 1.8 V, model, tt")
    error, supply, sample, temperature = worst(curves)
    print(f"worst error {error:+.3f} C at {supply:g} V, {temperature:g} C, sample {sample} ({path})")
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
