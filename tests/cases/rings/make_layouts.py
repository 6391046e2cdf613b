import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)

GRID = 0.005
SOURCE = 0.5  # um of Activ on each side of a gate
POLY_END = 0.18
IMPLANT = 0.07
TAP_WIDTH = 0.6
TAP_SPACE = 1.0  # um from devices to the inner edge of a ring
WELL_OVER = 0.31

NMOS_PAIR = ("nmos", 5.0, 1.0)
PMOS_LOAD = ("pmos", 2.0, 0.5)
ALPHA = ("nmos", 5.0, 1.0)
BETA = ("nmos", 3.0, 0.5)


def draw(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def frame(cell, layer, x1, y1, x2, y2, width, gap=0.0):
    # A gap cuts the bottom side in two at its middle.
    middle = round((x1 + x2) / 2 / GRID) * GRID
    if gap:
        draw(cell, layer, x1 - width, y1 - width, middle, y1)
        draw(cell, layer, middle + gap, y1 - width, x2 + width, y1)
    else:
        draw(cell, layer, x1 - width, y1 - width, x2 + width, y1)
    draw(cell, layer, x1 - width, y2, x2 + width, y2 + width)
    draw(cell, layer, x1 - width, y1, x1, y2)
    draw(cell, layer, x2, y1, x2 + width, y2)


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


def ring(top, tap, box, gap=0.0, well=True):
    x1, y1, x2, y2 = (box[0] - TAP_SPACE, box[1] - TAP_SPACE,
                      box[2] + TAP_SPACE, box[3] + TAP_SPACE)
    frame(top, ACTIV, x1, y1, x2, y2, TAP_WIDTH, gap)
    if tap == "ptap":
        frame(top, PSD, x1 + IMPLANT, y1 + IMPLANT, x2 - IMPLANT, y2 - IMPLANT,
              TAP_WIDTH + 2 * IMPLANT)
    elif well:
        # An ntap ring around NMOS gets a well frame only, so its gates stay outside NWell.
        frame(top, NWELL, x1 + WELL_OVER, y1 + WELL_OVER, x2 - WELL_OVER, y2 - WELL_OVER,
              TAP_WIDTH + 2 * WELL_OVER)
    return (x1 - TAP_WIDTH, y1 - TAP_WIDTH, x2 + TAP_WIDTH, y2 + TAP_WIDTH)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, directory, name):
    layout.write(os.path.join(directory, name + ".gds"))


# CASES

def nmos_pair(directory, name, tap="ptap", gap=0.0, columns=6, with_ring=True):
    layout, top = new_layout(name)
    box = place_group(top, NMOS_PAIR, 0, 0, columns, 2)
    if with_ring:
        ring(top, tap, box, gap)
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


def two_groups(directory, name, ringed):
    layout, top = new_layout(name)
    boxes = {"alpha": place_group(top, ALPHA, 0, 0, 6, 1),
             "beta": place_group(top, BETA, 30, 0, 6, 1)}
    for group in ringed:
        ring(top, "ptap", boxes[group])
    write(layout, directory, name)


def same_size(directory, name, rings):
    layout, top = new_layout(name)
    boxes = [place_group(top, ALPHA, 0, 0, 6, 1), place_group(top, ALPHA, 0, 20, 6, 1)]
    # An outer ring keeps clear of the inner ones.
    spread = 3.0 if len(rings) > 1 else 0.0
    for ringed in rings:
        if len(ringed) == 2:
            ring(top, "ptap", (boxes[0][0] - spread, boxes[0][1] - spread,
                               boxes[1][2] + spread, boxes[1][3] + spread))
        else:
            ring(top, "ptap", boxes[ringed[0]])
    write(layout, directory, name)


def same_uneven(directory):
    layout, top = new_layout("same_uneven")
    ring(top, "ptap", place_group(top, ALPHA, 0, 0, 4, 1))
    ring(top, "ptap", place_group(top, ALPHA, 0, 20, 8, 1))
    write(layout, directory, "same_uneven")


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
    nmos_pair(directory, "nmos_ntap", tap="ntap")
    nmos_pair(directory, "nmos_few", columns=5)
    nmos_split(directory)
    pmos_load(directory)
    two_groups(directory, "two_alpha", ["alpha"])
    two_groups(directory, "two_beta", ["beta"])
    two_groups(directory, "two_both", ["alpha", "beta"])
    same_size(directory, "same_apart", [[0], [1]])
    same_size(directory, "same_together", [[0, 1]])
    same_size(directory, "same_one", [[0]])
    same_size(directory, "same_nested", [[0], [1], [0, 1]])
    same_uneven(directory)
    two_tops(directory)

    with open(os.path.join(directory, "not_gds.gds"), "w") as channel:
        channel.write("groups {pair {kind nmos}}\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py OUTDIR")
    main(sys.argv[1])
