"""The sensor's cells."""

from .bridge import bridge
from .comparator import comparator


def sensor_cells():
    return [comparator(), bridge()]
