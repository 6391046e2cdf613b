import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

GRID = 0.005  # um
NEAR = 5.0  # um searched around a group for open tap

TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}
GROUP_KEYS = ("kind", "w", "l", "nf", "units", "dummies")

REAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
INTEGER = re.compile(r"[+-]?\d+$")


class CheckError(Exception):
    pass


# TCL LIST READER

SPACE = " \t\n\r\v\f"
ESCAPES = {"a": "\a", "b": "\b", "f": "\f", "n": "\n", "r": "\r", "t": "\t", "v": "\v"}


def unescape(text):
    out = []
    index = 0
    while index < len(text):
        char = text[index]
        if char != "\\" or index + 1 == len(text):
            out.append(char)
            index += 1
            continue
        following = text[index + 1]
        index += 2
        if following == "\n":
            while index < len(text) and text[index] in " \t":
                index += 1
            out.append(" ")
        else:
            out.append(ESCAPES.get(following, following))
    return "".join(out)


def split_list(text):
    items = []
    index = 0
    size = len(text)
    while True:
        while index < size and text[index] in SPACE:
            index += 1
        if index == size:
            return items

        char = text[index]
        if char == "{":
            depth = 1
            start = index + 1
            index += 1
            while index < size and depth:
                if text[index] == "\\":
                    index += 1
                elif text[index] == "{":
                    depth += 1
                elif text[index] == "}":
                    depth -= 1
                index += 1
            if depth:
                raise ValueError("unmatched open brace")
            items.append(text[start:index - 1])
        elif char == '"':
            start = index + 1
            index += 1
            while index < size and text[index] != '"':
                index += 2 if text[index] == "\\" else 1
            if index >= size:
                raise ValueError("unmatched open quote")
            items.append(unescape(text[start:index]))
            index += 1
        elif char == "}":
            raise ValueError("unmatched close brace")
        else:
            start = index
            while index < size and text[index] not in SPACE:
                index += 2 if text[index] == "\\" else 1
            items.append(unescape(text[start:index]))
            continue

        if index < size and text[index] not in SPACE:
            raise ValueError(f"list element followed by '{text[index]}' instead of space")


def split_dict(text):
    items = split_list(text)
    if len(items) % 2:
        raise ValueError(f"odd number of words ({len(items)}), a key has no value")
    return dict(zip(items[0::2], items[1::2]))


# DICT

class Group:
    def __init__(self, name, kind, width, length, fingers, units, dummies):
        self.name = name
        self.kind = kind
        self.finger_width = width / fingers
        self.length = length
        self.expected = (sum(units.values()) + dummies) * fingers
        self.gates = []

    @property
    def tap(self):
        return TAP_FOR[self.kind]

    def size_text(self):
        return f"{self.finger_width:g} x {self.length:g} um"


def number(path, name, key, text, pattern, positive=True):
    if not pattern.match(text.strip()):
        kind = "an integer" if pattern is INTEGER else "a number"
        raise CheckError(f"{path}: group {name}: {key} is not {kind}: '{text}'")
    value = float(text) if pattern is REAL else int(text)
    if value < 0 or (positive and value == 0):
        sign = "positive" if positive else "zero or more"
        raise CheckError(f"{path}: group {name}: {key} must be {sign}, is {text.strip()}")
    return value


def read_group(path, name, body):
    try:
        fields = split_dict(body)
    except ValueError as error:
        raise CheckError(f"{path}: group {name}: not a Tcl dict: {error}")
    for key in GROUP_KEYS:
        if key not in fields:
            raise CheckError(f"{path}: group {name}: key '{key}' missing")

    kind = fields["kind"].strip()
    if kind not in TAP_FOR:
        raise CheckError(f"{path}: group {name}: kind must be nmos or pmos, is '{kind}'")

    width = number(path, name, "w", fields["w"], REAL)
    length = number(path, name, "l", fields["l"], REAL)
    fingers = number(path, name, "nf", fields["nf"], INTEGER)
    dummies = number(path, name, "dummies", fields["dummies"], INTEGER, positive=False)

    try:
        unit_fields = split_dict(fields["units"])
    except ValueError as error:
        raise CheckError(f"{path}: group {name}: units: not a Tcl dict: {error}")
    if not unit_fields:
        raise CheckError(f"{path}: group {name}: units is empty")
    units = {unit: number(path, name, f"units {unit}", count, INTEGER)
             for unit, count in unit_fields.items()}

    return Group(name, kind, width, length, fingers, units, dummies)


def read_groups(path):
    try:
        with open(path, encoding="utf-8") as channel:
            text = channel.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read dict: {getattr(error, 'strerror', None) or error}")

    try:
        top = split_dict(text)
    except ValueError as error:
        raise CheckError(f"{path}: not a Tcl dict: {error}")
    if "groups" not in top:
        raise CheckError(f"{path}: key 'groups' missing")

    try:
        groups = split_dict(top["groups"])
    except ValueError as error:
        raise CheckError(f"{path}: groups: not a Tcl dict: {error}")
    if not groups:
        raise CheckError(f"{path}: groups is empty")
    return [read_group(path, name, body) for name, body in groups.items()]


# LAYOUT

class Ring:
    def __init__(self, tap, hole):
        self.tap = tap
        self.hole = db.Region(hole)


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS: {str(error).splitlines()[0]}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected exactly one")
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


def check(dict_path, gds_path):
    groups = read_groups(dict_path)
    layout, top = read_layout(gds_path)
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
    if len(arguments) != 2:
        print("usage: checks/rings DICT GDS", file=sys.stderr)
        return 2
    try:
        return check(*arguments)
    except CheckError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
