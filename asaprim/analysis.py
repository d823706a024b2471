"""Hand estimates that the design rests on, each checked once against a simulation."""

import math

BOLTZMANN = 1.380649e-23


def lsb(vdd=1.8, full_scale=0.42, bits=9):
    """ADC step: the differential full scale 2 x 0.42 V at 1.8 V scales with VDD."""
    return 2 * full_scale * vdd / 1.8 / 2 ** bits


def strongarm_noise(node_cap, id_over_gm, threshold, temp_c, gamma=1.0):
    """Input-referred rms noise of a StrongARM latch from its integration phase.

    Each input device's drain noise 4kT gamma gm is integrated on its drain node C for the time
    T = C Vth / Id that the node takes to fall one threshold; the signal is gm Vin T / C on the
    difference. Together sigma^2 = 4 k T gamma (Id / gm) / (C Vth).
    """
    if node_cap <= 0 or id_over_gm <= 0 or threshold <= 0:
        raise ValueError("capacitance, Id/gm and threshold must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(4 * kt * gamma * id_over_gm / (node_cap * threshold))


def latch_tau(capacitance, conductance):
    """Regeneration time constant C / G of a latch at its metastable point."""
    if not (math.isfinite(capacitance) and math.isfinite(conductance)):
        raise ValueError(f"a capacitance of {capacitance} F or a conductance of {conductance} S is not a number")
    if capacitance <= 0:
        raise ValueError(f"the latch capacitance must be positive, not {capacitance:g} F")
    if conductance <= 0:
        raise ValueError("a latch regenerates only with a net negative conductance G > 0")
    return capacitance / conductance


def bridge_differential(r_nd, r_po, vdd):
    """Vp - Vn of the bridge with rail A at VDD (DIR = 0): P hangs from rail A through a po resistor and sits on
    rail B through an nd one, N the other way round."""
    return vdd * (r_nd - r_po) / (r_nd + r_po)


def two_point_residual(temps, readings, trim=(0.0, 100.0)):
    """Temperature error after a linear two-point trim of readings against temps, at each temperature."""
    def at(temp):
        for (t0, r0), (t1, r1) in zip(zip(temps, readings), zip(temps[1:], readings[1:])):
            if t0 <= temp <= t1:
                return r0 + (r1 - r0) * (temp - t0) / (t1 - t0)
        raise ValueError(f"trim point {temp} C lies outside {temps[0]} C to {temps[-1]} C")

    low, high = at(trim[0]), at(trim[1])
    if low == high:
        raise ValueError("the two trim points read the same, so the trim has no gain")
    return [trim[0] + (reading - low) * (trim[1] - trim[0]) / (high - low) - temp
            for temp, reading in zip(temps, readings)]


def bridge_transfer(alpha_nd, alpha_po, r0, delta_t, vdd):
    """Vp - Vn of the bridge balanced at R0, delta_t kelvin away from the balance.

    alpha_nd and alpha_po are absolute coefficients in Ohm/K. P sits below a po resistor and above an nd
    one, N the other way round, so Vp - Vn = (alpha_nd - alpha_po) VDD dT / ((alpha_nd + alpha_po) dT + 2 R0)
    with rail A at VDD (DIR = 0). DIR = 1 reverses the sign.
    """
    if r0 <= 0:
        raise ValueError("the balance resistance must be positive")
    denominator = (alpha_nd + alpha_po) * delta_t + 2 * r0
    if denominator <= 0:
        raise ValueError("the coefficients take a resistance below zero at this temperature")
    return (alpha_nd - alpha_po) * vdd * delta_t / denominator


def bridge_energy(r0, node_cap, vdd, on_time):
    """Energy one powered phase draws from VDD, the output nodes starting discharged.

    r0 is the bridge's input resistance and node_cap the capacitance on each output node. Besides the static
    current for on_time, each node charges to VDD/2 while its lower resistor draws less than its share, which
    costs node_cap VDD^2 / 4 a node. For an on-time of 5 tau this gives 3 node_cap VDD^2.
    """
    if r0 <= 0 or node_cap < 0 or on_time < 0:
        raise ValueError("resistance, capacitance and on-time must not be negative")
    return vdd ** 2 * on_time / r0 + node_cap * vdd * vdd / 2


def bridge_energy_5tau(c_bridge, c_dac, vdd):
    """Bridge energy of a 5 tau on-time, 3 (C_bridge + C_DAC) VDD^2, with C_bridge and C_DAC on each output
    node and every node discharged between samples."""
    if c_bridge < 0 or c_dac < 0:
        raise ValueError("capacitances must not be negative")
    return 3 * (c_bridge + c_dac) * vdd ** 2


def bridge_tau(r0, node_cap, switch_resistance=0.0):
    """Time constant of one bridge output node: the two resistors of its arm in parallel, plus half the
    on-resistance of the two rail switches in series with them, times the node capacitance."""
    if r0 <= 0 or node_cap < 0 or switch_resistance < 0:
        raise ValueError("resistance and capacitance must not be negative")
    return (r0 / 2 + switch_resistance / 2) * node_cap


# COMPARATOR OVERRUN
def overrun_probability(v_min, sigma):
    """Chance that one decision with its input exactly at a code edge sees |input + noise| below v_min,
    for Gaussian comparator noise of rms sigma."""
    if not (math.isfinite(v_min) and math.isfinite(sigma)):
        raise ValueError("v_min and sigma must be finite")
    if sigma <= 0 or v_min < 0:
        raise ValueError("sigma must be positive and v_min must not be negative")
    return math.erf(v_min / (math.sqrt(2) * sigma))


def overrun_probability_uniform(v_min, lsb, bits=9):
    """Chance of a decision with |residue| below v_min, summed over one conversion of an input spread evenly
    over the full scale.

    At the decision of bit b the residue is spread evenly over +-2^b LSB, so that decision falls inside
    +-v_min with the chance v_min / (2^b LSB), at most 1.
    """
    if not (math.isfinite(v_min) and math.isfinite(lsb)):
        raise ValueError("v_min and the LSB must be finite")
    if lsb <= 0 or v_min < 0:
        raise ValueError("the LSB must be positive and v_min must not be negative")
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits {bits!r} is not a positive whole number")
    return math.fsum(min(1.0, v_min / (2 ** bit * lsb)) for bit in range(bits - 1, -1, -1))
