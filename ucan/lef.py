import os
import tempfile
from decimal import Decimal
from pathlib import Path

import klayout.db as db

POWER_PINS = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# Vias and upper metals, which a row cell's LEF cannot carry. Via1 joins Metal1 to Metal2, whose
# shapes the LEF carries, so it may stand inside a cell without being written.
OTHER_CONDUCTORS = ("Via1", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
INNER_VIAS = ("Via1",)


# GEOMETRY

def _region(cell, rules, name):
    number, datatype = rules.layer(name)
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(cell, rules, layer="Metal1_text"):
    number, datatype = rules.layer(layer)
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted((text.string, text.position().x, text.position().y) for text in texts.each())


def _rectangles(polygon):
    """Non-overlapping rectangles (left, bottom, right, top) that tile a Manhattan polygon."""
    vertical = []
    for edge in polygon.each_edge():
        if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y:
            vertical.append((edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
    levels = sorted({y for _, low, high in vertical for y in (low, high)})

    # Horizontal slabs, stacked while the x extent stays the same
    rectangles = []
    open_spans = {}
    for bottom, top in zip(levels, levels[1:]):
        crossings = sorted(x for x, low, high in vertical if low <= bottom and top <= high)
        if len(crossings) % 2:
            raise ValueError(f"polygon {polygon} cannot be cut into rectangles")
        spans = []
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if left == right:
                continue
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))
        for span in sorted(set(open_spans) - set(spans)):
            rectangles.append((span[0], open_spans.pop(span), span[1], bottom))
        for span in spans:
            open_spans.setdefault(span, bottom)
    for span, bottom in open_spans.items():
        rectangles.append((span[0], bottom, span[1], levels[-1]))

    return sorted(rectangles, key=lambda r: (r[1], r[0], r[3], r[2]))


def _check_manhattan(cell, region, layer_name, um):
    for polygon in region.each():
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise ValueError(
                f"{cell.name}: {layer_name} polygon at ({um(box.left)}, {um(box.bottom)}) "
                f"is not Manhattan"
            )


def _check_layers(cell, rules):
    allowed = {rules.layer(name) for name in ("Metal1", "Metal1_pin", "Metal1_text", "Metal2", "Metal2_pin",
                                              "Metal2_text") + INNER_VIAS}
    conductors = {number for number, _ in allowed} | {rules.layer(name)[0] for name in OTHER_CONDUCTORS}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in conductors or (info.layer, info.datatype) in allowed:
            continue
        if not cell.begin_shapes_rec(index).at_end():
            raise ValueError(
                f"{cell.name}: layer {info.layer}/{info.datatype} holds shapes, but only "
                f"Metal1 and Metal2, joined by Via1, can be written to the LEF"
            )


def _outline(cell, rules, um):
    boundary = _region(cell, rules, "prBoundary")
    if boundary.count() != 1:
        raise ValueError(
            f"{cell.name}: expected exactly one prBoundary shape, found {boundary.count()}"
        )
    polygon = next(iter(boundary.each()))
    if not polygon.is_box():
        raise ValueError(f"{cell.name}: the prBoundary shape is not a rectangle")
    box = polygon.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(
            f"{cell.name}: the prBoundary starts at ({um(box.left)}, {um(box.bottom)}), "
            f"not at the origin"
        )
    return box


# LEF TEXT

def _format_um(dbu):
    step = Decimal(repr(dbu))

    def um(value):
        text = format((Decimal(value) * step).normalize(), "f")
        return "0" if text == "-0" else text

    return um


def _rect_lines(rectangles, indent, um):
    return [
        f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;"
        for left, bottom, right, top in rectangles
    ]


def lef_text(cell, rules, directions, site="CoreSite", order=None, antenna=None):
    """The LEF of one cell, as a library file holding that one macro.

    Pins follow `order` (the schematic's port order) where given, else signals by name and then
    the supplies. `antenna` maps a pin to ("gate", um2) or ("diff", um2).
    """
    layout = cell.layout()
    um = _format_um(layout.dbu)
    name = cell.name

    # Directions
    for pin, direction in directions.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{name}: pin {pin} has direction {direction!r}, not one of {DIRECTIONS}")
        if pin in POWER_PINS and direction != "INOUT":
            raise ValueError(f"{name}: supply pin {pin} must be INOUT, not {direction}")

    # Layers
    outline = _outline(cell, rules, um)
    _check_layers(cell, rules)
    metal1 = _region(cell, rules, "Metal1")
    pins = _region(cell, rules, "Metal1_pin")
    metal2 = _region(cell, rules, "Metal2")
    for layer_name, region in (("Metal1", metal1), ("Metal1_pin", pins), ("Metal2", metal2)):
        _check_manhattan(cell, region, layer_name, um)

    uncovered = pins - metal1
    if not uncovered.is_empty():
        box = uncovered.bbox()
        raise ValueError(
            f"{name}: Metal1 pin shape at ({um(box.left)}, {um(box.bottom)}) "
            f"is not covered by Metal1 drawing"
        )

    # Labels to merged Metal1 pieces
    pieces = list(metal1.merged().each())
    names_on_piece = [set() for _ in pieces]
    for label, x, y in _labels(cell, rules):
        point = db.Point(x, y)
        hits = [i for i, polygon in enumerate(pieces) if polygon.inside(point)]
        if not hits:
            raise ValueError(f"{name}: label {label} at ({um(x)}, {um(y)}) is on no Metal1")
        for i in hits:
            names_on_piece[i].add(label)

    ports = {}
    obstructions = []
    for polygon, labels in zip(pieces, names_on_piece):
        piece_pins = pins & db.Region(polygon)
        box = polygon.bbox()
        where = f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"
        if len(labels) > 1:
            raise ValueError(f"{name}: labels {', '.join(sorted(labels))} are shorted on Metal1 {where}")
        if not labels:
            if not piece_pins.is_empty():
                raise ValueError(f"{name}: Metal1 {where} has a pin shape but no label")
            obstructions.extend(_rectangles(polygon))
            continue
        label = labels.pop()
        if label not in directions and label not in POWER_PINS:
            raise ValueError(f"{name}: label {label} has no pin direction")
        if piece_pins.is_empty():
            raise ValueError(f"{name}: Metal1 {where} of pin {label} has no pin shape")
        ports.setdefault(label, []).append(_rectangles(polygon))

    missing = sorted((set(directions) | set(POWER_PINS)) - set(ports))
    if missing:
        raise ValueError(f"{name}: no Metal1 label for pin {', '.join(missing)}")

    # Metal2 pieces that carry a pin shape and its label join that pin's port; the rest are OBS
    metal2_pins = _region(cell, rules, "Metal2_pin")
    uncovered = metal2_pins - metal2
    if not uncovered.is_empty():
        box = uncovered.bbox()
        raise ValueError(f"{name}: Metal2 pin shape at ({um(box.left)}, {um(box.bottom)}) is not covered by "
                         f"Metal2 drawing")
    metal2_ports, metal2_obstructions = {}, []
    metal2_labels = _labels(cell, rules, "Metal2_text")
    metal2_pieces = list(metal2.merged().each())
    for polygon in metal2_pieces:
        labels = {label for label, x, y in metal2_labels if polygon.inside(db.Point(x, y))}
        box = polygon.bbox()
        where = f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"
        has_pin = not (metal2_pins & db.Region(polygon)).is_empty()
        if len(labels) > 1:
            raise ValueError(f"{name}: labels {', '.join(sorted(labels))} are shorted on Metal2 {where}")
        if not labels:
            if has_pin:
                raise ValueError(f"{name}: Metal2 {where} has a pin shape but no label")
            metal2_obstructions.extend(_rectangles(polygon))
            continue
        label = labels.pop()
        if label not in ports or label in POWER_PINS:
            raise ValueError(f"{name}: Metal2 label {label} names no signal pin with a Metal1 port")
        if not has_pin:
            raise ValueError(f"{name}: Metal2 {where} of pin {label} has no pin shape")
        metal2_ports.setdefault(label, []).extend(_rectangles(polygon))
    stray = [label for label, x, y in metal2_labels
             if not any(polygon.inside(db.Point(x, y)) for polygon in metal2_pieces)]
    if stray:
        raise ValueError(f"{name}: Metal2 label {stray[0]} is on no Metal2")

    # Macro
    lines = [
        f"# Generated by cells/{name}/{name}.py from the layout it draws; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    if order:
        if sorted(order) != sorted(ports):
            raise ValueError(f"{name}: port order {' '.join(order)} does not name exactly the pins {' '.join(sorted(ports))}")
        sequence = list(order)
    else:
        sequence = sorted(pin for pin in ports if pin not in POWER_PINS) + list(POWER_PINS)
    for pin in sequence:
        lines.append(f"  PIN {pin}")
        if pin in POWER_PINS:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER_PINS[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[pin]} ;", "    USE SIGNAL ;"]
            kind, area = (antenna or {}).get(pin, (None, 0))
            if kind == "gate":
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area:.4f} LAYER Metal1 ;"]
            elif kind == "diff":
                lines.append(f"    ANTENNADIFFAREA {area:.4f} LAYER Metal1 ;")
            elif kind is not None:
                raise ValueError(f"{name}: antenna kind {kind!r} of pin {pin} is neither gate nor diff")
        for number, rectangles in enumerate(sorted(ports[pin])):
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += _rect_lines(rectangles, "        ", um)
            # A pin's Metal2 joins its Metal1 through Via1, so it belongs to the same port
            if number == 0 and pin in metal2_ports:
                lines.append("      LAYER Metal2 ;")
                lines += _rect_lines(sorted(metal2_ports[pin], key=lambda r: (r[1], r[0], r[3], r[2])),
                                     "        ", um)
            lines.append("    END")
        lines.append(f"  END {pin}")

    metal2_rectangles = sorted(metal2_obstructions, key=lambda r: (r[1], r[0], r[3], r[2]))
    obstructions.sort(key=lambda r: (r[1], r[0], r[3], r[2]))
    if obstructions or metal2_rectangles:
        lines.append("  OBS")
        if obstructions:
            lines.append("    LAYER Metal1 ;")
            lines += _rect_lines(obstructions, "      ", um)
        if metal2_rectangles:
            lines.append("    LAYER Metal2 ;")
            lines += _rect_lines(metal2_rectangles, "      ", um)
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, path, rules, directions, site="CoreSite", order=None, antenna=None):
    """Write the cell's LEF, replacing the file only once the whole text is ready."""
    text = lef_text(cell, rules, directions, site, order, antenna)
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
