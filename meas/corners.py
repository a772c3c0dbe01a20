"""Corner headers for block benches run outside sign-off"""

import tomllib
from pathlib import Path

from meas.errors import MeasError

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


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
    process = corner["process"]
    suffix = "_mismatch" if seed is not None else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"* corner {name}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"
