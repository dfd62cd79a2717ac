"""The two-stage Miller op-amp as a geometric program, and its predicted response at each corner."""

import itertools
import math

import numpy as np

from . import kit, response
from .program import Posynomial, Program

# OPERATING CONDITIONS
VDD = kit.CORNERS["tt"]["vdd"]
VCM = 0.25 * VDD
VDD_LOW = kit.CORNERS["ss_cold"]["vdd"]
VCM_LOW = 0.25 * VDD_LOW
IBIAS = 1e-6  # A, sunk from the bias diode M8
# The 128-cycle conversions settle the integrator's output between vcm - 0.135 V and vcm + 0.144 V.
SWING_DOWN = 0.14  # V, below vcm
SWING_UP = 0.15  # V, above vcm
OUT_LOW = VCM_LOW - SWING_DOWN  # V, lowest settled output at 1.62 V
SATURATION = 0.1  # V, VDS above VDSAT kept on every device
TAIL_MARGIN = 0.1  # V, tail VSD above VDSAT at the top of the common-mode range
COMMON_MODE_RISE = 0.05  # V, input rise above vcm the tail must carry
FAST = "ff_hot_1v62"  # corner of the second bias point: least pair VSD, most gds6

# UNIT DEVICES
# Every transistor but the pair is built from repeated nf=1 units between 3 and 5 um wide. The kit's
# models are binned on the total width of an nf device, so only units near the 4 um of the sweep keep
# the fits valid when widths scale with current. The pair is four units a side for its common
# centroid, each inside the lvt's 1 to 3 um bin where it is swept.
UNIT_MIN = 3.0
UNIT_MAX = 5.0
BIAS_UNITS = 2  # M8 is two units, so the mirrors step in IBIAS/2
MIRROR_UNITS = 2  # at least two units each for M3 and M4, drawn as a common centroid
PAIR_UNITS = 4
PAIR_UNIT_MIN = 2.0
PAIR_UNIT_MAX = 2.95


# INTEGRATOR LOAD
def integrator_load(corner="tt"):
    """What out drives while the transfer phase closes the loop (F).

    Cint (6 Cu) in series with the 13 units on the summing node, the comparator input (a 2x2 MIM
    in the testbenches) and the Cint switch junctions (a 3x3 MIM), plus the wire load in the cell.
    """
    values = kit.passives(corner)
    unit = kit.mim_capacitance(5.0, 5.0, values)
    series = 1.0 / (1.0 / (6 * unit) + 1.0 / (13 * unit))
    return series + kit.mim_capacitance(2.0, 2.0, values) + kit.mim_capacitance(3.0, 3.0, values) + 5e-15


class Options:
    def __init__(self, mode="gbw", current=7e-6, gbw=6e6, gain_db=76.0, corner_gain_db=68.0, pm_ratio=2.0,
                 zero_ratio=2.5, pole_ratio=3.0, transit_ratio=8.0, pair_area=16.0, padded=True):
        self.mode = mode  # "gbw": maximize GBW at fixed current, "current": minimize current at fixed GBW
        self.current = current  # A, whole op-amp with its bias diode
        self.gbw = gbw  # Hz
        self.gain_db = gain_db  # tt target at vcm before the fit pad
        self.corner_gain_db = corner_gain_db  # target at ff_hot_1v62 and the bottom of the swing
        self.pm_ratio = pm_ratio  # second pole over the unity-gain frequency
        self.zero_ratio = zero_ratio  # Rz * gm6
        self.pole_ratio = pole_ratio  # Rz C1 pole over the unity-gain frequency
        self.transit_ratio = transit_ratio  # gm/Cdg of every signal device over the unity-gain frequency
        self.pair_area = pair_area  # um^2, each input device
        self.padded = padded  # gain constraints padded by the fit errors (the monomial formulation has no pad)


def gain_pad(models, lengths, options):
    """Product of (1 + worst error) of the fits that build the DC gain at one corner."""
    if not options.padded:
        return 1.0
    pair, nmos, pmos = models["pfet_01v8_lvt"], models["nfet_01v8"], models["pfet_01v8"]
    pair_length, n_length, p_length = lengths
    errors = [pair.worst_error("rgm", pair_length), pair.worst_error("gds", pair_length),
              nmos.worst_error("gds", n_length), nmos.worst_error("rgm", n_length),
              nmos.worst_error("gds", n_length), pmos.worst_error("gds", p_length)]
    return float(np.prod([1.0 + error for error in errors]))


