"""The sensor's cells."""


def sensor_cells():
    return []
