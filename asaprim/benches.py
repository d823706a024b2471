"""The decks of the library's characterisation benches, rendered from asaprim/templates, at the sweep points
that signoff/primitives.toml names."""

from pathlib import Path

from .render import render
from .sweep import ARRAY_ND, ARRAY_XHIGH_PO, DAC_MAIN, SWITCH_N, SWITCH_P, TRISTATE_INVERTING

RATIO_GROUPS = ("B7", "B3")   # 32 units over 2


def bench_decks():
    decks = {}
    for polarity, point in (("n", SWITCH_N), ("p", SWITCH_P)):
        decks[f"ron_{polarity}.sp"] = ("ron.sp.j2", dict(cell=point.name, polarity=polarity, vds=0.01))
    decks["tristate.sp"] = ("tristate.sp.j2", dict(cell=TRISTATE_INVERTING.name, enable=TRISTATE_INVERTING.enable,
                                                   invert=TRISTATE_INVERTING.invert, vds=0.01))
    for kind, point in (("nd", ARRAY_ND), ("po", ARRAY_XHIGH_PO)):
        decks[f"rratio_{kind}.sp"] = ("rratio.sp.j2", dict(cell=point.name, ports=point.ports()))
    big, small = RATIO_GROUPS
    groups = dict(DAC_MAIN.groups)
    bigs, smalls = [big + "H", big + "L"], [small + "H", small + "L"]
    nominal = sum(groups[net] for net in bigs) / sum(groups[net] for net in smalls)
    decks["capratio.sp"] = ("capratio.sp.j2", dict(cell=DAC_MAIN.name, ports=DAC_MAIN.ports(), top=DAC_MAIN.top,
                                                   big=big, small=small, bigs=bigs, smalls=smalls, nominal=nominal))
    return decks


def write_decks(folder, decks, render=render):
    """Render each deck (name -> (template, values)) into folder; returns the names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (template, values) in decks.items():
        (folder / name).write_text(render(template, **values))
    return sorted(decks)
