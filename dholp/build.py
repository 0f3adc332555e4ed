"""Builds netlists, Tcl and GDS for every cell of a design list."""

import argparse
import importlib.util
import os
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dholp import gdsfix, magic
from dholp.kit import Kit, KitError, tool


class DesignError(ValueError):
    """A design list that can't be read, or one of its cells refused by its primitive."""


def load_cells(path):
    """The CELLS of one design list, a Python file, with every cell name used once."""
    path = Path(path)
    if not path.is_file():
        raise DesignError("design list not found: %s" % path)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    # nothing beside the design list, such as its __pycache__, is written
    writes = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        spec.loader.exec_module(module)
    except ValueError as error:
        lines = [frame.lineno for frame in traceback.extract_tb(error.__traceback__)
                 if Path(frame.filename).resolve() == path.resolve()]
        where = "%s line %d" % (path, lines[-1]) if lines else str(path)
        raise DesignError("%s: %s" % (where, error)) from None
    finally:
        sys.dont_write_bytecode = writes
    cells = getattr(module, "CELLS", None)
    if not cells:
        raise DesignError("%s defines no CELLS" % path)
    repeated = repeats([cell.name for cell in cells])
    if repeated:
        raise DesignError("cell names used twice in %s: %s" % (path, ", ".join(repeated)))
    return cells


def repeats(names):
    return sorted({name for name in names if names.count(name) > 1})


def one_line(error):
    lines = str(error).strip().splitlines()
    return lines[0].rstrip(":") if lines else type(error).__name__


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
    log = workdir / "magic.log"
    try:
        log.write_text(magic.run(tcl, workdir, kit))
    except Exception as error:
        # the error carries Magic's output, which goes to the log to keep the report to one line
        log.write_text(str(error))
        raise KitError("%s; see %s" % (one_line(error), log)) from None
    if not gds.is_file() or gds.stat().st_size == 0:
        raise KitError("magic wrote no GDS; see %s" % log)
    gdsfix.fix(gds)
    return cell.name


def prepare(arguments):
    """Kit, tools and cells, all found before anything is written."""
    kit = Kit()
    kit.magicrc                  # a KitError where the kit has no Magic setup
    tool("magic")
    cells = [cell for path in arguments.designs for cell in load_cells(path)]
    repeated = repeats([cell.name for cell in cells])
    if repeated:
        raise DesignError("cell names used in more than one design list: %s" % ", ".join(repeated))
    if arguments.only:
        unknown = set(arguments.only) - {cell.name for cell in cells}
        if unknown:
            raise DesignError("no such cells: %s" % ", ".join(sorted(unknown)))
        cells = [cell for cell in cells if cell.name in arguments.only]
    return kit, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dholp.build")
    parser.add_argument("designs", nargs="+", help="design lists, each a Python file with CELLS")
    parser.add_argument("--build", default="build")
    parser.add_argument("--only", nargs="*", help="cell names to build")
    parser.add_argument("--views", help="also write each netlist into this folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    try:
        kit, cells = prepare(arguments)
    except (KitError, DesignError) as error:
        print("dholp.build: %s" % error, file=sys.stderr)
        return 2

    build = Path(arguments.build)
    for folder in ("netlists", "tcl", "gds", "magic"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {cell.name: pool.submit(build_cell, cell, build, kit) for cell in cells}
        for name, future in futures.items():
            try:
                future.result()
                print("built %s" % name)
            except Exception as error:
                failed.append(name)
                print("FAILED %s: %s" % (name, one_line(error)), file=sys.stderr)
    if arguments.views:
        views = Path(arguments.views)
        views.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (views / (cell.name + ".spice")).write_text(cell.spice())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
