# ==============================================================================
# stability.py: lowest mu of each gain mode, bench post script
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .sparams import mu, network_from_table
from .wrdata import MeasureError

MODES = ("hg", "lg")


def lowest_mu(path):
    values = mu(network_from_table(path))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: mu is not finite")
    return float(np.min(values))


def main(folder):
    for mode in MODES:
        print(f"mu_{mode}_min = {lowest_mu(Path(folder) / f'stability_{mode}.txt'):.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