def monomial(function, inputs):
    """A single-plane fit at monomial inputs, which is itself a monomial."""
    result = Posynomial([(float(function.offsets[0]), {})])
    for slope, term in zip(function.slopes[0], inputs):
        result = result * term ** float(slope)
    return result


def condensed(constant, term, alpha):
    """Monomial below constant + term (arithmetic-geometric mean with weights alpha, 1 - alpha)."""
    return Posynomial.constant(constant / alpha) ** alpha * (term / (1.0 - alpha)) ** (1.0 - alpha)


def build(library, lengths, options, shift, fixed=None, start=None, alpha=None):
    """The op-amp program at fixed channel lengths (pair, NMOS, PMOS mirror) in um.

    library holds the fitted devices of each corner; the program is sized at tt and bounded at
    FAST, where the pair has the least VSD and the second stage the most gds.
    """
    typical, fast = library["tt"], library[FAST]
    pair, nmos, pmos = typical["pfet_01v8_lvt"], typical["nfet_01v8"], typical["pfet_01v8"]
    pair_fast, nmos_fast, pmos_fast = fast["pfet_01v8_lvt"], fast["nfet_01v8"], fast["pfet_01v8"]
    pair_length, n_length, p_length = lengths
    start = start or {}
    alpha = alpha or {}
    program = Program()

    def variable(name, low, high):
        return program.variable(name, low, high, start.get(name))

    # DESIGN VARIABLES
    i1 = variable("i1", 0.25e-6, 5e-6)  # each input device
    i7 = variable("i7", 0.5e-6, 10e-6)  # second stage
    w1 = variable("w1", PAIR_UNITS * PAIR_UNIT_MIN, PAIR_UNITS * PAIR_UNIT_MAX)
    w3 = variable("w3", MIRROR_UNITS * UNIT_MIN, 50.0)
    w8 = variable("w8", BIAS_UNITS * UNIT_MIN, BIAS_UNITS * UNIT_MAX)
    cc = variable("cc", 50e-15, 2e-12)
    vsd2 = variable("vsd2", *pair.domain["vds"])
    vds4 = variable("vds4", *nmos.domain["vds"])
    vsd2_fast = variable("vsd2_fast", *pair_fast.domain["vds"])
    vds4_fast = variable("vds4_fast", *nmos_fast.domain["vds"])
    unity = variable("unity", 2 * math.pi * 1e5, 2 * math.pi * 1e8)
    w6 = w3 * i7 / i1
    w5 = w8 * 2 * i1 / IBIAS
    w7 = w8 * i7 / IBIAS

    # DENSITIES (A/um) AND THEIR DOMAINS
    pair_density = i1 / w1
    n_density = i1 / w3
    p_density = Posynomial.constant(IBIAS) / w8
    for name, density, model in (("pair", pair_density, pair), ("nmos", n_density, nmos),
                                 ("pmos", p_density, pmos)):
        low, high = model.domain["density"]
        program.add(f"{name}_density_max", density / high)
        program.add(f"{name}_density_min", low / density)

    def fitted(name, model, length, function, density, vds):
        vds = vds if isinstance(vds, Posynomial) else Posynomial.constant(vds)
        return program.fitted(name, model.functions[length][function], [density, vds], start.get(name))

    # FITTED DEVICE FUNCTIONS AT TT
    r1 = fitted("rgm1", pair, pair_length, "rgm", pair_density, vsd2)
    g2 = fitted("gds2", pair, pair_length, "gds", pair_density, vsd2)
    vgs1 = fitted("vgs1", pair, pair_length, "vgs", pair_density, vsd2)
    vdsat1 = fitted("vdsat1", pair, pair_length, "vdsat", pair_density, vsd2)
    g4 = fitted("gds4", nmos, n_length, "gds", n_density, vds4)
    vdsat4 = fitted("vdsat4", nmos, n_length, "vdsat", n_density, vds4)
    r6 = fitted("rgm6", nmos, n_length, "rgm", n_density, VCM)
    g6 = fitted("gds6", nmos, n_length, "gds", n_density, VCM)
    vgs6 = fitted("vgs6", nmos, n_length, "vgs", n_density, VCM)
    vdsat6 = fitted("vdsat6", nmos, n_length, "vdsat", n_density, VCM)
    r3 = fitted("rgm3", nmos, n_length, "rgm", n_density, 0.55)
    g7 = fitted("gds7", pmos, p_length, "gds", p_density, VDD - VCM)
    vdsat5 = fitted("vdsat5", pmos, p_length, "vdsat", p_density, 0.5)
    vdsat7 = fitted("vdsat7", pmos, p_length, "vdsat", p_density, VDD - VCM)
    vgs6_low = monomial(nmos.functions[n_length]["vgs_low"], [n_density, Posynomial.constant(VCM)])
    vgs1_low = monomial(pair.functions[pair_length]["vgs_low"], [pair_density, vsd2])

    # FITTED DEVICE FUNCTIONS AT THE FAST POINT
    # ff, 105 C, 1.62 V, with the output at the bottom of the swing
    r1_fast = fitted("rgm1_fast", pair_fast, pair_length, "rgm", pair_density, vsd2_fast)
    g2_fast = fitted("gds2_fast", pair_fast, pair_length, "gds", pair_density, vsd2_fast)
    vdsat1_fast = fitted("vdsat1_fast", pair_fast, pair_length, "vdsat", pair_density, vsd2_fast)
    g4_fast = fitted("gds4_fast", nmos_fast, n_length, "gds", n_density, vds4_fast)
    vdsat4_fast = fitted("vdsat4_fast", nmos_fast, n_length, "vdsat", n_density, vds4_fast)
    r6_fast = fitted("rgm6_fast", nmos_fast, n_length, "rgm", n_density, OUT_LOW)
    g6_fast = fitted("gds6_fast", nmos_fast, n_length, "gds", n_density, OUT_LOW)
    vgs6_fast = fitted("vgs6_fast", nmos_fast, n_length, "vgs", n_density, OUT_LOW)
    vdsat6_fast = fitted("vdsat6_fast", nmos_fast, n_length, "vdsat", n_density, OUT_LOW)
    g7_fast = fitted("gds7_fast", pmos_fast, p_length, "gds", p_density, VDD_LOW - OUT_LOW)
    vgs6_fast_low = monomial(nmos_fast.functions[n_length]["vgs_low"], [n_density, Posynomial.constant(OUT_LOW)])
    vgs1_fast_low = monomial(pair_fast.functions[pair_length]["vgs_low"], [pair_density, vsd2_fast])

    # CAPACITANCES (F)
    def gate(model, width, length):
        table = model.capacitance[length]
        return table["gate"] * length * width + 2.0 * table["overlap"] * width

    def junction(model, width, length):
        return model.capacitance[length]["junction"] * width

    def transfer(model, width, length):
        return model.capacitance[length]["transfer"] * length * width

    c1 = gate(nmos, w6, n_length) + junction(nmos, w3, n_length) + junction(pair, w1, pair_length) + 2e-15
    cl = Posynomial.constant(integrator_load()) + junction(nmos, w6, n_length) + junction(pmos, w7, p_length)
    cd1 = 2 * gate(nmos, w3, n_length) + junction(nmos, w3, n_length) + junction(pair, w1, pair_length)

    # GAIN
    # At tt with the output at vcm, and at the fast point with the output at the bottom of the swing.
    pad = gain_pad(typical, lengths, options)
    target = 10.0 ** (options.gain_db / 20.0) * pad
    program.add("gain", target * r1 * (g2 + g4) * r6 * (g6 + g7))
    pad_fast = gain_pad(fast, lengths, options)
    target_fast = 10.0 ** (options.corner_gain_db / 20.0) * pad_fast
    program.add("gain_fast", target_fast * r1_fast * (g2_fast + g4_fast) * r6_fast * (g6_fast + g7_fast))

    # GBW AS A0 * F-3DB
    # 1/GBW (rad/s) from the sum of open-circuit time constants, with 1/gm = rgm/I and gds = g*I.
    inverse_gbw = ((c1 + cc) * r1 * r6 * (g6 + g7) / i1
                   + (cl + cc) * r1 * r6 * (g2 + g4) / i7
                   + cc * r1 / i1
                   + cd1 * r3 / i1 * r1 * (g2 + g4) * r6 * (g6 + g7))
    program.add("unity_below_gbw", unity * inverse_gbw)

    # PHASE MARGIN
    program.add("second_pole", options.pm_ratio * unity * r6 / i7 * (c1 * cl / cc + c1 + cl))
    program.add("zero_pole", options.pole_ratio * unity * options.zero_ratio * r6 / i7 * c1)

    # TRANSIT
    # The drain-gate transcapacitance of each signal device puts a right-half-plane zero at
    # gm/Cdg, which for a long pair in weak inversion falls near the unity-gain frequency.
    program.add("pair_transit", options.transit_ratio * unity * transfer(pair, w1, pair_length) * r1 / i1)
    program.add("mirror_transit", options.transit_ratio * unity * transfer(nmos, w3, n_length) * r3 / i1)
    program.add("second_transit", options.transit_ratio * unity * transfer(nmos, w6, n_length) * r6 / i7)

    # HEADROOM AT TT AND SLOW-COLD
    # Tail at the top of the input range at slow-cold, where |VGS| of the pair is up by shift.
    program.add("tail_headroom", (vgs1 + shift + vdsat5 + TAIL_MARGIN + COMMON_MODE_RISE)
                / (VDD_LOW - VCM_LOW))
    # Pair VSD = vcm + |VGS1| - VGS6 becomes vsd2 + VGS6 <= vcm + |VGS1|, and the right side is
    # condensed to a monomial (arithmetic-geometric mean) around the last solution.
    program.add("pair_kvl", (vsd2 + vgs6) / condensed(VCM, vgs1_low, alpha.get("pair_kvl", 0.5)))
    program.add("pair_saturation", (vdsat1 + SATURATION) / vsd2)
    program.add("mirror_kvl", vds4 / vgs6_low)
    program.add("mirror_saturation", (vdsat4 + SATURATION) / vds4)
    program.add("output_low", (vdsat6 + SATURATION) / OUT_LOW)
    program.add("output_high", (vdsat7 + SATURATION) / (VDD_LOW - VCM_LOW - SWING_UP))

    # HEADROOM AT THE FAST POINT
    # The pair's |VGS| falls most at ff and 105 C, and at 1.62 V vcm is lowest, so its VSD is least
    # there. M6 sits at the bottom of the swing, where its gds is largest.
    program.add("pair_kvl_fast", (vsd2_fast + vgs6_fast)
                / condensed(VCM_LOW, vgs1_fast_low, alpha.get("pair_kvl_fast", 0.5)))
    program.add("pair_saturation_fast", (vdsat1_fast + SATURATION) / vsd2_fast)
    program.add("mirror_kvl_fast", vds4_fast / vgs6_fast_low)
    program.add("mirror_saturation_fast", (vdsat4_fast + SATURATION) / vds4_fast)
    program.add("output_low_fast", (vdsat6_fast + SATURATION) / OUT_LOW)

    # SIZES
    for name, width in (("w5", w5), ("w6", w6), ("w7", w7)):
        program.add(f"{name}_max", width / 100.0)
        program.add(f"{name}_min", UNIT_MIN / width)
    program.add("pair_area", options.pair_area / (w1 * pair_length))

    # CURRENT AND OBJECTIVE
    supply = IBIAS + 2 * i1 + i7
    if options.mode == "gbw":
        program.add("current", supply / options.current)
        objective = unity ** -1
    else:
        program.add("gbw", 2 * math.pi * options.gbw / unity)
        objective = supply

    for name, value in (fixed or {}).items():
        program.fix(name, value)
    return program, objective, {"pair_kvl": (VCM, vgs1_low), "pair_kvl_fast": (VCM_LOW, vgs1_fast_low)}


