"""Bench decks rendered from the templates in benches/, with the settings that signoff runs them at."""

from asaprim.benches import write_decks

from .dnl_bench import dnl_deck
from .sar_loop import leak_deck, loop_deck
from .render import render

DELAY_INPUTS = [2, 1, 0.3, 0.1, 0.01, 0.001]    # LSB from the threshold

# The sleeping bridge for each DIR with its outputs open, on 10 GOhm to VSS each, and held at VSS, which spans
# the off sampling switches of the sensor from an open circuit to a discharged top plate.
BRIDGE_SLEEPERS = [("z0", None), ("z1", None), ("l0", "1e10"), ("l1", "1e10"), ("h0", 0), ("h1", 0)]

DECKS = {
    "regen.sp": ("regen.sp.j2", dict(vin=0.6, t_rise="0.5n", t_high="4n", period="8n", c_load="5f",
                                    steps=16, t_read="12.4n", t_decided="12.45n", search_step="20p",
                                    step="1p", stop="11.5n")),
    # The offset ramp passes its centre midway between two decisions, so a comparator that flips at the
    # threshold found by the search reads as that threshold.
    "offset.sp": ("offset.sp.j2", dict(steps=16, t_first="0.5n", t_high="2.5n", period="4.5n", t_read="7.45n",
                                      t_decided="7.5n", span=3, t_ramp="131.5n", c_load="5f", step="20p")),
    "hysteresis.sp": ("hysteresis.sp.j2", dict(steps=12, t_first="2n", t_high="8n", period="10n", t_read="19.9n",
                                              t_decided="20n", span=3, t_ramp="602n", t_stop="1202n", c_load="5f",
                                              step="20p")),
    "bridge.sp": ("bridge.sp.j2", dict(temps=[-20, 27, 50, 120], sleepers=BRIDGE_SLEEPERS)),
    "delay.sp": ("delay.sp.j2", dict(t_first="0.5n", t_high="6n", period="8n", t_input="6.7n", t_step="6.75n",
                                    t_read="14.45n", t_decided="14.5n", t_stop="14.7n", steps=24,
                                    deltas=DELAY_INPUTS, c_load="5f", step="10p")),
    "sampler.sp": ("sampler.sp.j2", dict(drop=0.01, span=0.2, span_step=0.005, load_frequency="1e6")),
}


def bench_decks(cells):
    """The decks, with the nets that the bridge bench reads taken from the names that the bridge exports."""
    bridge = {cell.name: cell for cell in cells}["bridge"]
    decks = dict(DECKS)
    template, values = decks["bridge.sp"]
    probes = {net: bridge.probe(net) for net in ("RA", "RB", "PGA", "PGB", "NGA", "NGB")}
    decks["bridge.sp"] = (template, dict(values, probes=probes))
    decks["dnl.sp"] = dnl_deck()
    decks["sar_loop.sp"] = loop_deck()
    decks["sar_leak.sp"] = leak_deck()
    return decks


def write_benches(folder, cells):
    return write_decks(folder, bench_decks(cells), render)
