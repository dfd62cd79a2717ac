"""Size the op-amp: sweep the kit's devices, fit them, solve the program, write opamp.sizing.toml."""

import argparse
import math
import os
import sys

from . import design as designs
from . import devices, kit, opamp, sweep
from .fit import FitError
from .table import SweepError

OUTPUT = os.path.join("circuits", "opamp.sizing.toml")
NAMES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
PREDICTED = ("tt", "ss_cold", "ff_hot", "ff_hot_1v62")


def load_library(monomial=False):
    """Fitted devices at every corner, and the slow-cold |VGS| shift of the pair by length.

    NMOS and PMOS fits at ff, 105 C serve both fast corners, since their bulk is on the source.
    """
    built = {}
    library = {}
    for corner in kit.CORNERS:
        library[corner] = {}
        for name in NAMES:
            path = sweep.sweep(name, corner)
            if path not in built:
                built[path] = devices.build(name, path, monomial)
            library[corner][name] = built[path]
    typical = sweep.sweep_path("pfet_01v8_lvt", "tt")
    slow = sweep.sweep_path("pfet_01v8_lvt", "ss_cold")
    shifts = {length: devices.vgs_shift(typical, slow, "pfet_01v8_lvt", length) for length in devices.LENGTHS_UM}
    return library, shifts


def size(library, shifts, options):
    best, tried = opamp.enumerate_lengths(library, options, shifts)
    if best is None:
        raise RuntimeError(f"no length combination of {len(tried)} is feasible")
    lengths = best["lengths"]

    # DISCRETE CURRENTS
    # The mirrors step in IBIAS/2, so the continuous currents move to the grid and the program is
    # solved again with them fixed before the widths are cut into units.
    chosen = None
    for n5, n7, i1, i7, ratio in designs.candidates(best["values"]["i1"], best["values"]["i7"], options.current):
        solution = opamp.solve(library, lengths, options, shifts[lengths[0]], fixed={"i1": i1, "i7": i7})
        if not solution["feasible"]:
            continue
        if chosen is None or solution["objective"] < chosen[0]["objective"]:
            chosen = (solution, n5, n7, ratio)
    if chosen is None:
        raise RuntimeError(f"no current on the mirror grid is feasible at lengths {lengths}")
    solution, n5, n7, ratio = chosen
    design = designs.discretize(library["tt"], solution, lengths, n5, n7, ratio, options)
    predictions = {corner: opamp.predict(library[corner], design, corner) for corner in PREDICTED}
    return best, solution, design, predictions, len(tried)


def worst_errors(library, lengths):
    pair_length, n_length, p_length = lengths
    table = {}
    for function in ("vgs", "vdsat", "gds", "rgm"):
        table[function] = max(max(models["pfet_01v8_lvt"].worst_error(function, pair_length),
                                  models["nfet_01v8"].worst_error(function, n_length),
                                  models["pfet_01v8"].worst_error(function, p_length))
                              for models in library.values())
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description=__doc__)
    parser.add_argument("--mode", choices=("gbw", "current"), default="gbw")
    parser.add_argument("--current-ua", type=float, default=7.0)
    parser.add_argument("--gbw-mhz", type=float, default=6.0)
    parser.add_argument("--gain-db", type=float, default=76.0, help="gain at tt with the output at vcm")
    parser.add_argument("--corner-gain-db", type=float, default=68.0,
                        help="gain at ff_hot_1v62 with the output at the bottom of the swing")
    parser.add_argument("--monomial", action="store_true",
                        help="fit single monomials instead of max-affine functions and compare with simulation")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(arguments)

    options = opamp.Options(mode=args.mode, current=args.current_ua * 1e-6, gbw=args.gbw_mhz * 1e6,
                            gain_db=args.gain_db, corner_gain_db=args.corner_gain_db, padded=not args.monomial)
    try:
        library, shifts = load_library(args.monomial)
        best, solution, design, predictions, tried = size(library, shifts, options)
    except (SweepError, FitError, kit.KitError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    errors = worst_errors(library, design_lengths(design))
    summary = {
        "fits": "monomial" if args.monomial else "max-affine",
        "mode": args.mode,
        "objective": "maximum GBW at fixed current" if args.mode == "gbw" else "minimum current at fixed GBW",
        "supply_limit_ua": args.current_ua,
        "supply_current_ua": designs.supply_current(design) * 1e6,
        "gain_target_db": args.gain_db,
        "gain_pad_db": 20 * math.log10(best["pad"]),
        "corner_gain_target_db": args.corner_gain_db,
        "corner_gain_pad_db": 20 * math.log10(best["pad_fast"]),
        "worst_fit_error": max(errors.values()),
        "worst_fit_error_vgs": errors["vgs"],
        "worst_fit_error_vdsat": errors["vdsat"],
        "worst_fit_error_gds": errors["gds"],
        "worst_fit_error_rgm": errors["rgm"],
        "slow_cold_vgs_shift_v": shifts[design["l1"]],
        "length_combinations": tried,
        "program_gbw_hz": math.exp(-solution["objective"]) / (2 * math.pi) if args.mode == "gbw" else 0.0,
    }
    text = designs.toml_text(design, predictions, summary)
    typical = predictions["tt"]

    if args.monomial:
        from . import check
        path = os.path.join(sweep.BUILD, "opamp.monomial.toml")
        with open(path, "w") as handle:
            handle.write(text)
        netlist = os.path.join(sweep.BUILD, "opamp.monomial.spice")
        with open(netlist, "w") as handle:
            handle.write(designs.netlist_text(design))
        measured = check.simulate_typical(netlist, os.path.join(sweep.BUILD, "monomial"))
        print(f"monomial fits: predicted gain {typical['gain_db']:.2f} dB, simulated {measured['gain_db']:.2f} dB, "
              f"error {typical['gain_db'] - measured['gain_db']:+.2f} dB")
        print(f"monomial fits: predicted GBW {typical['gbw_hz'] / 1e6:.2f} MHz, "
              f"simulated {measured['gbw_hz'] / 1e6:.2f} MHz")
        print(f"written {path}")
        return 0

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"lengths (pair, nmos, pmos) = {design_lengths(design)} um of {tried} combinations")
    for corner, predicted in predictions.items():
        print(f"{corner}: predicted gain {predicted['gain_db']:.2f} dB (least over the swing "
              f"{predicted['gain_swing_db']:.2f}), GBW {predicted['gbw_hz'] / 1e6:.2f} MHz, "
              f"PM {predicted['pm_deg']:.1f} deg (least {predicted['pm_swing_deg']:.1f})")
    print(f"worst fit error {100 * summary['worst_fit_error']:.1f} %")
    print(f"written {args.output}")
    return 0


def design_lengths(design):
    return (design["l1"], design["l3"], design["l8"])


if __name__ == "__main__":
    sys.exit(main())
