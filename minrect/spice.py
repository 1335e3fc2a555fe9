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


# Corners of the rectifier's specification, read from its locked limits file
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rectifier.limits.toml"


def corners(limits=LIMITS):
    """{name: corner table} of a limits file, refusing a file without corners"""
    import tomllib
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners of {limits}: {error}") from None
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise KitError(f"{limits} names no corner")
    return found


def corner_header(name, seed=None, options="reltol=1e-4 vntol=1e-6", limits=LIMITS):
    """Kit sections, options and temperature of one corner; a seed draws one mismatch sample"""
    table = corners(limits)
    if name not in table:
        raise KitError(f"corner {name!r} is not one of {', '.join(table)}")
    corner = table[name]
    folder, _ = kit_folder()
    models = folder / "models"
    end = "_mismatch" if seed is not None else ""
    sections = {"MOSlv": f"mos_{corner['process']}{end}",
                "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={1 if seed is None else seed} {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
