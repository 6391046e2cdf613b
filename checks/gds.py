import os
import sys

try:
    import klayout.db as db
except ImportError:
    check = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    print(f"{check}: the klayout module is missing from {sys.executable}, "
          f"set PYTHON_EXE to a python that imports klayout.db", file=sys.stderr)
    sys.exit(2)

# Kit layers that both checks read
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)


class CheckError(Exception):
    pass


# The named cell, or the file's only top cell
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS: {str(error).splitlines()[0]}")

    tops = layout.top_cells()
    names = " ".join(sorted(cell.name for cell in tops)) or "none"
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell '{cell_name}' in the file (top cells: {names})")
        return layout, cell
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), "
                         f"name the one to check as the third argument")
    return layout, tops[0]
