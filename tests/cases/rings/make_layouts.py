import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import draw, new_layout, write  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
EDGESEAL = (39, 0)
EDGESEAL_BOUNDARY = (39, 4)

GRID = 0.005
SOURCE = 0.5  # um of Activ on each side of a gate
POLY_END = 0.18
IMPLANT = 0.07
TAP_WIDTH = 0.6
TAP_SPACE = 1.0  # um from devices to the inner edge of a ring
WELL_OVER = 0.31
CONT_SIZE = 0.16
CONT_PITCH = 1.0
CONT_INSET = (TAP_WIDTH - CONT_SIZE) / 2
SEAL_WIDTH = 4.2
SEAL_SPACE = 10.0
SIDES = ("left", "right", "bottom", "top")

NMOS_PAIR = ("nmos", 5.0, 1.0)
PMOS_LOAD = ("pmos", 2.0, 0.5)
ALPHA = ("nmos", 5.0, 1.0)
BETA = ("nmos", 3.0, 0.5)


def frame(cell, layer, x1, y1, x2, y2, width, gap=0.0, trim=0.0):
    # A gap cuts the bottom side in two at its middle, trim pulls in the outer left edge.
    middle = round((x1 + x2) / 2 / GRID) * GRID
    left = x1 - width + trim
    if gap:
        draw(cell, layer, left, y1 - width, middle, y1)
        draw(cell, layer, middle + gap, y1 - width, x2 + width, y1)
    else:
        draw(cell, layer, left, y1 - width, x2 + width, y1)
    draw(cell, layer, left, y2, x2 + width, y2 + width)
    draw(cell, layer, left, y1, x1, y2)
    draw(cell, layer, x2, y1, x2 + width, y2)


def steps(start, stop):
    count = max(1, int((stop - start) / CONT_PITCH))
    return [start + (stop - start) * (index + 0.5) / count for index in range(count)]


# Contacts in a row along each listed side; left_inset sets how far the left
# row sits in from the tap's outer edge (negative is outside the tap).
def contacts(cell, x1, y1, x2, y2, sides, left_inset=CONT_INSET):
    half = CONT_SIZE / 2
    for side in sides:
        if side in ("left", "right"):
            if side == "left":
                x = x1 - TAP_WIDTH + left_inset
            else:
                x = x2 + CONT_INSET
            for y in steps(y1, y2):
                draw(cell, CONT, x, y - half, x + CONT_SIZE, y + half)
        else:
            y = y1 - TAP_WIDTH + CONT_INSET if side == "bottom" else y2 + CONT_INSET
            for x in steps(x1, x2):
                draw(cell, CONT, x - half, y, x + half, y + CONT_SIZE)


def finger_cell(layout, kind, width, length):
    name = f"{kind}_w{width:g}_l{length:g}".replace(".", "p")
    cell = layout.cell(name)
    if cell is not None:
        return cell

    cell = layout.create_cell(name)
    pitch = length + 2 * SOURCE
    draw(cell, ACTIV, 0, 0, pitch, width)
    draw(cell, GATPOLY, SOURCE, -POLY_END, SOURCE + length, width + POLY_END)
    implant = NSD if kind == "nmos" else PSD
    draw(cell, implant, -IMPLANT, -IMPLANT, pitch + IMPLANT, width + IMPLANT)
    return cell


def place_group(top, device, x, y, columns, rows):
    kind, width, length = device
    cell = finger_cell(top.layout(), kind, width, length)
    dbu = top.layout().dbu
    pitch_x = round((length + 2 * SOURCE) / dbu)
    pitch_y = round((width + 2 * POLY_END + 1.0) / dbu)
    origin = db.Trans(round(x / dbu), round(y / dbu))
    top.insert(db.CellInstArray(cell.cell_index(), origin,
                                db.Vector(pitch_x, 0), db.Vector(0, pitch_y), columns, rows))

    right = x + columns * pitch_x * dbu
    top_edge = y + (rows - 1) * pitch_y * dbu + width
    return (x, y - POLY_END, right, top_edge + POLY_END)


