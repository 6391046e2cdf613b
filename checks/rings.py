import sys
import traceback

from gds import ACTIV, CONT, GATPOLY, CheckError, db, read_layout

METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
EDGESEAL = (39, 0)

GRID = 0.005  # um
NEAR = 5.0  # um searched around a group for stray tap
BRIDGE = 1.0  # um, widest gap that makes a tap an open ring rather than no ring

TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}
SIDES = ("left", "right", "bottom", "top")



# GROUPS

class Group:
    def __init__(self, name, kind):
        self.name = name
        self.kind = kind
        self.parts = []  # (finger width, length, expected gates)

    @property
    def tap(self):
        return TAP_FOR[self.kind]

    @property
    def single(self):
        return len(self.parts) == 1

    # The size of a one-size group
    @property
    def finger_width(self):
        return self.parts[0][0]

    @property
    def length(self):
        return self.parts[0][1]

    @property
    def expected(self):
        return sum(part[2] for part in self.parts)

    def size_text(self):
        return size_text(self.finger_width, self.length)


def size_text(width, length):
    return f"{width:g} x {length:g} um"


def size_key(kind, width, length):
    return (kind, round(width / GRID), round(length / GRID))


# Lines from rings_groups.tcl: kind, finger width, length, gate count, name.
# A group of several finger sizes comes as one line a size under one name.
def read_groups(lines):
    groups = {}
    sizes = set()
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        fields = line.split(" ", 4)
        try:
            kind, width, length, expected, name = fields
            width, length, expected = float(width), float(length), int(expected)
            if kind not in TAP_FOR or not (0 < width < 1e6 and 0 < length < 1e6) \
                    or expected <= 0 or not name:
                raise ValueError
        except ValueError:
            raise CheckError(f"garbled group line {number} from the dict reader: '{line}'")
        group = groups.setdefault(name, Group(name, kind))
        key = (name,) + size_key(kind, width, length)
        if group.kind != kind:
            raise CheckError(f"garbled group line {number} from the dict reader: '{line}' "
                             f"gives group {name} a second kind")
        if key in sizes:
            raise CheckError(f"garbled group line {number} from the dict reader: '{line}' "
                             f"repeats a size of group {name}")
        sizes.add(key)
        group.parts.append((width, length, expected))
    if not groups:
        raise CheckError("no groups from the dict reader")
    return list(groups.values())


# LAYOUT

class Ring:
    def __init__(self, tap, band, hole):
        self.tap = tap
        self.band = db.Region(band)
        self.hole = db.Region(hole)
        self.hole_box = hole.bbox()
        self.area = hole.area()


def holes_of(region, kind):
    rings = []
    for polygon in region.each():
        band = polygon.dup()
        for hole in range(polygon.holes()):
            rings.append(Ring(kind, band, db.Polygon(list(polygon.each_point_hole(hole)))))
    return rings


