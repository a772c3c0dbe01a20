"""LVS copy of argo_core: drawn capacitor units, no estimated wire loads"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from kit import CAP_UNITS as UNITS, KitError, read_subcircuits, unit_side  # noqa: E402


def rewrite(source, target):
    circuit = read_subcircuits(source)["argo_core"]
    lines = []
    with open(source) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name.lower().startswith("xw") and "cparasitic" in words:
            continue
        if name in UNITS:
            count = UNITS[name]
            side = unit_side(circuit.devices[name], count)
            plus, minus = circuit.devices[name].nodes
            for k in range(count):
                suffix = f"_{k}" if count > 1 else ""
                lines.append(f"{name}{suffix} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u")
            continue
        lines.append(line)
    missing = [name for name in UNITS if name not in circuit.devices]
    if missing:
        raise KitError(f"{source}: no {' '.join(missing)}")
    if any(re.match(r"(?i)xw\S*\s.*cparasitic", line) for line in lines):
        raise KitError("wire loads left in the copy")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", flush=True)


if __name__ == "__main__":
    try:
        rewrite(sys.argv[1], sys.argv[2])
    except (KitError, IndexError, OSError) as error:
        print(f"schematic copy: {error}", file=sys.stderr)
        sys.exit(1)
