"""Builds netlists, Tcl and GDS for every cell of a design list."""

import argparse
import importlib.util
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dholp import gdsfix, magic
from dholp.kit import Kit, KitError


def load_cells(path):
    path = Path(path)
    if not path.is_file():
        raise KitError("design list not found: %s" % path)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cells = getattr(module, "CELLS", None)
    if not cells:
        raise ValueError("%s defines no CELLS" % path)
    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError("cell names used twice in %s: %s" % (path, ", ".join(repeated)))
    return cells


def build_cell(cell, build, kit):
    netlist = build / "netlists" / (cell.name + ".spice")
    netlist.write_text(cell.spice())
    gds = (build / "gds" / (cell.name + ".gds")).resolve()
    tcl = build / "tcl" / (cell.name + ".tcl")
    tcl.write_text(cell.magic_tcl(str(gds)))
    workdir = build / "magic" / cell.name
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in list(workdir.glob("*.mag")) + [gds]:
        if stale.exists():
            stale.unlink()
    log = magic.run(tcl, workdir, kit)
    (workdir / "magic.log").write_text(log)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise KitError("magic wrote no GDS for %s; see %s" % (cell.name, workdir / "magic.log"))
    gdsfix.fix(gds)
    return cell.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.build")
    parser.add_argument("designs", nargs="+", help="design lists, each a Python file with CELLS")
    parser.add_argument("--build", default="build")
    parser.add_argument("--only", nargs="*", help="cell names to build")
    parser.add_argument("--views", help="also write each netlist into this folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    kit = Kit()
    build = Path(arguments.build)
    for folder in ("netlists", "tcl", "gds", "magic"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    cells = [cell for path in arguments.designs for cell in load_cells(path)]
    if arguments.only:
        unknown = set(arguments.only) - {cell.name for cell in cells}
        if unknown:
            raise ValueError("no such cells: %s" % ", ".join(sorted(unknown)))
        cells = [cell for cell in cells if cell.name in arguments.only]

    failed = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {cell.name: pool.submit(build_cell, cell, build, kit) for cell in cells}
        for name, future in futures.items():
            try:
                future.result()
                print("built %s" % name)
            except Exception as error:
                failed.append(name)
                print("FAILED %s: %s" % (name, error), file=sys.stderr)
    if arguments.views:
        views = Path(arguments.views)
        views.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (views / (cell.name + ".spice")).write_text(cell.spice())
    if failed:
        print("%d of %d cells failed: %s" % (len(failed), len(cells), " ".join(failed)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
