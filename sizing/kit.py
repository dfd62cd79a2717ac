"""Operating corners and the kit's MIM capacitor and poly resistor values at each of them."""

import functools
import os
import re

# CORNERS
# The specification's corners for the op-amp. Passives follow the corner as in the kit's rescap
# sections: nominal at tt, both high at ss_cold, both low at the fast ones.
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "passives": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -20, "passives": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 105, "passives": "low"},
    "ff_hot_1v62": {"process": "ff", "vdd": 1.62, "temp": 105, "passives": "low"},
}


class KitError(Exception):
    pass


def combined_path(*parts, root=None):
    root = root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "combined", *parts)


def corner_parameter(path, name):
    """Value of `.param NAME = {A+corner_factor*B} ...` at corner_factor = 1, or of `.param NAME = A`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"{path}: can't read ({error.strerror})") from None
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    shifted = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}",
                        text, re.MULTILINE)
    if shifted:
        return float(shifted.group(1)) + float(shifted.group(2))
    plain = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*{number}\s*$", text, re.MULTILINE)
    if plain:
        return float(plain.group(1))
    raise KitError(f"{path}: no parameter {name}")


def read_passives(corner, root=None):
    """MIM and res_high_po parameters of a corner, read from the kit's continuous model files."""
    spec = CORNERS[corner]
    level = spec["passives"]
    cap = combined_path("continuous", f"parameters_cap_{level}.spice", root=root)
    res = combined_path("continuous", f"parameters_res_{level}.spice", root=root)
    fet = combined_path("continuous", f"parameters_fet_{spec['process']}.spice", root=root)
    models = combined_path("continuous", "models_resistors.spice", root=root)
    return {
        "mim_area": corner_parameter(cap, "sw_cap_mim_ca"),  # F/um^2
        "mim_bias": corner_parameter(cap, "sw_cap_mim_dw") * 1e6,  # um added to each side
        "poly_sheet": corner_parameter(res, "sw_sky130_fd_pr__res_high_po_rs"),  # ohm/square at 30 C
        "poly_head": corner_parameter(res, "sw_poly_head_res"),  # factor on the head resistance
        "poly_cd": corner_parameter(fet, "sw_polycd") * 1e6,  # um
        "tc1": corner_parameter(models, "tc1sky130_fd_pr__res_generic_pobody"),
        "tc2": corner_parameter(models, "tc2sky130_fd_pr__res_generic_pobody"),
        "temp": spec["temp"],
    }


@functools.lru_cache(maxsize=None)
def _cached(corner):
    return read_passives(corner)


def passives(corner):
    return dict(_cached(corner))


# KIT CAPACITORS AND RESISTORS
# Both follow the subcircuits sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__res_high_po of the
# kit's continuous models.
def mim_capacitance(width, length, values):
    return values["mim_area"] * (width + values["mim_bias"]) * (length + values["mim_bias"])


def mim_side(capacitance, values):
    """Side of the square MIM capacitor with the given value."""
    root = (capacitance / values["mim_area"]) ** 0.5
    return root - values["mim_bias"]


def _poly_width(width, values):
    return width - 0.001 + 2.0 * values["poly_cd"] - 0.0672 * max(0.69 - width, 0.0)


def poly_resistance(width, length, values):
    """Body with its temperature coefficients about 30 C, plus the head (which has none)."""
    effective = _poly_width(width, values)
    rise = values["temp"] - 30.0
    sheet = values["poly_sheet"] * (1.0 + values["tc1"] * rise + values["tc2"] * rise * rise)
    head = 345.8312 * values["poly_head"] / (effective + 0.1558)
    return sheet * (length + 0.247) / effective + head


def poly_length(resistance, values, width=0.35):
    effective = _poly_width(width, values)
    rise = values["temp"] - 30.0
    sheet = values["poly_sheet"] * (1.0 + values["tc1"] * rise + values["tc2"] * rise * rise)
    head = 345.8312 * values["poly_head"] / (effective + 0.1558)
    return (resistance - head) * effective / sheet - 0.247
