import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

CELL = "rules_probe"


def box(layer, x1, y1, x2, y2):
    return gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1])


def write(path, shapes, cell=CELL, children=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    top.add(*shapes)
    for name, child_shapes, origin in children:
        child = library.new_cell(name)
        child.add(*child_shapes)
        top.add(gdstk.Reference(child, origin))
    library.write_gds(str(path))
    return path


# LU.b
def n_plus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def strip_and_tie(path, gap):
    """N+ strip from x = 0 to 15 and a tie whose near edge is gap from the strip's far end."""
    return write(path, n_plus(0, 0, 15, 0.5) + tie(gap, 0, gap + 1, 0.5))


def long_strip_beside_tie(path):
    """60 um strip touching a tie's reach at x = 41 and beyond."""
    return write(path, n_plus(0, 0, 60, 0.5) + tie(61, 0, 62, 0.5))


def diagonal_tie(path, offset):
    """0.3 um N+ square at the origin, tie corner at (offset, offset)."""
    return write(path, n_plus(0, 0, 0.3, 0.3) + tie(offset, offset, offset + 1, offset + 1))


def n_plus_in_nwell(path):
    return write(path, n_plus(0, 0, 5, 5) + [box(NWELL, -1, -1, 6, 6)])


def n_plus_without_tie(path):
    return write(path, n_plus(0, 0, 5, 5))


def tie_inside_nwell(path):
    """The only P+ lies in an NWell, so it is no substrate tie."""
    return write(path, n_plus(0, 0, 2, 2) + tie(7, 0, 9, 2) + [box(NWELL, 6, -1, 10, 3)])


def ring(layer, outer, inner):
    return gdstk.boolean(gdstk.rectangle((-outer, -outer), (outer, outer)),
                         gdstk.rectangle((-inner, -inner), (inner, inner)), "not",
                         layer=layer[0], datatype=layer[1])


def tie_ring(path, inner):
    """2 um N+ square centred in a 5 um wide tie ring whose hole is inner across."""
    half = inner / 2
    shapes = ring(ACTIV, half + 5, half) + ring(PSD, half + 5.2, half - 0.2)
    return write(path, shapes + n_plus(-1, -1, 1, 1))


def tie_in_child_cell(path, gap):
    """strip_and_tie with the tie drawn at the origin of a child placed at (gap, 0)."""
    return write(path, n_plus(0, 0, 15, 0.5), children=[("tie_cell", tie(0, 0, 1, 0.5), (gap, 0))])


# WIDE-METAL SPACING
def line_and_neighbour(path, side, width=0.5, gap=0.21, run=5.0, layer=METAL1,
                       neighbour_width=0.2, wide_length=None, wide_excluded=False):
    """A wide line along y (or x) and a narrow neighbour at gap on one side, overlapping by run."""
    length = wide_length or run + 4
    shapes = [box(layer, 0, 0, width, length)]
    y1 = (length - run) / 2
    if side == "right":
        shapes.append(box(layer, width + gap, y1, width + gap + neighbour_width, y1 + run))
    elif side == "left":
        shapes.append(box(layer, -gap - neighbour_width, y1, -gap, y1 + run))
    if side in ("above", "below"):
        shapes = [box(layer, 0, 0, length, width)]
        if side == "above":
            shapes.append(box(layer, y1, width + gap, y1 + run, width + gap + neighbour_width))
        else:
            shapes.append(box(layer, y1, -gap - neighbour_width, y1 + run, -gap))
    if wide_excluded:
        shapes.append(box(IND, -1, -1, width + 1, length + 1))
    return write(path, shapes)


def two_wide_lines(path, gap):
    return write(path, [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.5 + gap, 0, 1.0 + gap, 5)])


def notch(path, gap):
    """One U-shaped Metal1 polygon whose wide arms face each other across gap."""
    return write(path, [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.5 + gap, 0, 1.0 + gap, 5),
                        box(METAL1, 0, -0.5, 1.0 + gap, 0)])


def shielded_neighbour(path):
    """A wide line, a 0.2 um line at 0.21 um with a 0.6 um run, and a long line behind it."""
    return write(path, [box(METAL3, 0, 0, 11, 20), box(METAL3, 11.21, 9.7, 11.41, 10.3),
                        box(METAL3, 11.59, 0, 11.79, 20)])


def slanted_metal(path):
    shapes = [box(METAL1, 0, 0, 1, 5),
              gdstk.Polygon([(3, 0), (4, 0), (5, 5), (4, 5)], layer=METAL1[0], datatype=METAL1[1])]
    return write(path, shapes)


def clean_block(path):
    shapes = n_plus(0, 0, 10, 2) + tie(12, 0, 13, 2)
    shapes += [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.72, 0, 0.92, 5)]
    shapes += [box(TOPMETAL2, 0, 20, 6, 80), box(TOPMETAL2, 11, 20, 13, 80)]
    return write(path, shapes)


# BROKEN INPUTS
def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def two_tops(path):
    library = gdstk.Library()
    for name in ("first", "second"):
        library.new_cell(name).add(box(METAL1, 0, 0, 1, 1))
    library.write_gds(str(path))
    return path
