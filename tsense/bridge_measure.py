"""Figures of the bridge bench from the values its deck prints."""

from asaprim import analysis
from asaprim.measure import MeasureError
from tsense.benches import BRIDGE_SLEEPERS

SPAN_TEMPS = (-20, 50, 120)
LEAK_TEMP = 27
GATE_ON = 0.2          # gate drive past which a switch counts as conducting, in V
SLEEPERS = tuple(name for name, _ in BRIDGE_SLEEPERS)


def _tag(temp):
    return f"t{temp}".replace("-", "m")


def _value(values, name):
    if name not in values:
        raise MeasureError(f"the bridge run printed no {name}")
    return values[name]


def bridge_figures(values, vdd):
    """span as a fraction of the ADC full scale, the worst switch on-resistance, the switches conducting in
    sleep and the sleep current at 27 C, from the printed values (names in lower case)."""
    full_scale_mv = 1000 * analysis.lsb(vdd) * 512 / 2
    span = 0.0
    for temp in SPAN_TEMPS:
        for direction in (0, 1):
            span = max(span, abs(_value(values, f"d{direction}_{_tag(temp)}_mv")))
    ron = []
    for temp in SPAN_TEMPS:
        tag = _tag(temp)
        for direction in (0, 1):
            current = _value(values, f"i{direction}_{tag}")
            if current <= 0:
                raise MeasureError(f"no bridge current at {temp} C with DIR = {direction}")
            ron += [_value(values, f"ra{direction}_{tag}") / current, _value(values, f"rb{direction}_{tag}") / current]
    conducting = 0
    for temp in SPAN_TEMPS + (LEAK_TEMP,):
        tag = _tag(temp)
        for sleeper in SLEEPERS:
            drives = [_value(values, f"{sleeper}_{gate}_{tag}") for gate in ("pga", "pgb", "nga", "ngb")]
            conducting = max(conducting, sum(drive > GATE_ON for drive in drives))
    leak = max(_value(values, f"{sleeper}_leak_{_tag(LEAK_TEMP)}_pa") for sleeper in SLEEPERS)
    return {"span_fraction": span / full_scale_mv, "span_mv": span, "ron_max_ohm": max(ron),
            "sleep_conducting": conducting, "sleep_leak_pa": leak}
