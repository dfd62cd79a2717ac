import csv
import os
import sys

import numpy as np

from . import blocks, corner, trim
from .spice import SimulationError, Simulator, signoff_environment

SEEDS = tuple(range(1, 11))
TRIM_SUPPLY = 1.8
TRIM_SEED = 1
READ_SEED = 2
COLUMNS = ["sample", "supply_v", "temp_c", "code", "reading_c", "error_c"]


def trim_codes(parameters, temperatures):
    """4096-cycle codes of every part at 0 and 85 C and the trim supply."""
    columns = [temperatures.index(value) for value in trim.TRIM_TEMPERATURES]
    parts = parameters.parts
    vbe = np.array([part.ve1[TRIM_SUPPLY][columns] for part in parts])
    delta_vbe = np.array([part.delta_vbe[TRIM_SUPPLY][columns] for part in parts])
    alpha = np.array([[part.alpha] for part in parts])
    codes = parameters.convert(vbe, delta_vbe, trim.TRIM_CYCLES, alpha, TRIM_SEED)
    return [trim.Trim(low, high) for low, high in codes]


def evaluate(parameters):
    """Codes, readings and errors of every part, indexed [part, supply, temperature]."""
    temperatures = list(blocks.TEMPERATURES)
    parts = parameters.parts
    trims = trim_codes(parameters, temperatures)

    vbe = np.array([[part.ve1[supply] for supply in blocks.SUPPLIES] for part in parts])
    delta_vbe = np.array([[part.delta_vbe[supply] for supply in blocks.SUPPLIES] for part in parts])
    alpha = np.array([part.alpha for part in parts])[:, None, None]
    codes = parameters.convert(vbe, delta_vbe, trim.READ_CYCLES, alpha, READ_SEED)

    readings = np.array([trims[index].reading(codes[index]) for index in range(len(parts))])
    errors = readings - np.array(temperatures)
    return {"trims": trims, "codes": codes, "readings": readings, "errors": errors}


def write_table(path, parameters, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for index, part in enumerate(parameters.parts):
            for row, supply in enumerate(blocks.SUPPLIES):
                for column, temperature in enumerate(blocks.TEMPERATURES):
                    reading = round(float(result["readings"][index, row, column]), 4)
                    writer.writerow([part.name, f"{supply:g}", f"{temperature:g}",
                                     int(result["codes"][index, row, column]), f"{reading:.4f}",
                                     f"{reading - temperature:.4f}"])


def report(parameters, result):
    errors = result["errors"]
    part, row, column = trim.worst(errors)
    nominal = trim.worst(errors[0])
    nominal_trim = result["trims"][0]
    unit = parameters.unit_f
    print(f"trim_error_c = {abs(errors[part, row, column]):.4f}")
    print(f"nominal_error_c = {abs(errors[0][nominal]):.4f}")
    print(f"worst_supply_v = {blocks.SUPPLIES[row]:g}")
    print(f"worst_temp_c = {blocks.TEMPERATURES[column]:g}")
    name = parameters.parts[part].name
    print(f"worst part: {'the nominal part' if part == 0 else 'the sample of seed ' + name}")
    print(f"samples = {len(parameters.parts) - 1}")
    print(f"trim_code_0c = {int(nominal_trim.codes[0])}")
    print(f"trim_code_85c = {int(nominal_trim.codes[1])}")
    print(f"alpha = {parameters.alpha:.5f}")
    print(f"opamp_gain_db = {corner.gain_db(parameters.gain):.2f}")
    print(f"leak_ppm = {(1 - parameters.leak) * 1e6:.1f}")
    print(f"fixed_charge_fc_unchopped = {parameters.fixed[0] * unit * 1e15:.4f}")
    print(f"fixed_charge_fc_chopped = {parameters.fixed[1] * unit * 1e15:.4f}")
    print(f"noise_fc = {parameters.noise_c * 1e15:.4f}")
    print("note: noise_fc is an estimate from .noise with the sampler held in each phase, "
          "since ngspice has no periodic noise analysis")
    print(f"sampling_shift_ve1_uv = {parameters.shift_ve1 * 1e6:.1f}")
    print(f"sampling_shift_dvbe_uv = {parameters.shift_delta_vbe * 1e6:.1f}")
    print("note: the front end is swept from -20 to 105 C at 1.62, 1.8 and 1.98 V in place of the "
          "header's temperature and supply")


def main():
    try:
        header, netlist, folder = signoff_environment()
        parameters = corner.characterise(Simulator(header, netlist, folder), SEEDS)
        result = evaluate(parameters)
        write_table(os.path.join(folder, "trim_error.csv"), parameters, result)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(parameters, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