def solve(library, lengths, options, shift, fixed=None):
    """Solve at fixed lengths, refining the condensed KVL twice."""
    start = {"i1": 1e-6, "i7": 4e-6, "w1": 10.0, "w3": 6.0, "w8": 8.0, "cc": 300e-15,
             "vsd2": 0.35, "vds4": 0.5, "vsd2_fast": 0.3, "vds4_fast": 0.45, "unity": 2 * math.pi * 5e6}
    alpha = {}
    result = None
    for _ in range(3):
        program, objective, condensed_terms = build(library, lengths, options, shift, fixed, start, alpha)
        result = program.solve(objective)
        if result["x"] is None:
            break
        start = result["values"]
        for name, (constant, term) in condensed_terms.items():
            value = term.value(result["x"])
            alpha[name] = constant / (constant + value)
    result["lengths"] = lengths
    result["pad"] = gain_pad(library["tt"], lengths, options)
    result["pad_fast"] = gain_pad(library[FAST], lengths, options)
    return result


def enumerate_lengths(library, options, shift_by_length, pair_lengths=None, n_lengths=None, p_lengths=None):
    """Every length combination on the sweep grid; the best feasible one wins."""
    typical = library["tt"]
    pair_lengths = pair_lengths or typical["pfet_01v8_lvt"].lengths
    n_lengths = n_lengths or typical["nfet_01v8"].lengths
    p_lengths = p_lengths or [length for length in typical["pfet_01v8"].lengths if length >= 2.0]
    best = None
    tried = []
    for lengths in itertools.product(pair_lengths, n_lengths, p_lengths):
        result = solve(library, lengths, options, shift_by_length[lengths[0]])
        tried.append((lengths, result["feasible"], result["objective"]))
        if result["feasible"] and (best is None or result["objective"] < best["objective"]):
            best = result
    return best, tried


