"""Loop gain from a single-point injection (Tian's method), and its phase margin.

At the break a voltage source vinj runs from the driving node a to the loaded node b
(v(b) - v(a) = Vt, i(vinj) flows from b through the source to a), and a current
source pushes It into node a. Run 1 has Vt = 1, It = 0 and gives B = v(a). Run 2 has
Vt = 0, It = 1 and gives C = i(vinj). Middlebrook's double-injection relation
1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) then reduces to T = (C - B) / (1 + B - C).
"""

import math

import numpy as np


class LoopError(ValueError):
    pass


def loop_gain(b_voltage, c_current):
    b_voltage = np.asarray(b_voltage, dtype=complex)
    c_current = np.asarray(c_current, dtype=complex)
    return (c_current - b_voltage) / (1.0 + b_voltage - c_current)


def phase_margin(frequency, gain):
    """Least phase margin over every unity crossing, and the first crossing's frequency.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop
    has T near a positive real number.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("need matching frequency and gain records")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency is not increasing")
    if not np.all(np.isfinite(gain)):
        raise LoopError("non-finite loop gain")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    if gain[0].real <= 0:
        raise LoopError("loop gain at the lowest frequency is not positive: positive feedback or a swapped sign")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    margins = []
    crossings = []
    for index in range(frequency.size - 1):
        above, below = magnitude[index], magnitude[index + 1]
        if (above - 1.0) * (below - 1.0) > 0 or above == below:
            continue
        share = (math.log(above) - 0.0) / (math.log(above) - math.log(below))
        crossing = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + math.degrees(angle))
        crossings.append(crossing)
    if not margins:
        raise LoopError("no unity crossing inside the swept range")
    return min(margins), crossings[0]


def gain_margin(frequency, gain):
    """Least gain margin in dB over every -180 degree crossing above the first unity crossing,
    and the frequency of that crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    phase_margin(frequency, gain)
    magnitude = np.abs(gain)
    unity = int(np.argmax(magnitude <= 1.0))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    lag = phase + math.pi
    margins = []
    for index in range(max(unity - 1, 0), frequency.size - 1):
        here, there = lag[index], lag[index + 1]
        if here * there > 0 or here == there:
            continue
        share = here / (here - there)
        crossing = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        level = math.log(magnitude[index]) + share * (math.log(magnitude[index + 1]) - math.log(magnitude[index]))
        margins.append((-20.0 * level / math.log(10.0), crossing))
    if not margins:
        raise LoopError("no -180 degree crossing inside the swept range")
    return min(margins)
