import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from dogstim.router import RouteError
from dogstim.technology import RuleError


def load(cell_file):
    spec = importlib.util.spec_from_file_location(Path(cell_file).stem, cell_file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build()


def build(cell_file, out):
    # Remove the old views first and write through temporary names, so that a failed build
    # leaves neither a partial view nor a stale one
    stem = Path(cell_file).stem
    gds = Path(out) / "gds" / f"{stem}.gds"
    spice = Path(out) / "spice" / f"{stem}.spice"
    report = Path(out) / "route" / f"{stem}.txt"
    for path in (gds, spice, report):
        path.unlink(missing_ok=True)

    generated = load(cell_file)
    if generated.name != stem:
        raise RuleError("name", "cell file", f"{cell_file} builds {generated.name}, not {stem}")
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    partial_gds = gds.with_name(f"{gds.stem}.part.gds")
    partial_spice = spice.with_name(f"{spice.stem}.part.spice")
    write_gds(generated.layout, partial_gds)
    partial_spice.write_text(f"* {generated.name}, written by dogstim.build from {cell_file}\n"
                             + generated.spice())
    partial_gds.replace(gds)
    partial_spice.replace(spice)
    routing = getattr(generated, "routing", None)
    if routing is not None:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(f"* {generated.name} routes, written by dogstim.build from {cell_file}\n" + routing.report())
    return gds, spice


def write_gds(layout, path):
    # Leave the time stamps out, so that the same cell gives the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogstim.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    for cell_file in args.cells:
        try:
            gds, spice = build(cell_file, args.out)
        except (RuleError, RouteError) as error:
            print(f"{cell_file}: {error}", file=sys.stderr)
            return 1
        print(f"{gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
