"""Open-loop figures from a frequency response, and the op-amp's small-signal response."""

import numpy as np


class ResponseError(Exception):
    pass


def _crossing(frequency, level, target):
    """Frequency where level first falls through target, interpolated in log frequency."""
    below = np.nonzero(level <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ResponseError(f"response never falls through {target:.3g} inside the frequency range")
    index = below[0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def figures(frequency, response):
    """A0 (dB), f-3dB, GBW = A0 * f-3dB, unity-gain frequency and phase margin there.

    response is the loop gain with positive DC value; the phase is unwrapped from DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or len(frequency) != len(response):
        raise ResponseError("need matching frequency and response vectors of three points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ResponseError("frequencies must rise")
    if not np.all(np.isfinite(response)) or response[0].real <= 0:
        raise ResponseError("response must be finite and positive at the first frequency")

    magnitude_db = 20.0 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    gain_db = float(magnitude_db[0])
    f3db = _crossing(frequency, magnitude_db, gain_db - 3.0103)
    unity = _crossing(frequency, magnitude_db, 0.0)
    index = np.searchsorted(frequency, unity)
    weight = (np.log(unity) - np.log(frequency[index - 1])) / (np.log(frequency[index]) - np.log(frequency[index - 1]))
    phase_at_unity = phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return {
        "gain_db": gain_db,
        "f3db_hz": f3db,
        "gbw_hz": 10.0 ** (gain_db / 20.0) * f3db,
        "unity_hz": unity,
        "pm_deg": float(180.0 + phase_at_unity),
    }


def opamp_response(point, frequency, voltages_out=False):
    """Loop gain -v(out)/v(inn) of the two-stage Miller op-amp from its small-signal point.

    Nodes: tail, d1 (mirror diode), o1 (first-stage output), cz (between Rz and Cc), out.
    The matrix gives the currents leaving each node, the right-hand side the injected ones.
    Each signal device's transconductance is gm - s*Cdg, the drain-gate transcapacitance.
    """
    p = point
    tail, d1, o1, cz, out = range(5)

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    response = np.empty(len(frequency), dtype=complex)
    every = np.empty((len(frequency), 5), dtype=complex)
    for index, f in enumerate(frequency):
        s = 2j * np.pi * f
        gm1 = p["gm1"] - s * p["cm1"]
        gm4 = p["gm3"] - s * p["cm4"]
        gm6 = p["gm6"] - s * p["cm6"]
        matrix = np.zeros((5, 5), dtype=complex)

        # input pair: gm1*(v(tail) - v(gate)) leaves the tail and enters the drain
        matrix[tail, tail] += 2.0 * gm1
        matrix[d1, tail] -= gm1
        matrix[o1, tail] -= gm1
        branch(matrix, tail, d1, p["gds1"])
        branch(matrix, tail, o1, p["gds1"])
        branch(matrix, tail, None, p["gds5"])

        # mirror and second stage
        matrix[d1, d1] += p["gm3"] + p["gds3"]
        matrix[o1, d1] += gm4
        matrix[o1, o1] += p["gds4"]
        matrix[out, o1] += gm6
        matrix[out, out] += p["gds6"] + p["gds7"]

        # compensation and loads; the input devices' gate capacitance ends on the tail, their body
        branch(matrix, o1, cz, 1.0 / p["rz"])
        branch(matrix, cz, out, s * p["cc"])
        branch(matrix, o1, out, s * p["cgd6"])
        branch(matrix, d1, None, s * p["cd1"])
        branch(matrix, o1, None, s * p["c1"])
        branch(matrix, out, None, s * p["cl"])
        branch(matrix, tail, None, 2.0 * s * p["cgate1"])

        # v(inn) = 1 moves gm1 * v(inn) to the right-hand side, with the drive through its gate
        injected = np.zeros(5, dtype=complex)
        injected[tail] = gm1 + s * p["cgate1"]
        injected[d1] = -gm1

        voltages = np.linalg.solve(matrix, injected)
        response[index] = -voltages[out]
        every[index] = voltages
    return every if voltages_out else response
