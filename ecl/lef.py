import klayout.db as db

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

HEADER = [
    "VERSION 5.8 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
]


class LefError(Exception):
    pass


def _um(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def site_lef(site):
    lines = HEADER + [
        "",
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {_um(site['width'])} BY {_um(site['height'])} ;",
        f"END {site['name']}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def _rects(region, dbu):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"non-manhattan shape at {box}")
            boxes.append(box)
    boxes.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return [tuple(v * dbu for v in (b.left, b.bottom, b.right, b.top)) for b in boxes]


def cell_lef(gds, cell_name, layers, pins, site=None, obstruct=None):
    """pins maps a port name to (direction, use); layers maps a metal name to
    its (layer, datatype) pairs for drawing and pin shapes"""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu
    bbox = cell.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise LefError(f"{cell_name} does not start at the origin: {bbox}")

    metal = {}
    pin_shapes = {}
    labels = {}
    for name in METALS:
        drawing = db.Region()
        pin_region = db.Region()
        if name in layers:
            for purpose, (number, datatype) in layers[name].items():
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                region = db.Region(cell.begin_shapes_rec(index))
                drawing += region
                if purpose == "pin":
                    pin_region += region
                    for shape in cell.shapes(index).each(db.Shapes.STexts):
                        text = shape.text
                        labels.setdefault(text.string, []).append((name, text.trans.disp))
        metal[name] = drawing.merged()
        pin_shapes[name] = pin_region.merged()

    missing = sorted(set(pins) - set(labels))
    if missing:
        raise LefError(f"{cell_name}: no pin label for {', '.join(missing)}")
    unknown = sorted(set(labels) - set(pins))
    if unknown:
        raise LefError(f"{cell_name}: labels with no pin entry: {', '.join(unknown)}")

    port_regions = {}
    for port, places in labels.items():
        for layer_name, point in places:
            hit = pin_shapes[layer_name].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if hit.is_empty():
                raise LefError(f"{cell_name}: label {port} at {point} is on no {layer_name} pin shape")
            port_regions.setdefault(port, {}).setdefault(layer_name, db.Region())
            port_regions[port][layer_name] += hit

    width = bbox.width() * dbu
    height = bbox.height() * dbu
    lines = HEADER + [
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;" if site else "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
    ]
    if site:
        lines.append(f"  SITE {site} ;")

    for port in sorted(pins):
        direction, use = pins[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name in METALS:
            region = port_regions[port].get(layer_name)
            if region is None:
                continue
            lines.append(f"      LAYER {layer_name} ;")
            for rect in _rects(region, dbu):
                lines.append("        RECT " + " ".join(_um(v) for v in rect) + " ;")
        lines += ["    END", f"  END {port}"]

    pinned = {name: db.Region() for name in METALS}
    for places in port_regions.values():
        for layer_name, region in places.items():
            pinned[layer_name] += region
    obstruction = []
    for layer_name in METALS:
        rest = metal[layer_name] - pinned[layer_name]
        if obstruct and layer_name in obstruct:
            rest = (rest + db.Region(obstruct[layer_name])).merged()
        rects = _rects(rest, dbu)
        if rects:
            obstruction.append(f"    LAYER {layer_name} ;")
            obstruction += ["      RECT " + " ".join(_um(v) for v in rect) + " ;" for rect in rects]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