class Scene:
    def __init__(self, layout, top):
        self.dbu = layout.dbu

        def flat(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        # The kit's seal ring is Activ, pSD, Cont and metal under EdgeSeal,
        # so EdgeSeal is cut from Activ as the kit's LVS deck does.
        activ = flat(ACTIV) - flat(EDGESEAL)
        gatpoly = flat(GATPOLY)
        psd = flat(PSD)
        self.nwell = flat(NWELL)
        self.cont = flat(CONT)
        self.metal1 = flat(METAL1)

        # Gates as in the kit's LVS deck, so GatPoly over a tap makes no transistor
        ngates = ((activ - psd) & gatpoly).outside(self.nwell)
        pgates = ((activ & psd) & gatpoly).inside(self.nwell)
        self.gates = {"nmos": ngates, "pmos": pgates}
        self.device_activ = activ.interacting(ngates + pgates)

        # Taps as in the kit's LVS deck
        self.taps = {"ptap": ((activ & psd) - self.nwell) - gatpoly,
                     "ntap": ((activ & self.nwell) - psd) - gatpoly}
        self.rings = {kind: holes_of(tap, kind) for kind, tap in self.taps.items()}

        half = round(BRIDGE / 2 / self.dbu)
        self.bridged = {}
        for kind, tap in self.taps.items():
            closed = tap.sized(half).sized(-half)
            self.bridged[kind] = (holes_of(closed, kind), closed - tap)

    def um(self, point):
        return f"({point.x * self.dbu:g}, {point.y * self.dbu:g})"

    def gates_of(self, kind, finger_width, length):
        found = []
        tolerance = GRID + 1e-6
        for polygon in self.gates[kind].each():
            if not polygon.is_box():
                continue
            box = polygon.bbox()
            across = box.width() * self.dbu
            along = box.height() * self.dbu
            for width, gate_length in ((along, across), (across, along)):
                if abs(width - finger_width) <= tolerance and abs(gate_length - length) <= tolerance:
                    found.append(polygon)
                    break
        return found

    def gates_of_group(self, group):
        return [gate for width, length, _ in group.parts
                for gate in self.gates_of(group.kind, width, length)]

    # Gates of one size against the closed rings of a tap: the sound rings,
    # the faulty ones that hold some of the gates, and the gates in no
    # sound ring.
    def survey(self, kind, finger_width, length):
        gates = self.gates_of(kind, finger_width, length)
        everything = gate_region(gates)
        sound = []
        faults = []
        for ring in self.rings[TAP_FOR[kind]]:
            inside = enclosed(everything, ring)
            fault = self.fault(ring, inside) if not inside.is_empty() else None
            if fault:
                faults.append((ring, inside.count(), fault))
            else:
                sound.append(ring)
        counts, loose = innermost(gates, sound)
        return Survey(gates, everything, sound, faults, counts, loose)

    # A ring ties its bulk only through contacts that lie wholly on the tap
    # under Metal1, and each side of the ring (the tap beside the hole, corners
    # left out) must carry one, so no side of the ring is left floating.
    def contact_fault(self, ring):
        held = self.cont.inside(ring.band).inside(self.metal1)
        if held.is_empty():
            return "ring not contacted", "has no Cont under Metal1"
        hole = ring.hole_box
        outer = ring.band.bbox()
        strips = {"left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
                  "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
                  "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
                  "top": db.Box(hole.left, hole.top, hole.right, outer.top)}
        bare = [side for side in SIDES if (held & db.Region(strips[side])).is_empty()]
        if bare:
            return (f"ring not contacted on its {' and '.join(bare)} side{'s' if len(bare) > 1 else ''}",
                    "has no Cont under Metal1 there")
        return None

    def fault(self, ring, gates):
        merged = self.device_activ.interacting(ring.band)
        if not merged.is_empty():
            return ("ring merges with device diffusion",
                    f"shares its Activ with the transistors at {self.um(merged.bbox().center())}")
        if ring.tap == "ntap":
            wells = self.nwell.interacting(ring.band)
            apart = gates.not_inside(wells)
            if not apart.is_empty():
                return ("ring not in the devices' NWell",
                        f"sits in an NWell of its own, apart from the NWell of {apart.count()} gates")
        return self.contact_fault(ring)


class Survey:
    def __init__(self, gates, everything, sound, faults, counts, loose):
        self.gates = gates
        self.everything = everything
        self.sound = sound
        self.faults = faults
        self.counts = counts
        self.loose = loose

    @property
    def ringed(self):
        return len(self.gates) - len(self.loose)


def gate_region(polygons):
    region = db.Region()
    region.merged_semantics = False
    for polygon in polygons:
        region.insert(polygon)
    return region


def enclosed(region, ring):
    return region.inside(ring.hole)


def innermost(gates, rings):
    counts = [0] * len(rings)
    loose = []
    for gate in gates:
        single = gate_region([gate])
        holders = [index for index, ring in enumerate(rings) if not enclosed(single, ring).is_empty()]
        if holders:
            counts[min(holders, key=lambda index: rings[index].area)] += 1
        else:
            loose.append(gate)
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


# CHECK

# Groups of one kind and size can't be told apart by their gates, so they are
# judged as a pool: every group must fit whole into one closed, sound ring.
# Gates of the size left over are taken as unlisted devices and not judged.
def judge(pool, groups, scene):
    first = pool[0]
    tap = first.tap
    survey = scene.survey(first.kind, first.finger_width, first.length)
    gates = survey.gates
    found = len(gates)
    expected = sum(group.expected for group in pool)
    single = len(pool) == 1
    if single:
        what = f"its {expected} gates"
    else:
        what = (f"the {found} {first.kind} gates of {first.size_text()} shared by groups "
                f"{', '.join(group.name for group in pool)}")

    def share(count):
        return what if single and count == expected else f"{count} of {what}"

    def everyone(message):
        return {group.name: (False, message) for group in pool}

    if found < expected:
        if single:
            return everyone(f"too few gates: {found} {first.kind} gates of {first.size_text()} "
                            f"found, {expected} expected")
        return everyone(f"too few gates: {what}, {expected} expected")

    # Sound rings
    sound, faults, everything = survey.sound, survey.faults, survey.everything
    counts, loose = survey.counts, survey.loose
    order = sorted(pool, key=lambda group: -group.expected)
    places = fit(order, list(counts))
    if places is not None:
        results = {}
        for group, place in zip(order, places):
            if single:
                extra = "" if counts[place] == expected else f" ({expected} expected)"
                results[group.name] = (True, f"closed {tap} ring around {counts[place]} gates{extra}")
            else:
                results[group.name] = (True, f"closed {tap} ring around {group.expected} gates, "
                                             f"pooled with {what}")
        return results

    # Faulty rings around loose gates
    stray = gate_region(loose)
    holding = [(enclosed(stray, ring).count(), -ring.area, count, fault)
               for ring, count, fault in faults]
    holding = [entry for entry in holding if entry[0]]
    if holding:
        _, _, count, (reason, detail) = max(holding)
        return everyone(f"{reason}: the {tap} ring around {share(count)} {detail}")

    # Enough loose gates for the whole group read as an unringed group.
    held = sorted((count for count in counts if count), reverse=True)
    if held and single and len(loose) < expected:
        return everyone(f"ring incomplete: the best closed {tap} ring holds {held[0]} of {what}")
    if held and not loose:
        return everyone(f"ring incomplete: closed {tap} rings hold "
                        f"{', '.join(str(count) for count in held)} of {what}, "
                        f"which does not split into whole groups")

    # Closed rings of the other kind
    if single:
        other = "ntap" if tap == "ptap" else "ptap"
        for ring in scene.rings[other]:
            if enclosed(everything, ring).count() >= expected:
                return everyone(f"wrong ring kind: {other} ring around {what}, "
                                f"{first.kind} needs {tap}")

    # Open rings: closed once gaps up to BRIDGE are bridged
    bridged, fill = scene.bridged[tap]
    bridged_counts, _ = innermost(loose, bridged)
    if bridged_counts and max(bridged_counts) >= min(group.expected for group in pool):
        best = max(range(len(bridged)), key=lambda index: bridged_counts[index])
        gaps = fill & bridged[best].band
        return everyone(f"ring open: the {tap} around {share(bridged_counts[best])} "
                        f"closes only across a gap of at most {BRIDGE:g} um "
                        f"at {scene.um(gaps.bbox().center())}")

    # No ring
    if not single:
        return everyone(f"ring missing: {len(loose)} of {what} lie in no closed {tap} ring")
    holders = []
    for ring in sound:
        for group in groups:
            if group.kind == first.kind and group is not first and group.name not in holders:
                if not enclosed(gate_region(scene.gates_of_group(group)), ring).is_empty():
                    holders.append(group.name)
    if holders:
        return everyone(f"ring missing: none of {what} lie in a closed {tap} ring "
                        f"(the closed {tap} rings hold group {', '.join(holders)})")
    frame = stray.bbox().enlarged(round(NEAR / scene.dbu))
    if not scene.taps[tap].interacting(db.Region(frame)).is_empty():
        return everyone(f"ring missing: {tap} lies near {what} but does not surround them")
    return everyone(f"ring missing: no {tap} around {what}")


def gates_needed(group, key):
    return sum(expected for width, length, expected in group.parts
               if size_key(group.kind, width, length) == key)


# A group of several finger sizes is judged whole, after the one-size groups:
# it passes when every one of its gates, of every size, lies in a closed,
# sound ring of its kind. The gates of a size are counted against everything
# that the listed groups of that size need, and gates taken by a one-size
# group that passed are not counted twice.
def judge_whole(group, groups, results, scene):
    tap = group.tap
    total = group.expected
    shortfalls = []
    sharing = []
    surveys = []
    for width, length, expected in group.parts:
        key = size_key(group.kind, width, length)
        survey = scene.survey(group.kind, width, length)
        others = [other for other in groups if other is not group and gates_needed(other, key)]
        listed = expected + sum(gates_needed(other, key) for other in others)
        found = len(survey.gates)
        size = size_text(width, length)
        if found < listed:
            if others:
                return (False, f"too few gates: the {found} {group.kind} gates of {size} shared by "
                               f"groups {', '.join([group.name] + [other.name for other in others])}, "
                               f"{listed} expected")
            return (False, f"too few gates: {found} {group.kind} gates of {size} found, {listed} expected")

        taken = sum(other.expected for other in others if other.single and results[other.name][0])
        needed = listed - sum(other.expected for other in others if other.single)
        short = min(expected, max(0, needed - (survey.ringed - taken)))
        if short:
            shortfalls.append((short, size))
            surveys.append(survey)
            sharing.extend(other.name for other in others if other.name not in sharing)
    if not shortfalls:
        return (True, f"closed {tap} rings around its {total} gates of {len(group.parts)} sizes")

    short = sum(count for count, _ in shortfalls)
    what = f"its {total} gates" if short == total else f"{short} of its {total} gates"
    sizes = ", ".join(f"{count} of {size}" for count, size in shortfalls)
    if sharing:
        sizes += f", sizes shared with group{'s' if len(sharing) > 1 else ''} {', '.join(sharing)}"
    stray = gate_region([gate for survey in surveys for gate in survey.loose])

    # Faulty rings around loose gates
    holding = {}
    for survey in surveys:
        loose = gate_region(survey.loose)
        for ring, _, fault in survey.faults:
            count = enclosed(loose, ring).count()
            if count:
                entry = holding.setdefault(id(ring), [0, -ring.area, fault])
                entry[0] += count
    if holding:
        count, _, (reason, detail) = max(holding.values(), key=lambda entry: entry[:2])
        return (False, f"{reason}: the {tap} ring around {count} of its gates {detail} ({sizes})")

    # Closed rings of the other kind
    other = "ntap" if tap == "ptap" else "ptap"
    for ring in scene.rings[other]:
        if enclosed(stray, ring).count() >= short:
            return (False, f"wrong ring kind: {other} ring around {what}, "
                           f"{group.kind} needs {tap} ({sizes})")

    # Open rings
    bridged, fill = scene.bridged[tap]
    loose = [gate for survey in surveys for gate in survey.loose]
    bridged_counts, _ = innermost(loose, bridged)
    if bridged_counts and max(bridged_counts) >= short:
        best = max(range(len(bridged)), key=lambda index: bridged_counts[index])
        gaps = fill & bridged[best].band
        return (False, f"ring open: the {tap} around {what} closes only across a gap of at most "
                       f"{BRIDGE:g} um at {scene.um(gaps.bbox().center())} ({sizes})")

    return (False, f"ring missing: {what} lie in no closed {tap} ring ({sizes})")


def check(gds_path, cell_name, lines):
    groups = read_groups(lines)
    layout, top = read_layout(gds_path, cell_name)
    scene = Scene(layout, top)

    pools = {}
    for group in groups:
        if group.single:
            key = size_key(group.kind, group.finger_width, group.length)
            pools.setdefault(key, []).append(group)
    results = {}
    for pool in pools.values():
        results.update(judge(pool, groups, scene))
    for group in groups:
        if not group.single:
            results[group.name] = judge_whole(group, groups, results, scene)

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
        print("usage: checks/rings SIZING GDS [CELL [GROUP ...]]", file=sys.stderr)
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
