"""ngspice set-up for the kit"""

import os
from pathlib import Path


class KitError(Exception):
    """The kit's ngspice files cannot be found"""


def kit_folder():
    """The kit's ngspice folder and its compiled models, refusing a missing kit"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no kit models in {folder / 'models'}")
    osdi = sorted((folder / "osdi").glob("*.osdi"))
    if not osdi:
        raise KitError(f"no compiled models in {folder / 'osdi'}")
    return folder, osdi


def write_spiceinit(folder):
    """A .spiceinit in folder that loads the kit's compiled models and runs one thread"""
    _, osdi = kit_folder()
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
