"""Build the sensor's cells and bench decks (signoff/tsense.toml); python -m asaprim.build builds the library's
sweep."""

import sys

from asaprim.build import arguments, build

from .benches import write_benches
from .cells import sensor_cells


def main(argv=None):
    cells = sensor_cells()
    return build(cells, lambda folder: write_benches(folder, cells), arguments(argv, __doc__))


if __name__ == "__main__":
    sys.exit(main())
