# Picture of the drawn core

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import KitError, kit_root  # noqa: E402

try:
    import klayout.lay as lay
except ImportError:
    lay = None

# Only these layers are shown, which keeps the picture readable and small.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0)}


def render(gds, png, width=900):
    if lay is None:
        raise KitError("the klayout Python module is missing (use $PYTHON_EXE)")
    if not Path(gds).is_file():
        raise KitError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    try:
        render(sys.argv[1], sys.argv[2])
    except (KitError, IndexError) as error:
        print(f"render: {error}", file=sys.stderr)
        sys.exit(1)
