# ==============================================================================
# post.py: shared entry of the bench post scripts
# ==============================================================================

import os
import sys

from .wrdata import MeasureError


def run(name, compute):
    """Print each figure that compute(folder) returns as 'name = value'; a
    missing or garbled input fails with a message and exit status 1."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = compute(folder)
    except (MeasureError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.5f}")