# PREDICTION
def operating_point(models, design, corner="tt", out=None):
    """Small-signal point of a sized design from one corner's fits, at an output level (vcm if None)."""
    pair, nmos, pmos = models["pfet_01v8_lvt"], models["nfet_01v8"], models["pfet_01v8"]
    vdd = kit.CORNERS[corner]["vdd"]
    vcm = 0.25 * vdd
    out = vcm if out is None else out
    values = kit.passives(corner)
    i1, i7 = design["i1"], design["i7"]
    pair_length, n_length, p_length = design["l1"], design["l3"], design["l8"]
    pair_density = i1 / design["w1"]
    n_density = i1 / design["w3"]
    p_density = IBIAS / design["w8"]

    def clamp(model, vds):
        low, high = model.domain["vds"]
        return min(max(vds, low), high)

    # o1 rests where M6 carries i7 at the output level, and M2 sees the tail less o1
    vgs6 = nmos.value("vgs", n_length, n_density, clamp(nmos, out))
    vds4 = clamp(nmos, vgs6)
    vsd2 = 0.4
    for _ in range(20):
        vgs1 = pair.value("vgs", pair_length, pair_density, vsd2)
        vsd2 = clamp(pair, vcm + vgs1 - vgs6)
    vsd5 = clamp(pmos, vdd - vcm - vgs1)
    vds6 = clamp(nmos, out)
    vsd7 = clamp(pmos, vdd - out)

    nmos_cap = nmos.capacitance[n_length]
    pmos_cap = pmos.capacitance[p_length]
    pair_cap = pair.capacitance[pair_length]
    w6 = design["w3"] * i7 / i1
    w7 = design["w8"] * i7 / IBIAS
    point = {
        "gm1": i1 / pair.value("rgm", pair_length, pair_density, vsd2),
        "gds1": i1 * pair.value("gds", pair_length, pair_density, vsd2),
        "gds5": 2 * i1 * pmos.value("gds", p_length, p_density, vsd5),
        "gm3": i1 / nmos.value("rgm", n_length, n_density, vds4),
        "gds3": i1 * nmos.value("gds", n_length, n_density, vds4),
        "gds4": i1 * nmos.value("gds", n_length, n_density, vds4),
        "gm6": i7 / nmos.value("rgm", n_length, n_density, vds6),
        "gds6": i7 * nmos.value("gds", n_length, n_density, vds6),
        "gds7": i7 * pmos.value("gds", p_length, p_density, vsd7),
        "cm1": pair_cap["transfer"] * design["w1"] * pair_length,
        "cm4": nmos_cap["transfer"] * design["w3"] * n_length,
        "cm6": nmos_cap["transfer"] * w6 * n_length,
        "cc": kit.mim_capacitance(design["cc_side"], design["cc_side"], values),
        "rz": kit.poly_resistance(0.35, design["rz_length"], values),
        "cgd6": nmos_cap["overlap"] * w6,
        "c1": nmos_cap["gate"] * w6 * n_length + 2 * nmos_cap["overlap"] * w6
        + nmos_cap["junction"] * design["w3"] + pair_cap["junction"] * design["w1"] + 2e-15,
        "cl": integrator_load(corner) + nmos_cap["junction"] * w6 + pmos_cap["junction"] * w7,
        "cd1": 2 * (nmos_cap["gate"] * design["w3"] * n_length + 2 * nmos_cap["overlap"] * design["w3"])
        + nmos_cap["junction"] * design["w3"] + pair_cap["junction"] * design["w1"],
        "cgate1": pair_cap["gate"] * design["w1"] * pair_length + 2 * pair_cap["overlap"] * design["w1"],
        "vgs1": vgs1, "vgs6": vgs6, "vsd2": vsd2, "vds4": vds4, "vsd5": vsd5,
    }
    return point


FREQUENCIES = np.logspace(-2, 9, 881)


def predict(models, design, corner="tt"):
    """Figures at vcm, and the least gain and phase margin over the settled output swing."""
    vcm = 0.25 * kit.CORNERS[corner]["vdd"]
    levels = {}
    for name, out in (("low", vcm - SWING_DOWN), ("vcm", vcm), ("high", vcm + SWING_UP)):
        point = operating_point(models, design, corner, out)
        levels[name] = response.figures(FREQUENCIES, response.opamp_response(point, FREQUENCIES))
        levels[name]["point"] = point
    figures = dict(levels["vcm"])
    figures["gain_swing_db"] = min(level["gain_db"] for level in levels.values())
    figures["pm_swing_deg"] = min(level["pm_deg"] for level in levels.values())
    return figures
