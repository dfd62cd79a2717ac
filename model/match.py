import os
import sys

from . import blocks, corner
from .spice import ROOT, SimulationError, Simulator, conversion, signoff_environment

CYCLES = 128
MODEL_SEED = 1
SEQUENCER = os.path.join(ROOT, "build", "rtl", "sequencer.vvp")


def transistor_deck(sim, folder):
    """The 128-cycle conversion of benches/convert_128.sp on this bench's header and cells."""
    if not os.path.isfile(SEQUENCER):
        raise SimulationError(f"{SEQUENCER} is missing; run make rtl")
    body = [".param lenhi=0 lenlo=0", f".param cycles={CYCLES}",
            f".include {os.path.join(ROOT, 'circuits', 'costherm.spice')}"]
    for name in ("sensor.inc", "conversion.inc"):
        source = os.path.join(ROOT, "benches", name)
        with open(source) as handle:
            text = handle.read().replace("$ROOT", ROOT)
        copy = os.path.join(folder, name)
        with open(copy, "w") as handle:
            handle.write(text)
        body.append(f".include {copy}")
    return body


def transistor_count(sim):
    """Code of the 128-cycle transistor conversion, and the ideal code of its own front end."""
    sim.run("convert_128", "costherm 128-cycle conversion", transistor_deck(sim, sim.folder))
    try:
        run = conversion.measure(sim.folder, sim.vdd / 2)
    except conversion.MeasurementError as error:
        raise SimulationError(f"transistor conversion: {error}") from None
    if run.cycles != CYCLES:
        raise SimulationError(f"the transistor conversion ran {run.cycles} cycles, expected {CYCLES}")
    return run.code, run.ideal


def model_count(parameters, supply, temperature):
    vbe, delta_vbe = parameters.nominal.at(supply, temperature)
    return int(parameters.convert(vbe, delta_vbe, CYCLES, parameters.nominal.alpha, MODEL_SEED))


def main():
    try:
        header, netlist, folder = signoff_environment()
        sim = Simulator(header, netlist, folder)
        parameters = corner.characterise(sim)
        supply = blocks.nearest_supply(sim.vdd)
        model = model_count(parameters, supply, sim.temperature)
        transistor, ideal = transistor_count(sim)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1
    print(f"count_error = {abs(model - transistor)}")
    print(f"model_count = {model}")
    print(f"transistor_count = {transistor}")
    print(f"transistor_ideal_count = {ideal}")
    print(f"note: model and transistor conversion at {sim.temperature:g} C and {supply:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
