import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import draw, new_layout, write  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)

GRID = 0.005
WIDTH = 5.0
LENGTH = 2.0
SOURCE = 0.5  # um of Activ on each side of a gate
PITCH = 4.0
ROW_PITCH = 14.0
TRACK_GAP = 1.0

# Letters of a row: A and B are the pair, D a dummy on the bulk, T a gate on
# TAIL, F a floating gate and . an empty column. Each net has its own Metal2
# track in every row and a Metal3 strap left of the array.
NETS = {"A": "INP", "B": "INN", "D": "VSS", "T": "TAIL"}
TRACKS = ["A", "B", "D", "T"]

TWO_ROWS = ["DABBAABBAD", "DBAABBAABD"]
FOUR_ROWS = TWO_ROWS + TWO_ROWS

# Rows 1 and 4 hold one A more than B, rows 2 and 3 one B more, so both
# centroids still coincide.
A_HEAVY = ["DAABAABBAD", "DBBABBAABD", "DABBABBBAD", "DBAABAAABD"]


def swapped(rows):
    return [row.translate(str.maketrans("AB", "BA")) for row in rows]


def track_y(row, letter):
    return -row * ROW_PITCH + WIDTH / 2 + 1.5 + TRACKS.index(letter) * TRACK_GAP


def unit(cell, letter, x, y, row):
    half = LENGTH / 2
    draw(cell, ACTIV, x - half - SOURCE, y - WIDTH / 2, x + half + SOURCE, y + WIDTH / 2)
    draw(cell, GATPOLY, x - half, y - WIDTH / 2 - 0.2, x + half, y + WIDTH / 2 + 0.9)
    if letter == "F":
        return
    pad = y + WIDTH / 2 + 0.6
    draw(cell, CONT, x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
    track = track_y(row, letter)
    draw(cell, METAL1, x - 0.2, pad - 0.2, x + 0.2, track + 0.2)
    draw(cell, VIA1, x - 0.1, track - 0.1, x + 0.1, track + 0.1)


# Shifts move every unit of one letter by dx, dy um. Bridges join the
# Metal2 tracks of two letters in row 1, right of the array.
def array(cell, rows, shifts=None, bridges=(), label_layer=METAL3_LABEL):
    shifts = shifts or {}
    columns = max(len(row) for row in rows)
    right = (columns - 0.5) * PITCH
    straps = {letter: -3.0 - index * 1.5 for index, letter in enumerate(TRACKS)}
    left = min(straps.values()) - 0.5
    top = track_y(0, TRACKS[-1]) + 2.0
    bottom = track_y(len(rows) - 1, TRACKS[0]) - 0.5

    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            if letter == ".":
                continue
            dx, dy = shifts.get(letter, (0.0, 0.0))
            unit(cell, letter, column * PITCH + dx, -row * ROW_PITCH + dy, row)
        for letter in TRACKS:
            y = track_y(row, letter)
            draw(cell, METAL2, left, y - 0.2, right, y + 0.2)
            x = straps[letter]
            draw(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    for letter, x in straps.items():
        draw(cell, METAL3, x - 0.25, bottom, x + 0.25, top)
        if label_layer == METAL3_LABEL:
            position = db.DTrans(x, top - 0.5)
        else:
            position = db.DTrans(right - 0.5, track_y(0, letter))
        cell.shapes(cell.layout().layer(*label_layer)).insert(db.DText(NETS[letter], position))

    for first, second in bridges:
        draw(cell, METAL2, right - 0.4, track_y(0, first) - 0.2, right, track_y(0, second) + 0.2)


def case(directory, name, rows, **options):
    layout, top = new_layout(name)
    array(top, rows, **options)
    write(layout, directory, name)


# CASES

def main(directory):
    os.makedirs(directory, exist_ok=True)

    case(directory, "two_rows", TWO_ROWS)
    case(directory, "four_rows", FOUR_ROWS)
    case(directory, "metal2_labels", TWO_ROWS, label_layer=METAL2_LABEL)
    case(directory, "strangers", [row + "FT" for row in TWO_ROWS])

    case(directory, "dummy_swap", ["ADBBAABBAD", TWO_ROWS[1]])
    case(directory, "x_one_grid", TWO_ROWS, shifts={"A": (GRID, 0.0)})
    case(directory, "x_two_grid", TWO_ROWS, shifts={"A": (2 * GRID, 0.0)})
    case(directory, "x_two_grid_b", TWO_ROWS, shifts={"B": (2 * GRID, 0.0)})
    case(directory, "y_one_grid", TWO_ROWS, shifts={"A": (0.0, GRID)})
    case(directory, "y_two_grid", TWO_ROWS, shifts={"A": (0.0, 2 * GRID)})
    case(directory, "y_two_grid_b", TWO_ROWS, shifts={"B": (0.0, 2 * GRID)})

    case(directory, "a_heavy", A_HEAVY)
    case(directory, "b_heavy", swapped(A_HEAVY))

    case(directory, "a_short", ["D.BBAABBAD", TWO_ROWS[1]])
    case(directory, "a_extra", ["AABBAABBAD", TWO_ROWS[1]])
    case(directory, "joined_pair", TWO_ROWS, bridges=[("A", "B")])
    case(directory, "joined_bulk", TWO_ROWS, bridges=[("B", "D")])

    layout, first = new_layout("first")
    array(first, TWO_ROWS)
    second = layout.create_cell("second")
    array(second, ["DAAAABBBBD"])
    write(layout, directory, "two_tops")

    with open(os.path.join(directory, "not_gds.gds"), "w") as text:
        text.write("not a GDS file\n")


if __name__ == "__main__":
    main(sys.argv[1])
