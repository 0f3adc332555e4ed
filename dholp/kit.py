"""Paths into the process kit and the tools that the build takes from the machine."""

import os
import shutil
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

CORNER_LIBRARIES = {
    "mos_hv": "cornerMOShv.lib",
    "mos_lv": "cornerMOSlv.lib",
    "res": "cornerRES.lib",
    "cap": "cornerCAP.lib",
}


class KitError(RuntimeError):
    """A kit, a kit file or a tool that the build needs is missing."""


class Kit:
    def __init__(self, name=KIT_NAME, root=None):
        if root is None:
            root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit %s can't be found" % name)
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError("kit %s not found under PDK_ROOT (%s)" % (name, root))

    def _file(self, *parts):
        path = self.root.joinpath(*parts)
        if not path.is_file():
            raise KitError("kit file missing: %s" % path)
        return path

    @property
    def magicrc(self):
        return self._file("libs.tech", "magic", self.name + ".magicrc")

    @property
    def spiceinit(self):
        return self._file("libs.tech", "ngspice", ".spiceinit")

    @property
    def model_dir(self):
        path = self.root / "libs.tech" / "ngspice" / "models"
        if not path.is_dir():
            raise KitError("kit model folder missing: %s" % path)
        return path

    def corner_library(self, kind):
        if kind not in CORNER_LIBRARIES:
            raise KitError("no corner library of kind %r (known: %s)"
                           % (kind, ", ".join(sorted(CORNER_LIBRARIES))))
        return self._file("libs.tech", "ngspice", "models", CORNER_LIBRARIES[kind])


def tool(name):
    """Full path of a command on PATH, or a KitError that names it."""
    path = shutil.which(name)
    if path is None:
        raise KitError("tool not found on PATH: %s" % name)
    return path
