import numpy as np

from . import modulator
from .netlist import MIM, sampler_network
from .spice import SimulationError, conversion, mismatch_header, read_columns, read_values

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = tuple(float(value) for value in range(-20, 106))

# Sampler control ports in the cell's order, after vssa ve1 ve8 vcm sum out
CONTROLS = ["d1", "d1b", "d8", "d8b", "v1", "v1b", "v0", "v0b", "p1e", "p1eb", "p2e", "p2eb",
            "rst", "sw", "swb"]
CLOCK_LINES = [
    "vclk clock 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)",
    "rclk clock clk 1k",
    "ven ensrc 0 pwl(0 0 0.502u 0 0.504u {vdd})",
    "ren ensrc en 1k",
]
RESET_START_US = 6.5      # after the divider and the front end have settled
RESET_CYCLES = 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}u {level}" for time, level in points) + ")"


def level(high):
    return "{vdd}" if high else 0


def control_source(node, edges):
    """A control driven through 1 kOhm that toggles 2 ns after each edge time (us), starting low."""
    points = [(0, 0)]
    high = False
    for edge in edges:
        points += [(edge + 0.002, level(high)), (edge + 0.004, level(not high))]
        high = not high
    return [f"v{node} {node}_source 0 {pwl(points)}", f"r{node} {node}_source {node} 1k"]


def conversion_controls(cycles, chopped_from):
    """int_rst, run and chop around one conversion that starts after two cycles of reset."""
    start = RESET_START_US + RESET_CYCLES
    lines = control_source("int_rst", [RESET_START_US, start])
    lines += control_source("run", [start, start + cycles])
    lines += control_source("chop", [start + chopped_from, start + cycles])
    return lines, start


def sampler_line(name, states):
    """A sampler's gate sources for one phase held by DC levels, and its gate nodes."""
    sources = [f"v{name}{port} {name}{port} 0 {level(states.get(port, False))}" for port in CONTROLS]
    return sources, " ".join(f"{name}{port}" for port in CONTROLS)


# CAPACITORS

def capacitor_probes(sizes, prefix):
    """MIM units each driven by 1 V AC, and control lines that read their capacitance at 1 MHz."""
    lines = []
    control = []
    names = []
    for index, (width, length) in enumerate(sizes):
        node = f"{prefix}{index}"
        lines += [f"v{node} {node} 0 dc 0 ac 1", f"x{node} {node} 0 {MIM} w={width} l={length}"]
        control.append(f"let {node}_f = -imag(v{node}#branch)/(2*pi*1e6)")
        names.append(f"{node}_f")
    return lines, control, names


def read_capacitances(path, names):
    values = read_values(path, names)
    result = [values[name] for name in names]
    if min(result) <= 0:
        raise SimulationError(f"{path}: a MIM unit reads {min(result):.3g} F")
    return result


