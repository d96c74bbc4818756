import argparse
import os
import sys
from pathlib import Path

# Put the repository first on the path, because signoff starts this file as a plain script from the
# project's root and the package may not be installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dogstim.measure import FILES, MeasureError, folder_figures, format_figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/measure.py",
                                     description="Figures of the channel benches from the raw files in $SIGNOFF_DIR.")
    parser.add_argument("required", nargs="*", metavar="FILE",
                        help=f"a raw file that must be there, one of {', '.join(FILES)}")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set")
        return 1
    try:
        figures = folder_figures(folder, args.required)
    except MeasureError as error:
        print(f"measure: {error}")
        return 1

    # Print only once every figure is computed
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
