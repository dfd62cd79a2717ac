"""Size the op-amp: sweep the kit's devices, fit them, solve the program, write opamp.sizing.toml."""

import argparse
import math
import os
import sys

from . import design as designs
from . import devices, opamp, sweep
from .fit import FitError
from .table import SweepError

OUTPUT = os.path.join("circuits", "opamp.sizing.toml")
NAMES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")


def load_models(monomial=False):
    for name in NAMES:
        sweep.sweep(name)
    corner = sweep.sweep("pfet_01v8_lvt", "ss", -20)
    models = {name: devices.build(name, sweep.sweep_path(name), monomial) for name in NAMES}
    shifts = {length: devices.vgs_shift(sweep.sweep_path("pfet_01v8_lvt"), corner, "pfet_01v8_lvt", length)
              for length in devices.LENGTHS_UM}
    return models, shifts


def size(models, shifts, options):
    best, tried = opamp.enumerate_lengths(models, options, shifts)
    if best is None:
        raise RuntimeError(f"no length combination of {len(tried)} is feasible")
    lengths = best["lengths"]

    # DISCRETE CURRENTS
    # The mirrors step in IBIAS/2, so the continuous currents move to the grid and the program is
    # solved again with them fixed before the widths are cut into units.
    chosen = None
    for n5, n7, i1, i7, ratio in designs.candidates(best["values"]["i1"], best["values"]["i7"], options.current):
        solution = opamp.solve(models, lengths, options, shifts[lengths[0]], fixed={"i1": i1, "i7": i7})
        if not solution["feasible"]:
            continue
        if chosen is None or solution["objective"] < chosen[0]["objective"]:
            chosen = (solution, n5, n7, ratio)
    if chosen is None:
        raise RuntimeError(f"no current on the mirror grid is feasible at lengths {lengths}")
    solution, n5, n7, ratio = chosen
    design = designs.discretize(models, solution, lengths, n5, n7, ratio, options)
    predicted = opamp.predict(models, design)
    return best, solution, design, predicted, len(tried)


def worst_errors(models, lengths):
    pair_length, n_length, p_length = lengths
    pair, nmos, pmos = models["pfet_01v8_lvt"], models["nfet_01v8"], models["pfet_01v8"]
    table = {}
    for function in ("vgs", "vdsat", "gds", "rgm"):
        table[function] = max(pair.worst_error(function, pair_length), nmos.worst_error(function, n_length),
                              pmos.worst_error(function, p_length))
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description=__doc__)
    parser.add_argument("--mode", choices=("gbw", "current"), default="gbw")
    parser.add_argument("--current-ua", type=float, default=7.0)
    parser.add_argument("--gbw-mhz", type=float, default=6.0)
    parser.add_argument("--gain-db", type=float, default=76.0)
    parser.add_argument("--monomial", action="store_true",
                        help="fit single monomials instead of max-affine functions and compare with simulation")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(arguments)

    options = opamp.Options(mode=args.mode, current=args.current_ua * 1e-6, gbw=args.gbw_mhz * 1e6,
                            gain_db=args.gain_db, padded=not args.monomial)
    try:
        models, shifts = load_models(args.monomial)
        best, solution, design, predicted, tried = size(models, shifts, options)
    except (SweepError, FitError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    errors = worst_errors(models, design_lengths(design))
    summary = {
        "fits": "monomial" if args.monomial else "max-affine",
        "mode": args.mode,
        "objective": "maximum GBW at fixed current" if args.mode == "gbw" else "minimum current at fixed GBW",
        "supply_limit_ua": args.current_ua,
        "gain_target_db": args.gain_db,
        "gain_pad_db": 20 * math.log10(best["pad"]),
        "worst_fit_error": max(errors.values()),
        "worst_fit_error_vgs": errors["vgs"],
        "worst_fit_error_vdsat": errors["vdsat"],
        "worst_fit_error_gds": errors["gds"],
        "worst_fit_error_rgm": errors["rgm"],
        "slow_cold_vgs_shift_v": shifts[design["l1"]],
        "length_combinations": tried,
        "program_gbw_hz": math.exp(-solution["objective"]) / (2 * math.pi) if args.mode == "gbw" else 0.0,
    }
    text = designs.toml_text(design, predicted, summary)

    if args.monomial:
        from . import check
        path = os.path.join(sweep.BUILD, "opamp.monomial.toml")
        with open(path, "w") as handle:
            handle.write(text)
        netlist = os.path.join(sweep.BUILD, "opamp.monomial.spice")
        with open(netlist, "w") as handle:
            handle.write(designs.netlist_text(design))
        measured = check.simulate_typical(netlist, os.path.join(sweep.BUILD, "monomial"))
        print(f"monomial fits: predicted gain {predicted['gain_db']:.2f} dB, simulated {measured['gain_db']:.2f} dB, "
              f"error {predicted['gain_db'] - measured['gain_db']:+.2f} dB")
        print(f"monomial fits: predicted GBW {predicted['gbw_hz'] / 1e6:.2f} MHz, "
              f"simulated {measured['gbw_hz'] / 1e6:.2f} MHz")
        print(f"written {path}")
        return 0

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"lengths (pair, nmos, pmos) = {design_lengths(design)} um of {tried} combinations")
    print(f"predicted gain {predicted['gain_db']:.2f} dB, GBW {predicted['gbw_hz'] / 1e6:.2f} MHz, "
          f"PM {predicted['pm_deg']:.1f} deg, worst fit error {100 * summary['worst_fit_error']:.1f} %")
    print(f"written {args.output}")
    return 0


def design_lengths(design):
    return (design["l1"], design["l3"], design["l8"])


if __name__ == "__main__":
    sys.exit(main())
