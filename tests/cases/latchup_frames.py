"""Frame-only row cells for the ring-reach rule LU6.

FRAMES maps each cell name to its drawing and to the rule parts that must report markers.
"""

from corvane.draw import Cell

# butted outer sources: from the side column's inner edge over the NMOS and PMOS rows
STUB_X = (0.15, 0.54)
NMOS_ROW = (0.48, 1.22)
PMOS_ROW = (3.86, 4.98)

# P+ stub from the left side column into the NMOS window, ending at x = STUB_END (um)
STUB_Y = (0.80, 1.00)
STUB_INSIDE = 5.42
STUB_BEYOND = 5.43


def plain(sites):
    def draw(name):
        cell = Cell(name, round(sites * 0.48, 3))
        cell.frame()
        return cell
    return draw


def butted(sites):
    """Frame with an NMOS and a PMOS source stub butted to each side column."""
    def draw(name):
        cell = plain(sites)(name)
        for low, high in (STUB_X, (cell.width - STUB_X[1], cell.width - STUB_X[0])):
            cell.box("Activ", low, NMOS_ROW[0], high, NMOS_ROW[1])
            cell.box("Activ", low, PMOS_ROW[0], high, PMOS_ROW[1])
        return cell
    return draw


def middle_cont(sites, strap):
    """Frame with one Cont at mid-cell on the N+ middle segment, strapped to VDD or left bare."""
    def draw(name):
        cell = plain(sites)(name)
        t = cell.template
        x = cell.width / 2
        cell.cont(x, sum(t.n_middle) / 2)
        if strap:
            cell.m1(x - 0.13, t.n_middle[0] + 0.02, x + 0.13, t.height)
        return cell
    return draw


def p_stub(sites, end):
    """Frame with a P+ stub along STUB_Y from the left side column to x = end."""
    def draw(name):
        cell = plain(sites)(name)
        cell.box("Activ", 0.15, STUB_Y[0], end, STUB_Y[1])
        cell.box("pSD", 0.15, STUB_Y[0] - 0.03, end + 0.03, STUB_Y[1] + 0.03)
        return cell
    return draw


def p_tail(sites, overlap):
    """Frame with P+ Activ running on right of the bottom band, below it, joined along `overlap` (um).

    With no overlap the two meet only at the band's corner point, which carries no current.
    """
    def draw(name):
        cell = plain(sites)(name)
        start = cell.width + 0.15 - overlap
        cell.box("Activ", start, -0.45, cell.width + 1.00, -0.15)
        cell.box("pSD", start, -0.48, cell.width + 1.03, -0.15)
        return cell
    return draw


# Reach of a plain frame of N sites (W = 0.48 N), from the band Cont corner past the inner ring
# corner and down or up the side column, then across to the middle segment at mid-cell:
#   N+: |(0.16, 5.38) - (0.15, 5.31)| + (5.31 - 2.76) + sqrt((W/2 - 0.15)^2 + 0.30^2)
#       14 sites 5.845 um, 15 sites 6.084 um
#   P+: |(0.16, 0.08) - (0.15, 0.15)| + (1.68 - 0.15) + sqrt((W/2 - 0.15)^2 + 0.30^2)
#       18 sites 5.781 um, 19 sites 6.021 um
# The far end of the P+ stub lies at
#   |(0.16, 0.08) - (0.15, 0.15)| + (0.80 - 0.15) + sqrt((end - 0.15)^2 + 0.20^2)
#   end 5.42: 5.9945 um, end 5.43: 6.0045 um
BOTH = {"P+ ring", "N+ ring"}
FRAMES = {
    "frame_14": (plain(14), {}),
    "frame_15": (plain(15), {"LU6": {"N+ ring"}}),
    "frame_18": (plain(18), {"LU6": {"N+ ring"}}),
    "frame_19": (plain(19), {"LU6": BOTH}),
    "butted_14": (butted(14), {}),
    "butted_40": (butted(40), {"LU6": BOTH}),
    "strapped_cont_15": (middle_cont(15, strap=True), {}),
    "bare_cont_15": (middle_cont(15, strap=False), {"LU6": {"N+ ring"}}),
    "p_stub_inside": (p_stub(14, STUB_INSIDE), {}),
    "p_stub_beyond": (p_stub(14, STUB_BEYOND), {"LU6": {"P+ ring"}}),
    "p_tail_corner": (p_tail(14, 0), {"LU4": {"psd outside"}, "LU6": {"P+ ring"}}),
    "p_tail_edge": (p_tail(14, 0.005), {"LU4": {"psd outside"}}),
}


def make(name, path):
    """Draw frame cell `name` and write it to `path`."""
    draw, _ = FRAMES[name]
    cell = draw(name)
    cell.layout.write(str(path))
    return path


def expected(name):
    return FRAMES[name][1]