def unit_capacitances(sim, sizes, name="capacitors"):
    """Capacitance of one MIM unit of each size at the corner, in farads."""
    lines, probes, names = capacitor_probes(sizes, "cap")
    control = [".control", "set num_threads=1", "ac lin 1 1meg 1meg", *probes,
               f"print {' '.join(names)} > {name}.txt", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    return read_capacitances(sim.path(f"{name}.txt"), names)


def sampler_capacitors(sim):
    """Capacitor ratio alpha and the capacitances at the summing node, from the netlist's MIM units."""
    network = sampler_network(sim.netlist)
    groups = network["units"]
    sizes = sorted({size for members in groups.values() for size in members})
    values = dict(zip(sizes, unit_capacitances(sim, sizes)))
    total = {name: sum(values[size] for size in members) for name, members in groups.items()}
    return {
        "alpha": total["delta"] / total["vbe"],
        "unit_f": total["vbe"],
        "integrator_f": total["integrator"],
        "switched_f": total["delta"] + total["vbe"] + network["right_plate_wire"],
        "summing_f": network["sum_wire"],
        "groups": groups,
    }


# FRONT END, DC

def front_end_lines():
    return ["vdda vdda 0 {vdd}", "ven en 0 {vdd}", "xbias0 vdda 0 en vbp0 ibias0 bias",
            "xfrontend0 vdda 0 vbp0 ve1_0 ve8_0 frontend"]


def front_end_sweep(sim, name, header=None, lines=(), extra=(), saved=()):
    """ve1 and ve8 of the bias and front end against temperature at each supply.

    The .dc temp sweep overrides the header's temperature and an alter of vdda its supply. The
    op-amp's ibias branch is left out because it hangs on its own mirror output and does not load vbp.
    """
    first, last = TEMPERATURES[0], TEMPERATURES[-1]
    step = TEMPERATURES[1] - TEMPERATURES[0]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save ve1_0 ve8_0 {' '.join(saved)}"]
    for index, supply in enumerate(SUPPLIES):
        control += [f"alter vdda dc={supply}", f"dc temp {first} {last} {step}",
                    f"wrdata {name}_{index}.txt ve1_0 ve8_0"]
    control += [*extra, ".endc"]
    sim.run(name, f"costherm model {name}", front_end_lines() + list(lines) + control, header)
    sweep = {}
    for index, supply in enumerate(SUPPLIES):
        table = read_columns(sim.path(f"{name}_{index}.txt"), ["temp-sweep", "ve1_0", "ve8_0"])
        if not np.allclose(table["temp-sweep"], TEMPERATURES):
            raise SimulationError(f"{name}: the sweep at {supply} V has other temperatures")
        check_front_end(name, supply, table["ve1_0"], table["ve8_0"])
        sweep[supply] = (table["ve1_0"], table["ve8_0"])
    return sweep


def check_front_end(name, supply, ve1, ve8):
    """A bias that never started or a front end on the wrong rail fails here, not in the trim."""
    if np.any(ve1 < 0.2) or np.any(ve1 > 1.2):
        raise SimulationError(f"{name}: ve1 leaves 0.2 to 1.2 V at {supply} V "
                              f"({ve1.min():.3f} to {ve1.max():.3f})")
    if np.any(np.abs(ve1 - ve8) > 0.2):
        raise SimulationError(f"{name}: ve1 - ve8 exceeds 200 mV at {supply} V")


def settled_front_end(sim, name="frontend_settled"):
    """ve1 and ve8 of the bias and front end 30 us after enable, at the header's corner.

    A failed operating point silently turns into a transient one, so the DC sweep is held against
    this start-up run once at the corner.
    """
    lines = ["vdda vdda 0 {vdd}", "ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd})", "ren ensrc en 1k",
             "xbias0 vdda 0 en vbp0 ibias0 bias", "xfrontend0 vdda 0 vbp0 ve1_0 ve8_0 frontend"]
    control = [".control", "set num_threads=1", "save ve1_0 ve8_0", "option method=gear", "tran 10n 30u",
               "let last = length(time) - 1", "let ve1 = ve1_0[last]", "let ve8 = ve8_0[last]",
               f"print ve1 ve8 > {name}.txt", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    values = read_values(sim.path(f"{name}.txt"), ["ve1", "ve8"])
    return values["ve1"], values["ve8"]


def corner_point(sweep, supply, temperature):
    """ve1 and ve8 of a sweep at one supply and temperature, linearly interpolated."""
    ve1, ve8 = sweep[supply]
    return float(np.interp(temperature, TEMPERATURES, ve1)), float(np.interp(temperature, TEMPERATURES, ve8))


def nearest_supply(vdd):
    supply = min(SUPPLIES, key=lambda value: abs(value - vdd))
    if abs(supply - vdd) > 1e-6:
        raise SimulationError(f"the corner's supply {vdd} V is not one of {SUPPLIES}")
    return supply


# MISMATCH SAMPLES

def mismatch_sample(sim, seed, groups):
    """Front-end sweep and capacitor ratio of one sample with the kit's mismatch and its own seed.

    Every MIM unit of the delta-VBE array and the VBE unit is placed again here, so each draws its
    own mismatch as in the sampler.
    """
    name = f"sample_{seed}"
    delta_lines, delta_probes, delta_names = capacitor_probes(groups["delta"], "delta")
    vbe_lines, vbe_probes, vbe_names = capacitor_probes(groups["vbe"], "vbe")
    extra = ["ac lin 1 1meg 1meg", *delta_probes, *vbe_probes,
             f"print {' '.join(delta_names + vbe_names)} > {name}_capacitors.txt"]
    saved = [f"v{prefix}{index}#branch" for prefix, members in (("delta", delta_names), ("vbe", vbe_names))
             for index in range(len(members))]
    header = mismatch_header(sim.header, seed)
    sweep = front_end_sweep(sim, name, header, delta_lines + vbe_lines, extra, saved)
    delta = read_capacitances(sim.path(f"{name}_capacitors.txt"), delta_names)
    vbe = read_capacitances(sim.path(f"{name}_capacitors.txt"), vbe_names)
    return sweep, sum(delta) / sum(vbe)


# OP-AMP

def opamp_gain(sim, name="opamp_gain"):
    """DC gain of the op-amp fed by the bias cell, open loop through a 1 GOhm DC path."""
    lines = ["vdda vdda 0 {vdd}", "ven en 0 {vdd}",
             "xbias vdda 0 en vbp ibias bias",
             "xvcm vdda 0 en vcm vcmc vcm",
             "xopamp vdda 0 en vcm inn out ibias costherm_opamp",
             "rfb out inn 1g", "cac inn stim 1", "vstim stim 0 dc 0 ac 1"]
    control = [".control", "set num_threads=1", "ac lin 1 0.01 0.01",
               "let gain = mag(v(out)/v(inn))", f"print gain > {name}.txt", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    gain = read_values(sim.path(f"{name}.txt"), ["gain"])["gain"]
    if gain < 10:
        raise SimulationError(f"{name}: op-amp gain reads {gain:.3g}")
    return gain


def leak(gain, capacitors):
    """Share of the integrator state kept from one transfer to the next.

    In phase 2 the switched capacitors meet the summing node at -out/A instead of vcm, so each
    transfer takes about Cs/(A Ci) of the state.
    """
    integrator = capacitors["integrator_f"] * (1 + 1 / gain)
    kept = integrator + capacitors["summing_f"] / gain
    return kept / (kept + capacitors["switched_f"] / gain)


# SWITCHED RUNS

def switched_blocks(inputs, decision):
    """The integrator and its clock generator, steered by the decision node, fed by two emitter nodes."""
    ve1, ve8 = inputs
    gates = " ".join(CONTROLS)
    return [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "xbias vdda 0 en vbp ibias bias",
        "xvcm vdda 0 en vcm vcmc vcm",
        "xopamp vdda 0 en vcm sum out ibias costherm_opamp",
        f"xsampler 0 {ve1} {ve8} vcm sum out {gates} sampler",
        f"xclockgen vddd 0 clk en run chop {decision} int_rst {gates} cclk bs clockgen",
        "cbs bs 0 10f",
    ]


def fixed_charge(sim, ve, capacitors, cycles=8, name="fixed_charge"):
    """Charge per cycle into Cint with equal inputs and bs held low, unchopped and then chopped.

    The state is read across Cint late in phase 1, at the start, at the chop and at the end, so
    the chopped half also carries the plate swap. Returned in volts on one unit capacitor, in
    Cint's own orientation.
    """
    controls, start = conversion_controls(2 * cycles, cycles)
    lines = switched_blocks(("ve", "ve"), "bs_forced") + CLOCK_LINES + controls + [
        "vbs bs_source 0 0", "rbs bs_source bs_forced 1k",
        f"vfe fe_source 0 {ve:.6f}", "rfe fe_source ve 10k", f"xcfe ve 0 {MIM} w=22 l=22",
        "xcomparator vdda 0 en vbp cclk out vcmc sw swb q comparator",
    ]
    instants = [start + 0.4, start + cycles + 0.4, start + 2 * cycles + 0.4]
    labels = ["state_start", "state_chop", "state_end"]
    control = [".control", "set num_threads=1", "save v(xsampler.plate_a) v(xsampler.plate_b)",
               "option method=trap", f"tran 20n {instants[-1] + 0.05:.3f}u",
               "let state = v(xsampler.plate_b) - v(xsampler.plate_a)"]
    control += [f"meas tran {label} find state at={time:.3f}u" for label, time in zip(labels, instants)]
    control += [f"print {' '.join(labels)} > {name}.txt", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    values = read_values(sim.path(f"{name}.txt"), labels)
    scale = capacitors["integrator_f"] / capacitors["unit_f"] / cycles
    return ((values["state_chop"] - values["state_start"]) * scale,
            (values["state_end"] - values["state_chop"]) * scale)


def sampled_front_end(sim, vbe, delta_vbe, alpha, cycles=24, name="sampled_front_end"):
    """ve1 and ve1 - ve8 just before p1e and p2e open, under the sampler's switching load.

    bs follows an ideal modulator at the DC front end's ratio, half of it chopped, so the
    emitters see the packets of a real conversion without the comparator in the run.
    """
    controls, start = conversion_controls(cycles, cycles // 2)
    decisions = modulator.ideal_decisions(vbe, delta_vbe, alpha, cycles)

    # Each decision lands 30 ns after the clock rises, when the comparator's window would close
    points = [(0, 0)]
    previous = False
    for index, decision in enumerate(decisions):
        edge = start + index + 0.03
        points += [(edge, level(previous)), (edge + 0.001, level(decision))]
        previous = decision
    lines = switched_blocks(("ve1", "ve8"), "q") + CLOCK_LINES + controls + [
        "xfrontend vdda 0 vbp ve1 ve8 frontend",
        f"vq q_source 0 {pwl(points)}", "rq q_source q 1k",
    ]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save ve1 ve8 p1e p2e run", "option method=trap", f"tran 20n {start + cycles + 0.2:.3f}u",
               f"wrdata {name}.txt ve1 ve8 p1e p2e run", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    names = ["time", "ve1", "ve8", "p1e", "p2e", "run"]
    table = read_columns(sim.path(f"{name}.txt"), names)
    try:
        first, second = conversion.conversion_instants(table, cycles, sim.vdd / 2)
    except conversion.MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None

    # The first and last cycles carry the start and end of the run, which a long conversion dilutes
    instants = np.concatenate([first[1:-1], second[1:-1]])
    ve1 = conversion.sampled(table, "ve1", instants)
    ve8 = conversion.sampled(table, "ve8", instants)
    return float(ve1.mean()), float((ve1 - ve8).mean())


# NOISE

def sampled_noise(sim, capacitors, name="noise"):
    """Charge noise of one packet, an estimate, in coulombs and in volts on one unit capacitor.

    ngspice has no periodic noise analysis. The sampler is held in phase 1 and in phase 2 by DC
    gate levels, the noise across the sampling array and across Cint is integrated from 1 kHz to
    10 GHz by .noise, and the two charges are added as independent.
    """
    phase1, gates1 = sampler_line("a", {"d1": True, "d8b": True, "v1b": True, "v0": True, "p1e": True,
                                         "p2eb": True, "swb": True})
    phase2, gates2 = sampler_line("b", {"d1b": True, "d8": True, "v1b": True, "v0": True, "p1eb": True,
                                         "p2e": True, "swb": True})
    lines = front_end_lines() + phase1 + phase2 + [
        "xvcm vdda 0 en vcm vcmc vcm",
        f"xsa 0 ve1_0 ve8_0 vcm suma outa {gates1} sampler",
        "rsuma suma vcm 1g", "routa outa vcm 1g",
        "xopamp vdda 0 en vcm sumb outb ibias0 costherm_opamp",
        f"xsb 0 ve1_0 ve8_0 vcm sumb outb {gates2} sampler",
        "rfb outb sumb 1g",
        "vstim stim 0 dc 0 ac 1", "rstim stim 0 1k",
    ]
    control = [".control", "set num_threads=1",
               "noise v(xsa.right_plate, xsa.delta_plate) vstim dec 20 1k 10g",
               "setplot noise2", "let phase1_v = onoise_total",
               "noise v(outb, sumb) vstim dec 20 1k 10g",
               "setplot noise4", "let phase2_v = onoise_total",
               f"print noise2.phase1_v phase2_v > {name}.txt", ".endc"]
    sim.run(name, f"costherm model {name}", lines + control)
    values = read_values(sim.path(f"{name}.txt"), ["phase1_v", "phase2_v"])
    charge = float(np.hypot(values["phase1_v"] * capacitors["switched_f"],
                            values["phase2_v"] * capacitors["integrator_f"]))
    return charge, charge / capacitors["unit_f"]
