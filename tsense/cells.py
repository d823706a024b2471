"""The sensor's cells."""

from .bridge import bridge
from .comparator import comparator
from .dac import dac
from .sar import sar


def sensor_cells():
    return [comparator(), bridge(), dac(), sar()]
