import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    print(f"rings: the klayout module is missing from {sys.executable}, "
          f"set PYTHON_EXE to a python that imports klayout.db", file=sys.stderr)
    sys.exit(2)

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

GRID = 0.005  # um
NEAR = 5.0  # um searched around a group for open tap

TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}


class CheckError(Exception):
    pass


# GROUPS

class Group:
    def __init__(self, name, kind, finger_width, length, expected):
        self.name = name
        self.kind = kind
        self.finger_width = finger_width
        self.length = length
        self.expected = expected
        self.gates = []

    @property
    def tap(self):
        return TAP_FOR[self.kind]

    def size_text(self):
        return f"{self.finger_width:g} x {self.length:g} um"


# Lines from rings_groups.tcl: kind, finger width, length, gate count, name.
def read_groups(lines):
    groups = []
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        fields = line.split(" ", 4)
        try:
            kind, width, length, expected, name = fields
            width, length, expected = float(width), float(length), int(expected)
            if kind not in TAP_FOR or width <= 0 or length <= 0 or expected <= 0 or not name:
                raise ValueError
        except ValueError:
            raise CheckError(f"garbled group line {number} from the dict reader: '{line}'")
        groups.append(Group(name, kind, width, length, expected))
    if not groups:
        raise CheckError("no groups from the dict reader")
    return groups


# LAYOUT

class Ring:
    def __init__(self, tap, hole):
        self.tap = tap
        self.hole = db.Region(hole)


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


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def find_rings(tap, kind):
    rings = []
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            rings.append(Ring(kind, db.Polygon(list(polygon.each_point_hole(hole)))))
    return rings


def matches(box, group, dbu):
    across = box.width() * dbu
    along = box.height() * dbu
    tolerance = GRID + 1e-6
    for width, length in ((along, across), (across, along)):
        if abs(width - group.finger_width) <= tolerance and abs(length - group.length) <= tolerance:
            return True
    return False


def gate_region(polygons):
    region = db.Region()
    region.merged_semantics = False
    for polygon in polygons:
        region.insert(polygon)
    return region


def enclosed(region, ring):
    return region.inside(ring.hole).count()


# CHECK

def judge(group, others, rings, taps, dbu):
    found = len(group.gates)
    what = f"{group.kind} gates of {group.size_text()}"
    if found < group.expected:
        return False, f"too few gates: {found} {what} found, {group.expected} expected"

    gates = gate_region(group.gates)
    own = [ring for ring in rings if ring.tap == group.tap]
    foreign = [ring for ring in rings if ring.tap != group.tap]
    for ring in own:
        if enclosed(gates, ring) == found:
            extra = "" if found == group.expected else f" ({group.expected} expected)"
            return True, f"closed {group.tap} ring around {found} gates{extra}"

    best = max((enclosed(gates, ring) for ring in own), default=0)
    if best:
        return False, f"ring incomplete: the best closed {group.tap} ring holds {best} of its {found} gates"

    for ring in foreign:
        if enclosed(gates, ring) == found:
            return False, (f"wrong ring kind: {ring.tap} ring around its {found} gates, "
                           f"{group.kind} needs {group.tap}")

    frame = gates.bbox()
    near = taps[group.tap].interacting(db.Region(frame.enlarged(int(round(NEAR / dbu)))))
    if not near.is_empty() and frame.inside(near.bbox()):
        return False, (f"ring open: {group.tap} surrounds its {found} gates but does not close "
                       f"(no hole), look for a gap")

    holders = []
    for ring in own:
        for other in others:
            if other.gates and enclosed(gate_region(other.gates), ring) and other.name not in holders:
                holders.append(other.name)
    if holders:
        return False, (f"ring around another group only: the closed {group.tap} ring holds "
                       f"group {', '.join(holders)}, none of the {found} gates of {group.name}")

    if not near.is_empty():
        return False, f"ring missing: {group.tap} lies near its {found} gates but does not surround them"
    return False, f"ring missing: no {group.tap} around its {found} gates"


def innermost_counts(gates, rings):
    counts = [0] * len(rings)
    loose = 0
    for gate in gates:
        single = gate_region([gate])
        holders = [index for index, ring in enumerate(rings) if enclosed(single, ring)]
        if holders:
            counts[min(holders, key=lambda index: rings[index].hole.area())] += 1
        else:
            loose += 1
    return counts, loose


def fit(groups, room):
    if not groups:
        return []
    for index, space in enumerate(room):
        if space >= groups[0].expected:
            room[index] -= groups[0].expected
            rest = fit(groups[1:], room)
            room[index] += groups[0].expected
            if rest is not None:
                return [index] + rest
    return None


# Groups of one kind and size can't be told apart by their gates, so their
# gates are pooled and every group must fit whole into one ring.
def judge_pool(pool, rings):
    first = pool[0]
    found = len(first.gates)
    expected = sum(group.expected for group in pool)
    shared = (f"{first.kind} gates of {first.size_text()} shared by groups "
              f"{', '.join(group.name for group in pool)}")

    def everyone(message):
        return {group.name: (False, message) for group in pool}

    if found < expected:
        return everyone(f"too few gates: {found} {shared}, {expected} expected")
    own = [ring for ring in rings if ring.tap == first.tap]
    counts, loose = innermost_counts(first.gates, own)
    if loose:
        return everyone(f"ring missing or open: {loose} of the {found} {shared} "
                        f"lie in no closed {first.tap} ring")
    order = sorted(pool, key=lambda group: -group.expected)
    places = fit(order, list(counts))
    if places is None:
        held = ", ".join(str(count) for count in sorted(counts, reverse=True) if count)
        return everyone(f"ring incomplete: closed {first.tap} rings hold {held} of the {found} "
                        f"{shared}, which does not split into whole groups")
    return {group.name: (True, f"closed {first.tap} ring around {group.expected} gates, "
                               f"pooled with the other {shared}")
            for group in order}


def check(gds_path, cell_name, lines):
    groups = read_groups(lines)
    layout, top = read_layout(gds_path, cell_name)
    dbu = layout.dbu

    activ = flat_region(layout, top, ACTIV)
    gatpoly = flat_region(layout, top, GATPOLY)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)

    # Gates by kind
    gates = activ & gatpoly
    gates_by_kind = {"nmos": gates.outside(nwell), "pmos": gates.inside(nwell)}

    # Taps as in the kit's LVS deck
    taps = {"ptap": ((activ & psd) - nwell) - gatpoly,
            "ntap": ((activ & nwell) - psd) - gatpoly}
    rings = find_rings(taps["ptap"], "ptap") + find_rings(taps["ntap"], "ntap")

    for group in groups:
        for polygon in gates_by_kind[group.kind].each():
            if polygon.is_box() and matches(polygon.bbox(), group, dbu):
                group.gates.append(polygon)

    pools = {}
    for group in groups:
        key = (group.kind, round(group.finger_width / GRID), round(group.length / GRID))
        pools.setdefault(key, []).append(group)
    results = {}
    for pool in pools.values():
        if len(pool) > 1:
            results.update(judge_pool(pool, rings))
            continue
        group = pool[0]
        others = [other for other in groups if other is not group]
        results[group.name] = judge(group, others, rings, taps, dbu)

    failed = 0
    for group in groups:
        passed, message = results[group.name]
        if passed:
            print(f"{group.name}: {message}")
        else:
            print(f"rings: {group.name}: {message}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: checks/rings DICT GDS [CELL]", file=sys.stderr)
        return 2
    try:
        return check(arguments[0], arguments[1] if len(arguments) == 2 else None, sys.stdin)
    except CheckError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rings: the check crashed", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
