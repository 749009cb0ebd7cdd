# ==============================================================================
# stability.py: lowest mu of each gain mode, bench post script
# ==============================================================================

from pathlib import Path

import numpy as np

from .post import run
from .sparams import mu, network_from_table
from .wrdata import MeasureError

MODES = ("hg", "lg")


def lowest_mu(path):
    values = mu(network_from_table(path))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: mu is not finite")
    return float(np.min(values))


def figures(folder):
    return {f"mu_{mode}_min": lowest_mu(Path(folder) / f"stability_{mode}.txt") for mode in MODES}


if __name__ == "__main__":
    run("stability", figures)
