import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
          "psd": (14, 0), "nwell": (31, 0)}


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def gate_text(gates, dbu):
    sizes = {}
    for gate in gates.each():
        box = gate.bbox()
        key = f"{box.height() * dbu:g}x{box.width() * dbu:g}"
        sizes[key] = sizes.get(key, 0) + 1
    return " ".join(f"{count}*{size}" for size, count in sorted(sizes.items())) or "none"


def describe(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        return f"{len(tops)} top cells"
    top = tops[0]
    dbu = layout.dbu
    layer = {name: region(layout, top, name) for name in LAYERS}

    gates = layer["activ"] & layer["gatpoly"]
    kinds = {"nmos": gates - layer["nwell"], "pmos": gates & layer["nwell"]}
    taps = {"ptap": (layer["activ"] & layer["psd"]) - layer["nwell"] - layer["gatpoly"],
            "ntap": (layer["activ"] & layer["nwell"]) - layer["psd"] - layer["gatpoly"]}
    words = [f"{kind} {gate_text(found, dbu)}" for kind, found in kinds.items()
             if not found.is_empty()]

    for kind, tap in taps.items():
        for polygon in tap.each():
            if polygon.is_empty():
                continue
            shape = db.Region(polygon)
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                     for index in range(polygon.holes())]
            around = [hole for hole in holes if gates.inside(hole).count() == gates.count()]
            if not around:
                if gates.bbox().inside(shape.bbox()):
                    words.append(f"{kind} around the gates but open")
                else:
                    words.append(f"{kind} beside the gates")
                continue

            cuts = layer["cont"].inside(shape)
            covered = cuts.inside(layer["metal1"])
            text = (f"closed {kind} ring, {cuts.count()} contacts, "
                    f"{covered.count()} under Metal1")
            metal = layer["metal1"].interacting(shape)
            closed = any(gates.inside(db.Region(db.Polygon(list(piece.each_point_hole(index)))))
                         .count() == gates.count()
                         for piece in metal.each() for index in range(piece.holes()))
            if closed:
                text += ", Metal1 ring closed"
            elif metal.is_empty():
                text += ", no Metal1 on it"
            else:
                text += f", Metal1 in {metal.count()} pieces"
            if kind == "ntap" and not kinds["pmos"].is_empty():
                wells = layer["nwell"].interacting(shape)
                shared = not (kinds["pmos"] & wells).is_empty()
                text += ", well shared with the pmos" if shared else ", well apart from the pmos"
            words.append(text)
    if taps["ptap"].is_empty() and taps["ntap"].is_empty():
        words.append("no tap")
    return "; ".join(words)


for path in sys.argv[1:]:
    name = path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    print(f"{name}: {describe(path)}")
