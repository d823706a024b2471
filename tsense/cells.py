"""The sensor's cells."""

from .bridge import bridge
from .comparator import comparator
from .dac import dac
from .sampler import sampler
from .sar import sar


def sensor_cells():
    return [comparator(), bridge(), dac(), sar(), sampler()]
