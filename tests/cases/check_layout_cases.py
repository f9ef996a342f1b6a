# Damaged layout copies for the layout check

import shutil
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
PIN_TEXTS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25))


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def save(layout, path):
    layout.write(str(path))
    return Path(path)


def copy(source, target):
    shutil.copyfile(source, target)
    return Path(target)


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def device_rows(layout, top):
    """Transistor instances of the top cell as rows of increasing x, bottom row first."""
    rows = {}
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] in ("nmos", "pmos"):
            rows.setdefault(instance.trans.disp.y, []).append(instance)
    return [sorted(rows[y], key=lambda i: i.trans.disp.x) for y in sorted(rows)]


def move_unit(source, target, row, column, dx_nm):
    """Move one transistor instance along x by dx_nm."""
    layout, top = load(source)
    instance = device_rows(layout, top)[row][column]
    instance.transform(db.Trans(dx_nm, 0))
    return save(layout, target)


def delete_unit(source, target, row, column):
    layout, top = load(source)
    device_rows(layout, top)[row][column].delete()
    return save(layout, target)


def delete_all_units(source, target):
    layout, top = load(source)
    for row in device_rows(layout, top):
        for instance in row:
            instance.delete()
    return save(layout, target)


def rings(layout, top):
    """Outline and hole of every closed p+ ring, largest hole first."""
    pplus = ((region(layout, top, ACTIV) & region(layout, top, PSD)) - region(layout, top, NWELL)).merged()
    found = []
    for polygon in pplus.each():
        for hole in range(polygon.holes()):
            found.append((db.Polygon(list(polygon.each_point_hull())), db.Polygon(list(polygon.each_point_hole(hole)))))
    return sorted(found, key=lambda ring: -ring[1].area())


def _edit_activ(layout, top, edit):
    """Replace the top cell's own Activ shapes by edit(region of them)."""
    shapes = top.shapes(layout.layer(*ACTIV))
    drawn = db.Region(shapes)
    shapes.clear()
    shapes.insert(edit(drawn))


def cut_ring(source, target, side, ring_index=0, slot_nm=5):
    """Cut a slot slot_nm wide across one side of a ring's Activ, at the middle of that side."""
    layout, top = load(source)
    outline, hole = rings(layout, top)[ring_index]
    outer, inner = outline.bbox(), hole.bbox()
    middle_x = (outer.left + outer.right) // 2
    middle_y = (outer.bottom + outer.top) // 2
    slots = {
        "left": db.Box(outer.left - 10, middle_y, inner.left + 10, middle_y + slot_nm),
        "right": db.Box(inner.right - 10, middle_y, outer.right + 10, middle_y + slot_nm),
        "bottom": db.Box(middle_x, outer.bottom - 10, middle_x + slot_nm, inner.bottom + 10),
        "top": db.Box(middle_x, inner.top - 10, middle_x + slot_nm, outer.top + 10),
    }
    _edit_activ(layout, top, lambda drawn: drawn - db.Region(slots[side]))
    return save(layout, target)


def delete_ring(source, target, ring_index):
    """Remove one ring's diffusion, leaving its pSD and Metal1."""
    layout, top = load(source)
    outline, hole = rings(layout, top)[ring_index]
    _edit_activ(layout, top, lambda drawn: drawn - (db.Region(outline) - db.Region(hole)))
    return save(layout, target)


def _texts(layout, top):
    for spec in PIN_TEXTS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                yield index, shape


def rename_label(source, target, old, new):
    layout, top = load(source)
    hits = [shape for _, shape in _texts(layout, top) if shape.text_string == old]
    if not hits:
        raise ValueError(f"{source} has no label {old}")
    for shape in hits:
        shape.text_string = new
    return save(layout, target)


def delete_label(source, target, name):
    layout, top = load(source)
    hits = [shape for _, shape in _texts(layout, top) if shape.text_string == name]
    if not hits:
        raise ValueError(f"{source} has no label {name}")
    for shape in hits:
        shape.delete()
    return save(layout, target)


def add_label(source, target, name, near):
    """A second label called name at the place of label near."""
    layout, top = load(source)
    index, shape = next((index, shape) for index, shape in _texts(layout, top) if shape.text_string == near)
    top.shapes(index).insert(db.Text(name, shape.text_trans))
    return save(layout, target)


def drop_port(source, target, port):
    """A netlist copy whose .SUBCKT line lacks one port."""
    lines = Path(source).read_text().splitlines()
    inside = False
    for number, line in enumerate(lines):
        if line.upper().startswith(".SUBCKT"):
            inside = True
            continue
        if inside and line.startswith("+"):
            lines[number] = "+ " + " ".join(token for token in line[1:].split() if token != port)
            continue
        inside = False
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


# Second route to the counts

def count_closed_rings(path):
    """Holes of merged Activ & pSD."""
    layout, top = load(path)
    pplus = (region(layout, top, ACTIV) & region(layout, top, PSD)).merged()
    return sum(polygon.holes() for polygon in pplus.each())


def count_dummies(path):
    """Dummy fingers and units: gates and n+ diffusions wholly under one Metal1 sheet."""
    layout, top = load(path)
    metal1 = region(layout, top, METAL1).merged()
    activ = region(layout, top, ACTIV)
    gates = region(layout, top, GATPOLY) & activ
    units = (activ - region(layout, top, PSD)).merged()
    return gates.inside(metal1).count(), units.inside(metal1).count()
