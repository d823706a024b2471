"""Parameter checks shared by every primitive. Each refuses a value with a message that names the parameter,
the value and the rule it breaks, before anything is drawn or written."""

import math

from . import tech


class LayoutError(ValueError):
    pass


def name_part(value):
    """A size as it stands in a cell name: 0.42 is 0p42."""
    return f"{value:g}".replace(".", "p")


def check_choice(value, what, choices):
    if value not in choices:
        raise LayoutError(f"{what} = {value!r}: is neither {' nor '.join(repr(choice) for choice in choices)}"
                          if len(choices) == 2 else
                          f"{what} = {value!r}: unknown; known: {', '.join(choices)}")


def check_flag(value, what):
    if not isinstance(value, bool):
        raise LayoutError(f"{what} = {value!r}: must be True or False")


def check_count(value, what, least=0):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} = {value!r}: must be a whole number")
    if value < least:
        raise LayoutError(f"{what} = {value}: must be at least {least}")


def check_size(value, what):
    """A length in um: a number on the manufacturing grid."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LayoutError(f"{what} = {value!r}: must be a number in um")
    if not math.isfinite(value):
        raise LayoutError(f"{what} = {value!r}: must be a number in um, not NaN or infinite")
    if not on_grid(value):
        raise LayoutError(f"{what} = {value}: off the {tech.GRID} um grid")


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) <= 1e-6


def check_least(value, what, least, rule):
    """A length in um at least the kit's minimum, which rule names."""
    check_size(value, what)
    if value < least - 1e-9:
        raise LayoutError(f"{what} = {value}: under the kit's minimum {least} um ({rule})")


def check_part(part, what):
    """Check a part's own parameters, naming the part in a refusal."""
    try:
        part.check()
    except LayoutError as error:
        raise LayoutError(f"{what}.{error}") from None


def check_device(device, w, l, names=("device", "w", "l")):
    """A MOS device of the kit, with a width and length that its model bins hold."""
    what_device, what_w, what_l = names
    if device not in tech.DEVICE_TYPES:
        raise LayoutError(f"{what_device} = {device!r}: unknown device; known: {', '.join(tech.DEVICE_TYPES)}")
    check_least(w, f"{what_w} ({device} width)", tech.MIN_W[device], "smallest model bin")
    check_least(l, f"{what_l} ({device} length)", tech.MIN_L[device], "smallest model bin")
