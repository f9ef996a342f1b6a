# Damaged layout copies for the layout check

import shutil
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
METAL1 = (8, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
PIN_TEXTS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25))

# PCell names of the unit instances
TRANSISTORS = ("nmos", "pmos")
CAPACITORS = ("cmim",)
RESISTORS = ("rppd",)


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


def device_rows(layout, top, cells=TRANSISTORS):
    """Unit instances of the top cell (transistors unless cells names other PCells) as rows of
    increasing x, bottom row first."""
    rows = {}
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] in cells:
            rows.setdefault(instance.trans.disp.y, []).append(instance)
    return [sorted(rows[y], key=lambda i: i.trans.disp.x) for y in sorted(rows)]


def move_unit(source, target, row, column, dx_nm, cells=TRANSISTORS):
    """Move one unit instance along x by dx_nm."""
    layout, top = load(source)
    instance = device_rows(layout, top, cells)[row][column]
    instance.transform(db.Trans(dx_nm, 0))
    return save(layout, target)


def delete_unit(source, target, row, column, cells=TRANSISTORS):
    layout, top = load(source)
    device_rows(layout, top, cells)[row][column].delete()
    return save(layout, target)


def delete_all_units(source, target, cells=TRANSISTORS):
    layout, top = load(source)
    rows = device_rows(layout, top, cells)
    if not rows:
        raise ValueError(f"{source} has no instances of {', '.join(cells)}")
    for row in rows:
        for instance in row:
            instance.delete()
    return save(layout, target)


def add_box(source, target, spec, box):
    """A copy with one more box on layer spec of the top cell."""
    layout, top = load(source)
    top.shapes(layout.layer(*spec)).insert(box)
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


def clear_guard_ring(source, target):
    """Clear the top cell's own Activ and pSD, as the planted fault does to a ring."""
    layout, top = load(source)
    for spec in (ACTIV, PSD):
        top.shapes(layout.layer(*spec)).clear()
    return save(layout, target)


def delete_ring(source, target, ring_index):
    """Remove one ring's diffusion, leaving its pSD and Metal1."""
    layout, top = load(source)
    outline, hole = rings(layout, top)[ring_index]
    _edit_activ(layout, top, lambda drawn: drawn - (db.Region(outline) - db.Region(hole)))
    return save(layout, target)


def _texts(layout, top, specs=PIN_TEXTS):
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                yield index, shape


def rename_label(source, target, old, new, specs=PIN_TEXTS):
    layout, top = load(source)
    hits = [shape for _, shape in _texts(layout, top, specs) if shape.text_string == old]
    if not hits:
        raise ValueError(f"{source} has no label {old} on {specs}")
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


def count_capacitors(path):
    """MIM units, and dummy units: MIM under a TopMetal1 island that drops a TopVia1 onto Metal5."""
    layout, top = load(path)
    mim = region(layout, top, MIM).merged()
    islands = region(layout, top, TOPMETAL1).merged().interacting(region(layout, top, TOPVIA1) - mim)
    return mim.count(), mim.inside(islands).count()


def count_resistors(path):
    """Resistor bodies, and dummy bodies: those whose both ends meet the Metal1 that carries the VSS text."""
    layout, top = load(path)
    bodies = (region(layout, top, POLYRES) & region(layout, top, SALBLOCK) & region(layout, top, PSD)).merged()
    vss = [text for _, text in _texts(layout, top, ((8, 25),)) if text.text_string == "VSS"]
    if len(vss) != 1:
        raise ValueError(f"{path} has {len(vss)} VSS texts on Metal1")
    point = vss[0].text_pos
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    sheet = region(layout, top, METAL1).merged().interacting(spot)

    # the PCell's pads lie 130 nm past the body ends
    dummies = 0
    for body in bodies.each():
        ends = db.Region(body).sized(0, 200, 2) - db.Region(body)
        dummies += ends.interacting(sheet).count() == 2
    return bodies.count(), dummies


def keep_one_unit(source, target, cells=CAPACITORS):
    """Delete every unit instance but the first, so its PCell variant is placed only once."""
    layout, top = load(source)
    rows = device_rows(layout, top, cells)
    for row_index, row in enumerate(rows):
        for column, instance in enumerate(row):
            if row_index or column:
                instance.delete()
    return save(layout, target)
