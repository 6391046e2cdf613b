import sys
import traceback
from fractions import Fraction

from gds import ACTIV, CONT, GATPOLY, CheckError, db, read_layout

# Metals and the vias above them, bottom up, with the kit's label purpose
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL_PURPOSE = 25

GRID = Fraction("0.005")  # um



# DEVICES

class Device:
    def __init__(self, name, gate, bulk, expected):
        self.name = name
        self.gate = gate
        self.bulk = bulk
        self.expected = expected
        self.centres = []


# Lines from centroid_devices.tcl: name, gate net, bulk net, units.
def read_devices(lines):
    devices = []
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        try:
            name, gate, bulk, expected = line.split(" ")
            expected = int(expected)
            if expected <= 0 or not (name and gate and bulk):
                raise ValueError
        except ValueError:
            raise CheckError(f"garbled device line {number} from the dict reader: '{line}'")
        devices.append(Device(name, gate, bulk, expected))
    if len(devices) != 2:
        raise CheckError(f"{len(devices)} devices from the dict reader, 2 expected")
    if devices[0].gate == devices[1].gate:
        raise CheckError(f"{devices[0].name} and {devices[1].name} share the gate net {devices[0].gate}")
    return devices


# LAYOUT

# The whole cell is flattened into one circuit, so the labels of the kit's
# device cells (G, D, S) join the port labels in a net's name.
class Nets:
    def __init__(self, layout, top):
        def flat(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index))

        def texts(layer):
            index = layout.find_layer(layer[0], LABEL_PURPOSE)
            if index is None:
                return db.Texts()
            return db.Texts(top.begin_shapes_rec(index))

        self.gates = flat(ACTIV) & flat(GATPOLY)

        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.gatpoly = flat(GATPOLY)
        conductors = [self.gatpoly, flat(CONT)]
        for metal, via in zip(METALS, VIAS + [None]):
            conductors.append(flat(metal))
            if via is not None:
                conductors.append(flat(via))
        for index, region in enumerate(conductors):
            self.l2n.register(region, f"conductor{index}")
            self.l2n.connect(region)
        for lower, upper in zip(conductors, conductors[1:]):
            self.l2n.connect(lower, upper)
        for index, metal in enumerate(METALS):
            labels = texts(metal)
            self.l2n.register(labels, f"label{index}")
            self.l2n.connect(conductors[2 + 2 * index], labels)
        self.l2n.extract_netlist()

    # Cluster and labels of the net under a point on GatPoly
    def labels_at(self, point):
        net = self.l2n.probe_net(self.gatpoly, point)
        if net is None:
            return None, set()
        return net.cluster_id, {name for name in net.name.split(",") if name}


# The mean of a convex piece's corners lies inside it, where the centre of
# an L-shaped gate's box may not.
def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    corners = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(point.x for point in corners) // len(corners),
                    sum(point.y for point in corners) // len(corners))


# CHECK

def um(value, dbu):
    text = f"{float(value * dbu):.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# Top y of each row, top down
def rows_of(ys, tolerance):
    rows = []
    for y in sorted(set(ys), reverse=True):
        if not rows or rows[-1] - y > tolerance:
            rows.append(y)
    return rows


def check(devices, layout, top):
    dbu = Fraction(repr(layout.dbu))
    tolerance = GRID / dbu
    nets = Nets(layout, top)
    by_gate = {device.gate: device for device in devices}
    bulks = {device.bulk for device in devices}
    faults = []

    # Gates by net
    joined = {}
    for polygon in nets.gates.each():
        box = polygon.bbox()
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        cluster, labels = nets.labels_at(inner_point(polygon))
        owners = sorted(labels & set(by_gate))
        if len(owners) == 1 and not labels & bulks:
            by_gate[owners[0]].centres.append(centre)
        elif owners:
            names = owners + sorted(labels & bulks)
            joined.setdefault(cluster, [names, 0])[1] += 1
    for names, count in sorted(joined.values()):
        gates = plural(count, "gate")
        if len(names) > 2:
            joined_text = ", ".join(names[:-1]) + " and " + names[-1]
        else:
            joined_text = " and ".join(names)
        faults.append(f"nets {joined_text} are one net, the {gates} on it are not counted")

    # Units
    for device in devices:
        found = len(device.centres)
        if found != device.expected:
            faults.append(f"{device.name}: {plural(found, 'unit')}, {device.expected} expected")

    # Rows, top down
    rows = rows_of([y for device in devices for x, y in device.centres], tolerance)
    counts = {}
    for device in devices:
        counts[device.name] = [0] * len(rows)
        for x, y in device.centres:
            row = next(index for index, start in enumerate(rows)
                       if start - tolerance <= y <= start)
            counts[device.name][row] += 1
    first, second = devices
    for index, start in enumerate(rows):
        ours, theirs = counts[first.name][index], counts[second.name][index]
        if ours != theirs:
            faults.append(f"row {index + 1} at y {um(start, dbu)} um: {first.name} has "
                          f"{plural(ours, 'unit')}, {second.name} has {theirs}")

    # Centroids
    centroids = {}
    for device in devices:
        if device.centres:
            count = len(device.centres)
            centroids[device.name] = (sum(x for x, y in device.centres) / count,
                                      sum(y for x, y in device.centres) / count)
    if len(centroids) == 2:
        for axis, name in enumerate("xy"):
            ours = centroids[first.name][axis]
            theirs = centroids[second.name][axis]
            if abs(ours - theirs) > tolerance:
                faults.append(f"{first.name} and {second.name} centroids differ by "
                              f"{um(abs(ours - theirs), dbu)} um in {name} ({first.name} "
                              f"{um(ours, dbu)}, {second.name} {um(theirs, dbu)}, at most "
                              f"{um(tolerance, dbu)} um)")

    lines = []
    for device in devices:
        text = f"{device.name}: {plural(len(device.centres), 'unit')}"
        if device.name in centroids:
            x, y = centroids[device.name]
            text += f", centroid {um(x, dbu)} {um(y, dbu)} um"
        if rows:
            text += ", per row " + " ".join(str(count) for count in counts[device.name])
        lines.append(text)
    return lines, faults


# MAIN

def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: checks/centroid SIZING GDS [CELL [GROUP]]", file=sys.stderr)
        return 2
    try:
        devices = read_devices(sys.stdin.read().splitlines())
        layout, top = read_layout(arguments[0], arguments[1] if len(arguments) == 2 else None)
        report, faults = check(devices, layout, top)
    except CheckError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("centroid: the check crashed", file=sys.stderr)
        return 2

    print("\n".join(report))
    sys.stdout.flush()
    for fault in faults:
        print(f"centroid: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
