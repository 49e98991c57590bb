import os
import sys

from pllmeas import edges


def run(name, data_file, measure):
    """Measure a bench's wrdata file in SIGNOFF_DIR and print its figures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(edges.read_wrdata(os.path.join(folder, data_file)))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