def ring(top, tap, box, gap=0.0, well=True, space=TAP_SPACE, left_space=None,
         sides=SIDES, metal=True, left_inset=CONT_INSET, metal_trim=0.0):
    left = space if left_space is None else left_space
    x1, y1, x2, y2 = box[0] - left, box[1] - space, box[2] + space, box[3] + space
    frame(top, ACTIV, x1, y1, x2, y2, TAP_WIDTH, gap)
    contacts(top, x1, y1, x2, y2, sides, left_inset)
    if metal:
        frame(top, METAL1, x1, y1, x2, y2, TAP_WIDTH, gap, metal_trim)
    if tap == "ptap":
        frame(top, PSD, x1 + IMPLANT, y1 + IMPLANT, x2 - IMPLANT, y2 - IMPLANT,
              TAP_WIDTH + 2 * IMPLANT)
    elif well:
        # An ntap ring around NMOS gets a well frame only, so its gates stay outside NWell.
        frame(top, NWELL, x1 + WELL_OVER, y1 + WELL_OVER, x2 - WELL_OVER, y2 - WELL_OVER,
              TAP_WIDTH + 2 * WELL_OVER)
    return (x1 - TAP_WIDTH, y1 - TAP_WIDTH, x2 + TAP_WIDTH, y2 + TAP_WIDTH)


# CASES

def nmos_pair(directory, name, tap="ptap", columns=6, with_ring=True, **options):
    layout, top = new_layout(name)
    box = place_group(top, NMOS_PAIR, 0, 0, columns, 2)
    if with_ring:
        ring(top, tap, box, **options)
    write(layout, directory, name)


def nmos_nested(directory, name, inner, outer):
    layout, top = new_layout(name)
    box = place_group(top, NMOS_PAIR, 0, 0, 6, 2)
    ring(top, "ptap", box, **inner)
    ring(top, "ptap", box, space=TAP_SPACE + 3.0, **outer)
    write(layout, directory, name)


def nmos_sealed(directory, name, with_ring, marked=True):
    layout, top = new_layout(name)
    box = place_group(top, NMOS_PAIR, 0, 0, 6, 2)
    if with_ring:
        ring(top, "ptap", box)

    # Seal ring as the kit draws it: one band of Activ, pSD, Cont and
    # Metal1 under EdgeSeal, and an EdgeSeal boundary box around all.
    x1, y1, x2, y2 = (box[0] - SEAL_SPACE, box[1] - SEAL_SPACE,
                      box[2] + SEAL_SPACE, box[3] + SEAL_SPACE)
    layers = (ACTIV, PSD, METAL1) + ((EDGESEAL,) if marked else ())
    for layer in layers:
        frame(top, layer, x1, y1, x2, y2, SEAL_WIDTH)
    inset = (SEAL_WIDTH - CONT_SIZE) / 2
    frame(top, CONT, x1 - inset, y1 - inset, x2 + inset, y2 + inset, CONT_SIZE)
    if marked:
        edge = SEAL_WIDTH + 1.0
        draw(top, EDGESEAL_BOUNDARY, x1 - edge, y1 - edge, x2 + edge, y2 + edge)
    write(layout, directory, name)


def nmos_poly_on_tap(directory, name, across):
    layout, top = new_layout(name)
    box = place_group(top, NMOS_PAIR, 0, 0, 6, 2)
    ring(top, "ptap", box)
    # GatPoly over half the width of the ring's left side, or over all of it
    outer = box[0] - TAP_SPACE - TAP_WIDTH
    start = outer - POLY_END if across else outer + TAP_WIDTH / 2
    draw(top, GATPOLY, start, 1.0, box[0] - TAP_SPACE + (POLY_END if across else 0.0), 1.5)
    write(layout, directory, name)


def pmos_wells(directory, name, over):
    layout, top = new_layout(name)
    box = place_group(top, PMOS_LOAD, 0, 0, 6, 2)
    ring(top, "ntap", box)
    draw(top, NWELL, box[0] - over, box[1] - over, box[2] + over, box[3] + over)
    write(layout, directory, name)


