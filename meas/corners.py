"""Corner headers for block benches run outside sign-off"""

import os
import tomllib
from pathlib import Path

from meas.errors import MeasError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def kit():
    """Return the ngspice folder of the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasError("PDK_ROOT is unset")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such folder")
    return folder


def spiceinit():
    """Start-up lines of a block bench run: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{kit() / 'osdi' / name}.osdi'" for name in OSDI]
    return "\n".join(lines) + "\n"


def corners(limits=ROOT / "signoff" / "argo.limits.toml"):
    """Return the corner tables of the limits file by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{limits}: {error}") from None
    return {corner["name"]: corner for corner in data.get("corner", [])}


def header(name, seed=None):
    """SPICE lines that set the models, supply and temperature of a corner."""
    table = corners()
    if name not in table:
        raise MeasError(f"unknown corner {name!r}; known: {', '.join(table)}")
    corner = table[name]
    models = kit() / "models"
    process = corner["process"]
    suffix = "_mismatch" if seed is not None else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"* corner {name}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"
