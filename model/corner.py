import math
from dataclasses import dataclass, field

import numpy as np

from . import blocks, modulator
from .spice import SimulationError

DC_TOLERANCE = 100e-6     # the DC sweep against the start-up transient at the corner


@dataclass
class Part:
    """One part's front end against temperature at each supply, as the sampler sees it."""
    name: str
    alpha: float
    ve1: dict
    delta_vbe: dict

    def at(self, supply, temperature):
        """VBE and delta-VBE at one supply and temperature, interpolated on the sweep."""
        if not blocks.TEMPERATURES[0] <= temperature <= blocks.TEMPERATURES[-1]:
            raise SimulationError(f"{temperature} C lies outside the front-end sweep")
        return (float(np.interp(temperature, blocks.TEMPERATURES, self.ve1[supply])),
                float(np.interp(temperature, blocks.TEMPERATURES, self.delta_vbe[supply])))


@dataclass
class Corner:
    """The model's parameters, all taken from block simulations at one corner."""
    alpha: float
    unit_f: float
    integrator_f: float
    gain: float
    leak: float
    fixed: tuple
    noise_c: float
    noise: float
    shift_ve1: float
    shift_delta_vbe: float
    parts: list = field(default_factory=list)

    @property
    def nominal(self):
        return self.parts[0]

    def convert(self, vbe, delta_vbe, cycles, alpha, seed):
        return modulator.convert(vbe, delta_vbe, cycles, alpha, self.leak, self.fixed, self.noise, seed)


def part(name, alpha, sweep, shift_ve1, shift_delta_vbe):
    """A part from its DC sweep, moved by the sampling shift measured at the corner.

    The shift is measured once, at the corner's temperature and supply, and applied at every
    temperature and supply.
    """
    ve1 = {supply: values[0] + shift_ve1 for supply, values in sweep.items()}
    delta = {supply: values[0] - values[1] + shift_delta_vbe for supply, values in sweep.items()}
    return Part(name, alpha, ve1, delta)


def characterise(sim, seeds=()):
    """Every block simulation of the model at the header's corner, then one part per sample."""
    supply = blocks.nearest_supply(sim.vdd)

    # CAPACITORS AND OP-AMP
    capacitors = blocks.sampler_capacitors(sim)
    gain = blocks.opamp_gain(sim)
    leak = blocks.leak(gain, capacitors)

    # FRONT END
    sweep = blocks.front_end_sweep(sim, "frontend_dc")
    ve1, ve8 = blocks.corner_point(sweep, supply, sim.temperature)
    settled = blocks.settled_front_end(sim)
    if max(abs(settled[0] - ve1), abs(settled[1] - ve8)) > DC_TOLERANCE:
        raise SimulationError(
            f"the DC sweep gives ve1 = {ve1:.6f} V and ve8 = {ve8:.6f} V at the corner, but 30 us after "
            f"enable a transient gives {settled[0]:.6f} V and {settled[1]:.6f} V")

    # SWITCHED RUNS
    sampled_ve1, sampled_delta = blocks.sampled_front_end(sim, ve1, ve1 - ve8, capacitors["alpha"])
    shift_ve1 = sampled_ve1 - ve1
    shift_delta = sampled_delta - (ve1 - ve8)
    fixed = blocks.fixed_charge(sim, ve1, capacitors)
    noise_c, noise = blocks.sampled_noise(sim, capacitors)

    corner = Corner(alpha=capacitors["alpha"], unit_f=capacitors["unit_f"],
                    integrator_f=capacitors["integrator_f"], gain=gain, leak=leak, fixed=fixed,
                    noise_c=noise_c, noise=noise, shift_ve1=shift_ve1, shift_delta_vbe=shift_delta)
    corner.parts.append(part("nominal", capacitors["alpha"], sweep, shift_ve1, shift_delta))

    # MISMATCH SAMPLES
    for seed in seeds:
        sample_sweep, sample_alpha = blocks.mismatch_sample(sim, seed, capacitors["groups"])
        corner.parts.append(part(str(seed), sample_alpha, sample_sweep, shift_ve1, shift_delta))

    for value in (gain, leak, *fixed, noise, shift_ve1, shift_delta):
        if not math.isfinite(value):
            raise SimulationError("a block simulation returned a value that is not finite")
    return corner


def gain_db(gain):
    return 20 * np.log10(gain)
