"""Print one testbench's figures as name = value, from the run folder in $SIGNOFF_DIR."""

import os
import sys

from .benches import run
from .table import MeasureError


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m eucos_meas BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = run(bench, folder)
    except MeasureError as error:
        print(f"eucos_meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
