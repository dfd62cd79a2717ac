"""Device models for the program: fits of the sweep tables in log space, one set for each length."""

import numpy as np

from . import fit
from .table import read_table

# FIT DOMAINS
# Each device is fitted only where the op-amp can use it. A wider box costs accuracy, because
# log gds/ID flattens (turns concave) in deep weak inversion and at the edge of saturation. The
# NMOS box reaches 0.25 V for the second stage at the bottom of the output swing at 1.62 V.
DOMAINS = {
    "pfet_01v8_lvt": {"density": (2e-8, 4e-7), "vds": (0.2, 0.7)},
    "pfet_01v8": {"density": (5e-8, 1e-6), "vds": (0.3, 1.6)},
    "nfet_01v8": {"density": (1e-7, 2e-6), "vds": (0.25, 0.8)},
}
LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
SATURATION_MARGIN = 0.1  # V above VDSAT


class Device:
    """Fitted functions of x = (log J, log VDS) for each length, J in A/um, VDS in V.

    vgs, vdsat: upper bounds on |VGS| and VDSAT (V). vgs_low: monomial lower bound on |VGS|.
    gds: upper bound on gds/ID (1/V). rgm: convex fit of ID/gm (V).
    capacitance[length] holds the capacitance coefficients of that length.
    """

    def __init__(self, name, functions, capacitance, domain):
        self.name = name
        self.functions = functions
        self.capacitance = capacitance
        self.domain = domain

    @property
    def lengths(self):
        return sorted(self.functions)

    def value(self, function, length, density, vds):
        point = np.log([[density, vds]])
        return float(np.exp(self.functions[length][function](point)[0]))

    def worst_error(self, function, length=None):
        lengths = [length] if length is not None else self.lengths
        return max(self.functions[each][function].worst_error for each in lengths)


def load(path):
    meta, columns, data = read_table(path)
    for name in ("l_um", "w_um", "vgs", "vds", "id", "gm", "gds", "vdsat", "cgg", "cdg", "cgdo", "capbd"):
        if name not in columns:
            raise fit.FitError(f"{path}:{len(meta) + 2}: no column '{name}'")
    table = {name: data[:, index] for index, name in enumerate(columns)}
    return meta, table


def dataset(table, domain, length):
    """Points of one length in the fit domain: saturation, densities in range."""
    density = table["id"] / table["w_um"]
    vds = table["vds"]
    keep = (np.isclose(table["l_um"], length)
            & (density >= domain["density"][0]) & (density <= domain["density"][1])
            & (vds >= domain["vds"][0] - 1e-9) & (vds <= domain["vds"][1] + 1e-9)
            & (vds >= table["vdsat"] + SATURATION_MARGIN) & (table["gm"] > 0) & (table["gds"] > 0))
    points = np.log(np.column_stack([density[keep], vds[keep]]))
    values = {
        "vgs": np.log(table["vgs"][keep]),
        "vdsat": np.log(table["vdsat"][keep]),
        "gds": np.log(table["gds"][keep] / table["id"][keep]),
        "rgm": np.log(table["id"][keep] / table["gm"][keep]),
    }
    return points, values, keep


def capacitance(table, keep):
    """Gate capacitance and drain-gate transcapacitance per area (F/um^2), overlap and drain
    junction per width (F/um), as medians over the fit domain of one length."""
    area = table["w_um"] * table["l_um"]
    return {
        "gate": float(np.median((table["cgg"][keep] - 2.0 * table["cgdo"][keep]) / area[keep])),
        "transfer": float(np.median(table["cdg"][keep] / area[keep])),
        "overlap": float(np.median(table["cgdo"][keep] / table["w_um"][keep])),
        "junction": float(np.median(table["capbd"][keep] / table["w_um"][keep])),
    }


def build(name, path, monomial=False, lengths=LENGTHS_UM):
    meta, table = load(path)
    domain = DOMAINS[name]
    functions = {}
    capacitances = {}
    for length in lengths:
        points, values, keep = dataset(table, domain, length)
        if len(points) < 40:
            raise fit.FitError(f"{path}: only {len(points)} sweep points at L = {length} um in the fit domain")
        capacitances[length] = capacitance(table, keep)
        fits = {}
        if monomial:
            # the published formulation: one least-deviation monomial for each quantity
            for key in ("vgs", "vdsat", "gds", "rgm"):
                fits[key] = fit.fit_monomial(points, values[key])
        else:
            for key in ("vgs", "vdsat", "gds"):
                fits[key] = fit.fit_max_affine(points, values[key], upper=True)
            fits["rgm"] = fit.fit_max_affine(points, values["rgm"])
        fits["vgs_low"] = fit.fit_monomial(points, values["vgs"], lower=True)
        functions[length] = fits
    return Device(name, functions, capacitances, domain)


def vgs_shift(typical_path, corner_path, name, length, vds=0.4):
    """Largest rise of |VGS| at equal current density from the typical table to a corner table."""
    _, typical = load(typical_path)
    _, corner = load(corner_path)
    low, high = DOMAINS[name]["density"]
    grid = np.exp(np.linspace(np.log(low), np.log(high), 25))
    shifts = []
    for table in (typical, corner):
        rows = np.isclose(table["l_um"], length) & np.isclose(table["vds"], vds)
        density = table["id"][rows] / table["w_um"][rows]
        order = np.argsort(density)
        shifts.append(np.interp(np.log(grid), np.log(density[order]), table["vgs"][rows][order]))
    return float(np.max(shifts[1] - shifts[0]))