def nmos_split(directory):
    layout, top = new_layout("nmos_split")
    box = place_group(top, NMOS_PAIR, 0, 0, 6, 1)
    place_group(top, NMOS_PAIR, 0, 20, 6, 1)
    ring(top, "ptap", box)
    write(layout, directory, "nmos_split")


def pmos_load(directory):
    layout, top = new_layout("pmos_ring")
    box = place_group(top, PMOS_LOAD, 0, 0, 6, 2)
    outer = ring(top, "ntap", box, well=False)
    draw(top, NWELL, outer[0] - WELL_OVER, outer[1] - WELL_OVER,
         outer[2] + WELL_OVER, outer[3] + WELL_OVER)
    write(layout, directory, "pmos_ring")


def two_groups(directory, name, ringed, flanked=False):
    layout, top = new_layout(name)
    boxes = {"alpha": place_group(top, ALPHA, 0, 0, 6, 1),
             "beta": place_group(top, BETA, 30, 0, 6, 1)}
    if flanked:
        # Unlisted alpha-sized neighbours on both sides of beta, 1.4 um from it
        boxes["left"] = place_group(top, ALPHA, 30 - 3.0 - 12.0, -1.0, 6, 1)
        boxes["right"] = place_group(top, ALPHA, boxes["beta"][2] + 3.0, -1.0, 6, 1)
    for group in ringed:
        ring(top, "ptap", boxes[group])
    write(layout, directory, name)


def same_size(directory, name, rings, gap=0.0):
    layout, top = new_layout(name)
    boxes = [place_group(top, ALPHA, 0, 0, 6, 1), place_group(top, ALPHA, 0, 20, 6, 1)]
    # An outer ring keeps clear of the inner ones.
    spread = 3.0 if len(rings) > 1 else 0.0
    for ringed in rings:
        if len(ringed) == 2:
            ring(top, "ptap", (boxes[0][0] - spread, boxes[0][1] - spread,
                               boxes[1][2] + spread, boxes[1][3] + spread))
        else:
            # A gap, if any, goes into the ring of the upper group.
            ring(top, "ptap", boxes[ringed[0]], gap=gap if ringed[0] else 0.0)
    write(layout, directory, name)


def same_uneven(directory):
    layout, top = new_layout("same_uneven")
    ring(top, "ptap", place_group(top, ALPHA, 0, 0, 4, 1))
    ring(top, "ptap", place_group(top, ALPHA, 0, 20, 8, 1))
    write(layout, directory, "same_uneven")


def twin_small_ringed(directory):
    layout, top = new_layout("twin_small_ringed")
    ring(top, "ptap", place_group(top, ALPHA, 0, 0, 4, 1))
    place_group(top, ALPHA, 0, 20, 6, 1)
    write(layout, directory, "twin_small_ringed")


# Rows of 5 x 1 um and 3 x 0.5 um gates, one group of two sizes
def mixed_sizes(directory, name, **options):
    layout, top = new_layout(name)
    lower = place_group(top, ALPHA, 0, 0, 6, 1)
    upper = place_group(top, BETA, 0, 10, 6, 1)
    ring(top, "ptap", (lower[0], lower[1], max(lower[2], upper[2]), upper[3]), **options)
    write(layout, directory, name)


# A ringed group of 5 x 1 um beside a group of both sizes, ringed or not
def shared_sizes(directory, name, with_ring):
    layout, top = new_layout(name)
    ring(top, "ptap", place_group(top, ALPHA, 0, 0, 6, 1))
    lower = place_group(top, ALPHA, 0, 20, 6, 1)
    upper = place_group(top, BETA, 0, 30, 6, 1)
    if with_ring:
        ring(top, "ptap", (lower[0], lower[1], max(lower[2], upper[2]), upper[3]))
    write(layout, directory, name)


# Six gates of 5 x 1 um and four of 3 x 0.5 um, each size in a faulty ring
def whole_faults(directory, name, alpha_ring, beta_ring):
    layout, top = new_layout(name)
    ring(top, "ptap", place_group(top, ALPHA, 0, 0, 6, 1), **alpha_ring)
    ring(top, "ptap", place_group(top, BETA, 0, 20, 4, 1), **beta_ring)
    write(layout, directory, name)


