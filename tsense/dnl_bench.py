"""The DNL bench's schedule: every half of the DAC stepped once from its reset level, one at a time."""

from asaprim.dnl import BITS, HALVES

START = 2                         # ns, first step
SPACING = 1                       # ns between steps
SETTLED = 0.9                     # ns after its step that each half is read settled
EDGE = 0.1e-9
MAX_STEP = 50e-12

ORDER = [f"{side}{bit}{level}" for bit in BITS for side, level in (("P", "H"), ("P", "L"), ("N", "H"), ("N", "L"))]

# (half, step time, settled time) in seconds
DNL_STEPS = [(name, (START + SPACING * index) / 1e9, (START + SPACING * index + SETTLED) / 1e9)
             for index, name in enumerate(ORDER)]


def dnl_deck():
    """The entry of the DNL deck for tsense.benches.DECKS: (template, values)."""
    stop = (START + SPACING * len(ORDER)) / 1e9
    return "dnl.sp.j2", dict(steps=DNL_STEPS, ports=HALVES, edge=EDGE, step=MAX_STEP, stop=stop)
