"""The sensor's cells."""

from .comparator import comparator


def sensor_cells():
    return [comparator()]
