# Shapes on klayout.db

import klayout.db as db

GRID_NM = 5


def check_snap(value, step):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{value!r} is not a length in integer nm")
    if isinstance(step, bool) or not isinstance(step, int) or step <= 0 or step % GRID_NM:
        raise ValueError(f"step = {step!r} is not a positive multiple of the {GRID_NM} nm grid")


def snap_down(value, step=GRID_NM):
    """The largest multiple of step in nm at or below value."""
    check_snap(value, step)
    return value - value % step


def snap_up(value, step=GRID_NM):
    """The smallest multiple of step in nm at or above value."""
    check_snap(value, step)
    return value + (-value) % step


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


class Canvas:
    """A cell with the kit's layer names; all coordinates in nm."""

    def __init__(self, kit, layout, name):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, spec):
        return self.layout.layer(*spec)

    def rect(self, layer, shape):
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer} shape {shape}")
        self.cell.shapes(self.index(self.kit.layer(layer))).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.index(self.kit.layer(layer))).insert(region)

    def close_gaps(self, layer, space):
        """Merge the shapes of layer in this cell across every gap narrower than space."""
        shapes = self.cell.shapes(self.index(self.kit.layer(layer)))
        half = -(-space // 2)
        closed = db.Region(shapes).sized(half).sized(-half)
        shapes.clear()
        shapes.insert(closed)

    def shapes(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(self.kit.layer(layer))))

    def place(self, child, dx=0, dy=0):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(int(dx), int(dy))))

    def port(self, name, metal, shape):
        """Label a port in this cell: the metal, a pin shape over it and a text at its centre."""
        self.rect(metal, shape)
        self.cell.shapes(self.index(self.kit.pins[metal])).insert(shape)
        centre = shape.center()
        self.cell.shapes(self.index(self.kit.labels[metal])).insert(db.Text(name, db.Trans(centre.x, centre.y)))

    def bbox(self):
        return self.cell.bbox()


def cut_boxes(kit, cut, area):
    """Cuts of the given kind, as many as fit in area, centred on it."""
    size, space = kit.rule(cut.size), kit.rule(cut.space)

    def count(length, gap):
        return max(0, (length + gap) // (size + gap))

    nx, ny = count(area.width(), space), count(area.height(), space)
    gap_x = gap_y = space
    if cut.array_limit and nx > cut.array_limit and ny > cut.array_limit:
        gap_x = kit.rule(cut.array_space)
        nx = count(area.width(), gap_x)
    if nx == 0 or ny == 0:
        return []
    x0 = area.left + snap_down((area.width() - nx * size - (nx - 1) * gap_x) // 2)
    y0 = area.bottom + snap_down((area.height() - ny * size - (ny - 1) * gap_y) // 2)
    return [box(x0 + i * (size + gap_x), y0 + j * (size + gap_y), x0 + i * (size + gap_x) + size, y0 + j * (size + gap_y) + size)
            for i in range(nx) for j in range(ny)]


def cut_area(kit, cut, conductor):
    """The part of a conductor box where cuts may sit: endcap enclosure along its length, plain enclosure across."""
    inner = max(kit.rule(cut.below_enclosure), kit.rule(cut.above_enclosure))
    end = max(kit.rule(cut.below_endcap), kit.rule(cut.above_endcap))
    ex, ey = (end, inner) if conductor.width() >= conductor.height() else (inner, end)
    return box(conductor.left + ex, conductor.bottom + ey, conductor.right - ex, conductor.top - ey)


def stack(canvas, conductor, below, above, require=True):
    """Join conductor box on layer below to the same box on layer above, drawing every layer between."""
    kit = canvas.kit
    route = kit.route(below, above)
    if below in kit.conductors:
        canvas.rect(below, conductor)
    for step in route:
        cuts = cut_boxes(kit, step, cut_area(kit, step, conductor))
        if require and not cuts:
            raise ValueError(f"a {step.layer} does not fit in {conductor.width() / 1000:g} x {conductor.height() / 1000:g} um")
        for cut in cuts:
            canvas.rect(step.layer, cut)
        if step.above != above:
            canvas.rect(step.above, conductor)
    canvas.rect(above, conductor)
    return conductor


def least_width(kit, below, above, side="below_enclosure", other="above_enclosure"):
    """The narrowest conductor box that stack can join from below to above."""
    widths = [kit.rule(f"{layer}_width") for layer in (below, above) if f"{layer}_width" in kit.rules]
    for step in kit.route(below, above):
        enclosure = max(kit.rule(getattr(step, side)), kit.rule(getattr(step, other)))
        widths.append(kit.rule(step.size) + 2 * enclosure)
    return max(widths, default=0)


def least_length(kit, below, above):
    """The shortest conductor box, along its length, that stack can join from below to above."""
    return least_width(kit, below, above, "below_endcap", "above_endcap")
