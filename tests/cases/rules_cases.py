"""Small drawn cases for layout/rules.py, written as GDS by write_case (GDS files are not committed)."""
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def lines(layer, width, space, run, other_width=0.2, length=None):
    """a line of width over length, and a second of other_width beside it over run"""
    length = length or run
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + other_width, run))]


# name: (shapes, exit status, text the output must hold)
CASES = {
    "lu_near": (TIE + [(ACTIV, (10, 0, 19.5, 1))], 0, "farthest N+ from a tie 18.5"),
    "lu_far": (TIE + [(ACTIV, (10, 0, 21.5, 1))], 1, "LU.b: N+ beyond 20 um"),
    "lu_two_areas": (TIE + [(ACTIV, (16, 0, 19, 1)), (ACTIV, (5, 0, 8, 1))], 0, "farthest N+ from a tie 18.0"),
    "lu_two_areas_swapped": (TIE + [(ACTIV, (5, 0, 8, 1)), (ACTIV, (16, 0, 19, 1))], 0, "farthest N+ from a tie 18.0"),
    "lu_diagonal": (TIE + [(ACTIV, (15, 15, 16, 16))], 1, "LU.b: N+ beyond 20 um"),
    "lu_in_well": (TIE + [(ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))], 0, "no N+ outside NWell"),
    "lu_p_plus": (TIE + [(ACTIV, (50, 0, 51, 1)), (PSD, (49.8, -0.2, 51.2, 1.2))], 0, "no N+ outside NWell"),
    "lu_no_tie": ([(ACTIV, (0, 0, 1, 1))], 1, "farthest N+ from a tie none"),
    "metal1_close": (lines(METAL1, 0.5, 0.20, 3.0), 1, "Metal1: 0.200 um beside a line wider than 0.3 um"),
    "metal1_clear": (lines(METAL1, 0.5, 0.23, 3.0), 0, "closest neighbour over a run above 1 um 0.230 um"),
    "metal2_two_neighbours": ([(METAL2, (0, 0, 0.5, 3)), (METAL2, (0.75, 0, 0.95, 3)), (METAL2, (-0.5, 0, -0.3, 3))],
                              0, "closest neighbour over a run above 1 um 0.250 um"),
    "metal2_two_neighbours_swapped": ([(METAL2, (0, 0, 0.5, 3)), (METAL2, (0.8, 0, 1.0, 3)), (METAL2, (-0.45, 0, -0.25, 3))],
                                      0, "closest neighbour over a run above 1 um 0.250 um"),
    "metal1_short_run": (lines(METAL1, 0.5, 0.20, 0.8, length=3.0), 0, "rules: PASS"),
    "metal1_narrow": (lines(METAL1, 0.3, 0.20, 3.0), 0, "rules: PASS"),
    "metal3_close": (lines(METAL3, 0.5, 0.22, 2.0), 1, "Metal3: 0.220 um beside a line wider than 0.39 um"),
    "metal3_clear": (lines(METAL3, 0.5, 0.25, 2.0), 0, "rules: PASS"),
    "metal4_wide_close": (lines(METAL4, 12, 0.5, 12, other_width=12), 1, "Metal4: 0.500 um beside a line wider than 10 um"),
    "metal4_wide_clear": (lines(METAL4, 12, 0.65, 12, other_width=12), 0, "rules: PASS"),
    "metal4_wide_short_run": (lines(METAL4, 12, 0.5, 8, other_width=12, length=12), 0, "rules: PASS"),
    "topmetal2_close": (lines(TOPMETAL2, 6, 4.0, 60, other_width=2), 1, "TopMetal2: 4.000 um beside a line wider than 5 um"),
    "topmetal2_clear": (lines(TOPMETAL2, 6, 5.2, 60, other_width=2), 0, "rules: PASS"),
    "topmetal2_short_run": (lines(TOPMETAL2, 6, 4.0, 40, other_width=2, length=60), 0, "rules: PASS"),
}


def write_case(name, path):
    shapes, _, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path