def two_tops(directory):
    layout, top = new_layout("first")
    box = place_group(top, NMOS_PAIR, 0, 0, 6, 2)
    ring(top, "ptap", box)
    second = layout.create_cell("second")
    draw(second, ACTIV, 0, 0, 1, 1)
    write(layout, directory, "two_tops")


def main(directory):
    os.makedirs(directory, exist_ok=True)
    nmos_pair(directory, "nmos_ring")
    nmos_pair(directory, "nmos_bare", with_ring=False)
    nmos_pair(directory, "nmos_gap", gap=GRID)
    nmos_pair(directory, "nmos_gap_bridged", gap=1.0)
    nmos_pair(directory, "nmos_gap_wide", gap=1.0 + GRID)
    nmos_pair(directory, "nmos_ntap", tap="ntap")
    nmos_pair(directory, "nmos_few", columns=5)
    nmos_split(directory)
    pmos_load(directory)
    two_groups(directory, "two_alpha", ["alpha"])
    two_groups(directory, "two_beta", ["beta"])
    two_groups(directory, "two_both", ["alpha", "beta"])
    two_groups(directory, "two_flanked", ["alpha", "left", "right"], flanked=True)
    same_size(directory, "same_apart", [[0], [1]])
    same_size(directory, "same_together", [[0, 1]])
    same_size(directory, "same_one", [[0]])
    same_size(directory, "same_one_upper", [[1]])
    same_size(directory, "same_one_open", [[0], [1]], gap=GRID)
    same_size(directory, "same_nested", [[0], [1], [0, 1]])
    same_uneven(directory)
    twin_small_ringed(directory)
    two_tops(directory)

    # Groups of two sizes
    mixed_sizes(directory, "mixed_ring")
    mixed_sizes(directory, "mixed_open", gap=GRID)
    shared_sizes(directory, "shared_sizes", with_ring=True)
    shared_sizes(directory, "shared_sizes_bare", with_ring=False)

    # Contacts
    nmos_pair(directory, "tap_bare", sides=(), metal=False)
    nmos_pair(directory, "tap_no_metal", metal=False)
    nmos_pair(directory, "tap_no_left", sides=("right", "bottom", "top"))
    nmos_pair(directory, "tap_no_top", sides=("left", "right", "bottom"))
    nmos_pair(directory, "contact_flush", left_inset=0.0)
    nmos_pair(directory, "contact_out", left_inset=-GRID)
    nmos_pair(directory, "metal_short", left_inset=0.0, metal_trim=GRID)
    bare = {"sides": (), "metal": False}
    left_bare = {"sides": ("right", "bottom", "top")}
    nmos_nested(directory, "nested_inner_bare", bare, {})
    nmos_nested(directory, "nested_outer_bare", {}, bare)
    nmos_nested(directory, "nested_faults", bare, left_bare)
    nmos_nested(directory, "nested_faults_reversed", left_bare, bare)
    whole_faults(directory, "whole_faults", bare, left_bare)
    whole_faults(directory, "whole_faults_reversed", left_bare, bare)

    # Tap Activ against device Activ
    nmos_pair(directory, "merge_over", left_space=-0.1)
    nmos_pair(directory, "merge_touch", left_space=0.0)
    nmos_pair(directory, "merge_apart", left_space=GRID)

    nmos_poly_on_tap(directory, "poly_on_tap", across=False)
    nmos_poly_on_tap(directory, "poly_across_tap", across=True)

    # Wells of a pmos ring, touching at 0.69 um
    pmos_wells(directory, "well_joined", 0.69)
    pmos_wells(directory, "well_step", 0.69 - GRID)
    pmos_wells(directory, "well_apart", 0.3)

    # Seal rings
    nmos_sealed(directory, "seal_bare", with_ring=False)
    nmos_sealed(directory, "seal_ringed", with_ring=True)
    nmos_sealed(directory, "seal_unmarked", with_ring=False, marked=False)

    with open(os.path.join(directory, "not_gds.gds"), "w") as channel:
        channel.write("groups {pair {kind nmos}}\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py OUTDIR")
    main(sys.argv[1])
