import numpy as np

COUNTER_LIMIT = 4095
NORMAL_CYCLES = 1024


def saturate(ones, cycles):
    """The sequencer's result: a 12-bit count, held at 1023 in the normal 10-bit mode."""
    ones = np.minimum(ones, COUNTER_LIMIT)
    if cycles == NORMAL_CYCLES:
        ones = np.minimum(ones, NORMAL_CYCLES - 1)
    return ones


def ratio(code, cycles):
    """mu from a code. The integrator starts at the comparator's threshold, so a code lies within
    half a count of N mu + 0.5 - mu."""
    return (np.asarray(code, dtype=float) - 0.5) / (cycles - 1)


def ideal_ratio(vbe, delta_vbe, alpha):
    return alpha * delta_vbe / (alpha * delta_vbe + vbe)


def ideal_decisions(vbe, delta_vbe, alpha, cycles):
    """Comparator decisions of an ideal loop, True for a VBE packet."""
    state = 0.0
    decisions = []
    for _ in range(cycles):
        decision = state > 0
        decisions.append(decision)
        state += -vbe if decision else alpha * delta_vbe
    return decisions


def convert(vbe, delta_vbe, cycles, alpha, leak=1.0, fixed=(0.0, 0.0), noise=0.0, seed=1):
    """Codes of the chopped incremental modulator, one per element of the broadcast inputs.

    The state is Cint's charge in its own orientation, in volts on one unit capacitor, starting at
    the comparator's threshold. From cycle N/2 the left plates swap order and Cint and the
    comparator's sense swap with them, so the signal packets keep their sign in this frame while
    the fixed charge, which does not follow the left-plate order, changes sign. fixed holds the
    measured charge per cycle of the two halves, which is why it cancels only to first order.
    """
    vbe, delta_vbe, alpha = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                  for value in (vbe, delta_vbe, alpha)))
    shape = vbe.shape
    state = np.zeros(shape)
    ones = np.zeros(shape, dtype=int)
    signal = alpha * delta_vbe
    generator = np.random.default_rng(seed)

    for cycle in range(cycles):
        chopped = cycle >= cycles // 2
        decision = state > 0
        ones += decision
        packet = np.where(decision, -vbe, signal)
        state = leak * state + packet + fixed[1 if chopped else 0]
        if noise:
            state += noise * generator.standard_normal(shape)

    return saturate(ones, cycles)
