# Small layouts for the rule-check tests

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import layer_map  # noqa: E402


def draw(case, path):
    layers = layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def box(name, x1, y1, x2, y2):
        index = layout.layer(*layers[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nplus(x, y):
        box("Activ.drawing", x, y, x + 2.0, y + 2.0)

    def tie(x, y):
        box("Activ.drawing", x, y, x + 1.0, y + 1.0)
        box("pSD.drawing", x - 0.1, y - 0.1, x + 1.1, y + 1.1)

    # draw N+ with a tie to its right
    if case == "lu_near":
        nplus(0, 0)
        tie(17.0, 0)
    elif case == "lu_far":
        nplus(0, 0)
        tie(23.0, 0)
    elif case == "lu_long":
        # reach one end of a long N+ area only
        box("Activ.drawing", 0, 0, 40.0, 1.0)
        tie(41.0, 0)
    elif case == "lu_well":
        box("NWell.drawing", -1.0, -1.0, 3.0, 3.0)
        nplus(0, 0)
    # set a 1 um Metal2 line beside a thin one
    elif case.startswith("m2_"):
        space = {"m2_clear": 0.25, "m2_close": 0.22, "m2_short": 0.22}[case]
        run = 0.8 if case == "m2_short" else 5.0
        box("Metal2.drawing", 0, 0, 5.0, 1.0)
        box("Metal2.drawing", 0, 1.0 + space, run, 1.0 + space + 0.2)
    # set a 0.5 um Metal1 line beside a thin one
    elif case.startswith("m1_"):
        space = {"m1_clear": 0.22, "m1_close": 0.2}[case]
        box("Metal1.drawing", 0, 0, 5.0, 0.5)
        box("Metal1.drawing", 0, 0.5 + space, 5.0, 0.5 + space + 0.16)
    # set a 12 um Metal4 square beside a line
    elif case.startswith("m4_"):
        space = {"m4_clear": 0.6, "m4_close": 0.5}[case]
        box("Metal4.drawing", 0, 0, 12.0, 12.0)
        box("Metal4.drawing", 12.0 + space, 0, 12.0 + space + 0.3, 12.0)
    # set a 6 um TopMetal2 line beside a 2 um one
    elif case.startswith("tm2_"):
        space = {"tm2_clear": 5.0, "tm2_close": 4.0}[case]
        box("TopMetal2.drawing", 0, 0, 60.0, 6.0)
        box("TopMetal2.drawing", 0, 6.0 + space, 60.0, 8.0 + space)
    else:
        raise SystemExit(f"unknown case {case}")
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
