import argparse
import os
import sys

from sizing.sweep import library_path

from . import bench, blocks, corner
from .spice import ROOT, SimulationError, Simulator, conversion

FOLDER = os.path.join(ROOT, "build", "model", "read")
CELLS = ["bias", "frontend", "vcm", "opamp", "sampler", "comparator", "clockgen"]
LENGTHS = (128, 256, 1024, 4096)


def typical_header():
    """The kit's tt section as plain includes, at 25 C and 1.8 V with mismatch off."""
    path = library_path()
    if not os.path.isfile(path):
        raise SimulationError(f"no kit library {path}")
    lines = []
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".lib", "tt"]:
                inside = True
            elif words[:2] == [".endl", "tt"]:
                break
            elif inside and words[:1] == [".include"]:
                lines.append(f".include {os.path.join(os.path.dirname(path), words[1])}")
            elif inside and words[:1] == [".param"]:
                lines.append(line.strip())
    if not any("MC_MM_SWITCH=0" in line for line in lines):
        raise SimulationError(f"{path}: no tt section with a mismatch switch")
    return "\n".join(["* tt", *lines, ".option seed=1", ".temp 25", ".param vdd=1.8"]) + "\n"


def schematic_netlist():
    texts = []
    for cell in CELLS:
        path = os.path.join(ROOT, "circuits", f"{cell}.spice")
        if not os.path.isfile(path):
            raise SimulationError(f"no schematic {path}")
        with open(path) as handle:
            texts.append(handle.read())
    return "\n".join(texts)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.read",
                                     description="temperature of a code with the model's typical trim")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--code", type=int)
    source.add_argument("--code-file", help="code.txt of a conversion deck, which also gives the cycles")
    parser.add_argument("--cycles", type=int, default=1024, choices=LENGTHS)
    args = parser.parse_args(arguments)

    try:
        if args.code_file:
            try:
                args.code, args.cycles = conversion.read_code(args.code_file)
            except conversion.MeasurementError as error:
                raise SimulationError(str(error)) from None
        if args.cycles not in LENGTHS or not 0 <= args.code < args.cycles:
            raise SimulationError(f"code {args.code} of {args.cycles} cycles is not a conversion result")

        os.makedirs(FOLDER, exist_ok=True)
        header = os.path.join(FOLDER, "header.spice")
        netlist = os.path.join(FOLDER, "cells.spice")
        with open(header, "w") as handle:
            handle.write(typical_header())
        # A conversion's own folder holds the cells that it simulated (the drawn op-amp extracted), so
        # the trim is taken on the same cells. A bare code is read with the schematics.
        cells = os.path.join(os.path.dirname(args.code_file), "cells.spice") if args.code_file else None
        if cells and not os.path.isfile(cells):
            raise SimulationError(f"no {cells} beside {args.code_file}")
        with open(netlist, "w") as handle:
            if cells:
                with open(cells) as source:
                    handle.write(source.read())
            else:
                handle.write(schematic_netlist())
        parameters = corner.characterise(Simulator(header, netlist, FOLDER))
        part_trim = bench.trim_codes(parameters, list(blocks.TEMPERATURES))[0]
        if not part_trim.usable:
            raise SimulationError("the typical part's two trim codes are equal")
        temperature = float(part_trim.reading(args.code, args.cycles))
    except (SimulationError, ValueError, OSError) as error:
        print(f"model.read: {error}", file=sys.stderr)
        return 1

    print(f"code = {args.code}")
    print(f"cycles = {args.cycles}")
    print(f"trim_code_0c = {int(part_trim.codes[0])}")
    print(f"trim_code_85c = {int(part_trim.codes[1])}")
    print(f"temperature_c = {temperature:.2f}")
    cells_used = "the conversion's own cells" if args.code_file else "the schematics"
    print(f"note: model trim of the typical part from block simulations of {cells_used} at tt and 1.8 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
