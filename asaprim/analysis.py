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
    if conductance <= 0:
        raise ValueError("a latch regenerates only with a net negative conductance G > 0")
    return capacitance / conductance
