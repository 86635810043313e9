import importlib
import os
from pathlib import Path

KITS = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def installed() -> list[str]:
    """Kit names whose PDK folder exists under PDK_ROOT."""
    found = []
    for name in KITS:
        module = importlib.import_module(f"checkercell.kits.{name}")
        if (pdk_root() / module.PDK_DIR).is_dir():
            found.append(name)
    return found


def load(name: str):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported, choose one of {', '.join(KITS)}")
    module = importlib.import_module(f"checkercell.kits.{name}")
    if not (pdk_root() / module.PDK_DIR).is_dir():
        raise KitError(f"kit {name!r} is not installed: {pdk_root() / module.PDK_DIR} does not exist")
    return module


def model_library(kit) -> Path:
    path = pdk_root() / kit.PDK_DIR / kit.MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"model library of {kit.NAME} not found at {path}")
    return path
