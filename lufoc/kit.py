"""Process design kit"""

import os
import pathlib

NAME = "sky130A"


class KitError(RuntimeError):
    pass


def root(name=NAME):
    # Refuse a name that would leave $PDK_ROOT, such as one holding a slash or ".."
    if not isinstance(name, str) or name in ("", ".", "..") or pathlib.PurePath(name).name != name:
        raise KitError(f"kit name {name!r} must be the name of one folder under $PDK_ROOT")

    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set, so kit {name} cannot be looked for in $PDK_ROOT/{name}")
    path = pathlib.Path(base) / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed: no folder {path}")
    return path


def kit_file(name, what, *parts):
    path = root(name).joinpath(*parts)
    if not path.is_file():
        raise KitError(f"kit {name} has no {what}: no file {path}")
    return path


def magic_rcfile(name=NAME):
    return kit_file(name, "Magic start-up file", "libs.tech", "magic", f"{name}.magicrc")


def spice_library(name=NAME):
    return kit_file(name, "combined ngspice library", "libs.tech", "combined", "sky130.lib.spice")
