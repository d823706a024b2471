"""Bench decks rendered from the templates in benches/, with the settings that signoff runs them at."""

from asaprim.benches import write_decks
from asaprim.dnl import HALVES

from .dnl_bench import dnl_deck
from .sar_loop import leak_deck, loop_deck
from .render import render
from .sar import PORTS as SAR_PORTS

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
    # The largest steps of the hysteresis and delay runs were 20 ps and 10 ps until 0be9bb1. At 50 ps and 25 ps the
    # memory figure moved by at most one ramp step (0.05 LSB) and the delays by at most 2 ps, and tau by 0.7 ps, at
    # every corner, in about half the time (doc/comparator.rst, review C2).
    "hysteresis.sp": ("hysteresis.sp.j2", dict(steps=12, t_first="2n", t_high="8n", period="10n", t_read="19.9n",
                                              t_decided="20n", span=3, t_ramp="602n", t_stop="1202n", c_load="5f",
                                              step="20p", max_step="50p")),
    "bridge.sp": ("bridge.sp.j2", dict(temps=[-20, 27, 50, 120], sleepers=BRIDGE_SLEEPERS)),
    "delay.sp": ("delay.sp.j2", dict(t_first="0.5n", t_high="6n", period="8n", t_input="6.7n", t_step="6.75n",
                                    t_read="14.45n", t_decided="14.5n", t_stop="14.7n", steps=24,
                                    deltas=DELAY_INPUTS, c_load="5f", step="10p", max_step="25p")),
    "sampler.sp": ("sampler.sp.j2", dict(drop=0.01, span=0.2, span_step=0.005, load_frequency="1e6")),
}


# SAR FUNCTION BENCHES
SAR_CODES = [0, 0x1FF, 0x155, 0x0AA, 256, 128, 64, 32, 16, 8, 4, 2, 1]
OVERRANGE = 128                 # LSB past the full scale at which codes 0 and 511 are converted
SAR_EDGE = 0.1                  # ns, CLK and input edges
SAR_FIRST = 1                   # ns, CLK falling for the first conversion

# CLK low covers the extracted reset pulse at ss (about 18 ns from CLK falling) with margin, and the loop on the
# stand-in ends well within SAR_LOOP of CLK rising. Between two conversions CLK stays high for longer, because
# the pulse generator's slow node recharges only while CLK is high (doc/sar.rst).
SAR_LOW = 35                    # ns
SAR_LOOP = 50                   # ns
SAR_HIGH = 200                  # ns
SAR_STEP = "2n"

# The stand-in decides 0.6 ns after CMPCLK rises and raises RDY at 1 ns, which is under the comparator's
# 1.32 ns at ff with 2 LSB of input and leaves RDY 0.4 ns behind the outputs, close to the least measured
# (379 ps at ff), so the SAR's own delays set the pace of the loop.
STAND_IN = dict(output_delay="0.6n", ready_delay="1n", reset_delay="0.3n")

SAR_VECTORS = (["clk", "short", "rdy", "outp", "done"] + [f"d{bit}" for bit in range(8, -1, -1)]
               + [half.lower() for half in HALVES])

# WAKE-UP CASES
# Sleep levels of VDDG in V and the level of a set latch node there. At 0 V a set node starts at 0.4 V: once
# VDDG is clamped a high node drains through its own pfet only until that pfet, whose gate is low, turns off.
WAKE_LEVELS = [("v0", 0.0, 0.4), ("v0p6", 0.6, 0.6), ("v1p0", 1.0, 1.0)]

# Latch states as masks over slices 0 to 8 of the flags DP and DN and the token T; "last" sets both flags
# of slice 8, which raises the raw DONE.
WAKE_STATES = [("set", 0x1FF, 0x1FF, 0x1FF), ("clear", 0, 0, 0), ("alternating", 0x155, 0x0AA, 0x155),
               ("last", 0x100, 0x100, 0)]
# Six of the twelve pairings, to keep the bench inside the CI time: every state from a collapsed VDDG, and
# from the two slid levels the states that set nodes high.
WAKE_PAIRS = [("v0", "set"), ("v0", "alternating"), ("v0", "last"), ("v0p6", "last"), ("v1p0", "set"),
              ("v1p0", "last")]
WAKE_CASES = [dict(name=f"{level}_{state}", sleep=sleep, high=high, dp=dp, dn=dn, t=token)
              for level, sleep, high in WAKE_LEVELS for state, dp, dn, token in WAKE_STATES
              if (level, state) in WAKE_PAIRS]
WAKE_CODE = 0x155
WAKE_SLEEP = 2                  # ns of sleep before CLK falls
WAKE_RAMP = 4                   # ns, VDDG from its sleep level to vdd after CLK falls
WAKE_RELEASE = 1                # ns from CLK falling to ISO falling
WAKE_VECTORS = ["clk", "rdy", "done"]


def sar_input(code):
    """Input in LSB from mid-scale: the centre of the code, or past the full scale for codes 0 and 511."""
    if code == 0:
        return -256 - OVERRANGE
    if code == 0x1FF:
        return 256 + OVERRANGE
    return code - 255.5


def sar_schedule():
    """(CLK falling, CLK rising, input in LSB) of each conversion of the sar bench, in ns."""
    period = SAR_LOW + SAR_HIGH
    return [(SAR_FIRST + index * period, SAR_FIRST + index * period + SAR_LOW, sar_input(code))
            for index, code in enumerate(SAR_CODES)]


def sar_decks(cell):
    """The entries of the two SAR function decks: (template, values), with the latch nodes that the wake-up
    cases set taken from the probes that the cell exports."""
    ports = [port.lower() for port in SAR_PORTS]
    latches = [(cell.probe(f"{net}{index}").lower(), mask, index)
               for net, mask in (("DP", "dp"), ("DN", "dn"), ("T", "token")) for index in range(9)]
    schedule = sar_schedule()
    conversions = dict(ports=ports, schedule=schedule, edge=SAR_EDGE, ramp=WAKE_RAMP, step=SAR_STEP, vectors=SAR_VECTORS,
                       stop=schedule[-1][1] + SAR_LOOP, **STAND_IN)
    fall = WAKE_SLEEP
    rise = fall + SAR_LOW
    wakeup = dict(ports=ports, latches=latches, cases=WAKE_CASES, fall=fall, rise=rise, ramp=WAKE_RAMP,
                  release=fall + WAKE_RELEASE, edge=SAR_EDGE, input=sar_input(WAKE_CODE), step=SAR_STEP,
                  stop=rise + SAR_LOOP, vectors=WAKE_VECTORS, **STAND_IN)
    return {"sar.sp": ("sar.sp.j2", conversions), "sar_wakeup.sp": ("sar_wakeup.sp.j2", wakeup)}


def bench_decks(cells):
    """The decks, with the inner nets that the bridge and SAR benches reach taken from the names that those cells
    export."""
    named = {cell.name: cell for cell in cells}
    bridge = named["bridge"]
    decks = dict(DECKS)
    template, values = decks["bridge.sp"]
    probes = {net: bridge.probe(net) for net in ("RA", "RB", "PGA", "PGB", "NGA", "NGB")}
    decks["bridge.sp"] = (template, dict(values, probes=probes))
    decks["dnl.sp"] = dnl_deck()
    decks["sar_loop.sp"] = loop_deck()
    decks["sar_leak.sp"] = leak_deck()
    decks.update(sar_decks(named["sar"]))
    return decks


def write_benches(folder, cells):
    return write_decks(folder, bench_decks(cells), render)
