import argparse
import math
import os
import sys
import tempfile
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

# OpenBLAS starts a thread per core when numpy loads, and nothing here uses it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import gdstk  # noqa: E402
import numpy as np  # noqa: E402

# LAYERS (SG13G2 KLayout deck, layers_def)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH = 20.0  # LU_b
DIGISUB_RIM = 0.001  # the deck cuts a 1 nm rim of DigiSub out of PWell


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    space: float
    width: float
    run: float
    exclude: tuple | None = None


# WIDE-METAL SPACING (M1_e/f, Mn_e/f, TM2_bR of the deck's rule table)
WIDE_RULES = [
    WideRule("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    *[WideRule(f"M{n}.e", f"Metal{n}", layer, 0.24, 0.39, 1.0)
      for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    *[WideRule(f"M{n}.f", f"Metal{n}", layer, 0.6, 10.0, 10.0)
      for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0, exclude=IND),
]


class Unmeasurable(Exception):
    pass


@dataclass
class Layout:
    cell: str
    dbu: float
    shapes: dict
    extent: tuple | None
    regions: dict = field(default_factory=dict)


@dataclass
class Violation:
    rule: str
    text: str


# READING
@contextmanager
def gdstk_errors(action):
    # gdstk reports some failures only on stderr, for example a hole that it
    # cannot link, which it then drops from the result. Catch the stream so
    # that such a result fails instead of being measured.
    sys.stderr.flush()
    saved = os.dup(2)
    with tempfile.TemporaryFile() as log:
        os.dup2(log.fileno(), 2)
        try:
            yield
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        log.seek(0)
        message = log.read().decode(errors="replace").strip()
    if message:
        raise Unmeasurable(f"gdstk failed while {action}: {' '.join(message.split())}")


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise Unmeasurable(f"no GDS at {path}")
    try:
        with gdstk_errors(f"reading {path}"):
            library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise Unmeasurable(f"cannot read {path} as GDS ({error})") from error
    dbu = library.precision / library.unit
    if not dbu > 0:
        raise Unmeasurable(f"{path} has no usable database unit")

    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise Unmeasurable(f"{path} has no cell {cell_name}")
        top = cells[0]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise Unmeasurable(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    if not isinstance(top, gdstk.Cell):
        raise Unmeasurable(f"{top.name} is a raw cell that gdstk cannot flatten")

    shapes = {}
    low = np.array([np.inf, np.inf])
    high = -low
    for polygon in top.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        points = np.rint(polygon.points / dbu).astype(np.int64)
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(points)
        low = np.minimum(low, points.min(axis=0))
        high = np.maximum(high, points.max(axis=0))
    extent = tuple(int(value) for value in (*low, *high)) if shapes else None
    return Layout(top.name, dbu, shapes, extent)


# MANHATTAN REGIONS
# A region is an (n, 4) array of disjoint rectangles x1, y1, x2, y2 in database
# units, built by an exact scanline, so holes and guard rings need no special care.
NO_RECTANGLES = np.zeros((0, 4), dtype=np.int64)
NO_EDGES = np.zeros((0, 4), dtype=np.int64)


def polygon_edges(polygons, name, dbu):
    edges = []
    for points in polygons:
        following = np.roll(points, -1, axis=0)
        slanted = (points[:, 0] != following[:, 0]) & (points[:, 1] != following[:, 1])
        if slanted.any():
            x, y = points[np.argmax(slanted)] * dbu
            raise Unmeasurable(f"{name} has a non-Manhattan edge at ({x:.3f}, {y:.3f})")
        x, y = points[:, 0], points[:, 1]
        if (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() < 0:
            points, following = following[::-1], points[::-1]
        # counter-clockwise, so a downward edge is a left side
        vertical = (points[:, 0] == following[:, 0]) & (points[:, 1] != following[:, 1])
        start, end = points[vertical], following[vertical]
        edges.append(np.column_stack([start[:, 0], np.minimum(start[:, 1], end[:, 1]),
                                      np.maximum(start[:, 1], end[:, 1]),
                                      np.where(end[:, 1] < start[:, 1], 1, -1)]))
    return np.concatenate(edges) if edges else NO_EDGES


def rectangle_edges(rectangles):
    r = rectangles
    return np.concatenate([np.column_stack([r[:, 0], r[:, 1], r[:, 3], np.ones(len(r), np.int64)]),
                           np.column_stack([r[:, 2], r[:, 1], r[:, 3], -np.ones(len(r), np.int64)])])


def sweep(operands, rule):
    present = [edges for edges in operands if len(edges)]
    if not present:
        return
    ys = np.unique(np.concatenate([edges[:, 1:3].ravel() for edges in present]))
    xs = np.unique(np.concatenate([edges[:, 0] for edges in present]))
    prepared = []
    for edges in operands:
        edges = edges[np.argsort(edges[:, 0], kind="stable")]
        prepared.append((edges[:, 3], np.searchsorted(ys, edges[:, 1]), np.searchsorted(ys, edges[:, 2]),
                         np.searchsorted(edges[:, 0], xs, side="left"),
                         np.searchsorted(edges[:, 0], xs, side="right")))
    counts = np.zeros((len(operands), len(ys)), dtype=np.int64)
    for i in range(len(xs) - 1):
        for k, (sense, low, high, first, last) in enumerate(prepared):
            a, b = first[i], last[i]
            if a < b:
                change = np.zeros(len(ys) + 1, dtype=np.int64)
                np.add.at(change, low[a:b], sense[a:b])
                np.add.at(change, high[a:b], -sense[a:b])
                counts[k] += np.cumsum(change)[:-1]
        yield int(xs[i]), int(xs[i + 1]), rule(counts[:, :-1] > 0), ys


def combine(operands, rule):
    slabs = []
    for x1, x2, mask, ys in sweep(operands, rule):
        step = np.diff(mask.astype(np.int8), prepend=0, append=0)
        starts = ys[np.flatnonzero(step == 1)]
        if len(starts):
            ends = ys[np.flatnonzero(step == -1)]
            slabs.append(np.column_stack([np.full(len(starts), x1), starts, np.full(len(starts), x2), ends]))
    if not slabs:
        return NO_RECTANGLES
    pieces = np.concatenate(slabs)

    # join slabs that continue the same interval
    pieces = pieces[np.lexsort((pieces[:, 0], pieces[:, 3], pieces[:, 1]))]
    follows = np.zeros(len(pieces), dtype=bool)
    follows[1:] = ((pieces[1:, 1] == pieces[:-1, 1]) & (pieces[1:, 3] == pieces[:-1, 3])
                   & (pieces[1:, 0] == pieces[:-1, 2]))
    starts = np.flatnonzero(~follows)
    ends = np.append(starts[1:], len(pieces)) - 1
    return np.column_stack([pieces[starts, 0], pieces[starts, 1], pieces[ends, 2], pieces[starts, 3]])


def region(polygons, name, dbu):
    return combine([polygon_edges(polygons, name, dbu)], lambda c: c[0])


def union(*regions):
    return combine([rectangle_edges(np.concatenate(regions))], lambda c: c[0])


def intersection(first, second):
    return combine([rectangle_edges(first), rectangle_edges(second)], lambda c: c[0] & c[1])


def difference(first, second):
    return combine([rectangle_edges(first), rectangle_edges(second)], lambda c: c[0] & ~c[1])


def bounding(rectangles, margin=0):
    return np.array([[rectangles[:, 0].min() - margin, rectangles[:, 1].min() - margin,
                       rectangles[:, 2].max() + margin, rectangles[:, 3].max() + margin]])


def grow(rectangles, distance):
    if not len(rectangles):
        return NO_RECTANGLES
    return union(rectangles + np.array([-distance, -distance, distance, distance]))


def shrink(rectangles, distance):
    if not len(rectangles):
        return NO_RECTANGLES
    outside = difference(bounding(rectangles, distance + 1), rectangles)
    return difference(bounding(rectangles), grow(outside, distance))


def open_region(rectangles, width):
    # Growing back by half the width keeps the parts wider than width exactly.
    half = width // 2
    if 2 * half != width:
        raise Unmeasurable(f"width {width} is odd in database units")
    return grow(shrink(rectangles, half), half)


def area(rectangles):
    return int(((rectangles[:, 2] - rectangles[:, 0]) * (rectangles[:, 3] - rectangles[:, 1])).sum())


# LU.b
def rounded_rectangle(rectangle, radius, dbu):
    # Arc points lie on the circle, so a chord cuts inside it by at most a
    # quarter of a database unit.
    points = max(4, math.ceil(math.pi / 2 / math.acos(1 - dbu / 4 / radius)))
    x1, y1, x2, y2 = rectangle * dbu
    outline = []
    for (cx, cy), start in (((x2, y1), -90), ((x2, y2), 0), ((x1, y2), 90), ((x1, y1), 180)):
        angles = np.radians(start + np.linspace(0, 90, points + 1))
        outline.append(np.column_stack([cx + radius * np.cos(angles), cy + radius * np.sin(angles)]))
    return np.concatenate(outline)


def distance_to_rectangles(points, rectangles):
    dx = np.maximum(np.maximum(rectangles[None, :, 0] - points[:, None, 0], 0),
                    points[:, None, 0] - rectangles[None, :, 2])
    dy = np.maximum(np.maximum(rectangles[None, :, 1] - points[:, None, 1], 0),
                    points[:, None, 1] - rectangles[None, :, 3])
    return np.hypot(dx, dy).min(axis=1)


def groups(boxes, tolerance):
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, (x1, y1, x2, y2) in enumerate(boxes):
        touching = np.flatnonzero((boxes[:, 0] <= x2 + tolerance) & (boxes[:, 2] >= x1 - tolerance)
                                  & (boxes[:, 1] <= y2 + tolerance) & (boxes[:, 3] >= y1 - tolerance))
        for j in touching:
            parent[root(int(j))] = root(i)
    clusters = {}
    for i in range(len(boxes)):
        clusters.setdefault(root(i), []).append(i)
    return list(clusters.values())


def check_latchup(layout):
    dbu = layout.dbu
    if layout.extent is None:
        raise Unmeasurable("the cell holds no shapes")

    def drawn(key, name):
        return region(layout.shapes.get(key, []), name, dbu)

    chip = np.array([layout.extent], dtype=np.int64)
    activ = drawn(ACTIV, "Activ")
    psd = drawn(PSD, "pSD")
    nsd_block = drawn(NSD_BLOCK, "nSD block")
    nwell = drawn(NWELL, "NWell")
    pwell_block = drawn(PWELL_BLOCK, "PWell block")
    digisub = drawn(DIGISUB, "DigiSub")

    # derivations as in the deck's common section
    rim = round(DIGISUB_RIM / dbu)
    digisub_rim = difference(digisub, shrink(digisub, rim)) if len(digisub) else NO_RECTANGLES
    pwell = difference(chip, union(pwell_block, nwell, digisub_rim, NO_RECTANGLES))
    nactiv = difference(activ, union(psd, nsd_block, NO_RECTANGLES))
    nact_fet = intersection(nactiv, pwell)
    ptap = intersection(intersection(activ, psd), pwell)

    reach = round(TIE_REACH / dbu)
    halos = [rounded_rectangle(tie, TIE_REACH, dbu) for tie in ptap]
    halo_boxes = ptap + np.array([-reach, -reach, reach, reach]) if len(ptap) else NO_RECTANGLES
    pieces = []
    for rectangle in nact_fet:
        x1, y1, x2, y2 = rectangle
        near = np.flatnonzero((halo_boxes[:, 0] < x2) & (halo_boxes[:, 2] > x1)
                              & (halo_boxes[:, 1] < y2) & (halo_boxes[:, 3] > y1))
        outline = gdstk.rectangle((x1 * dbu, y1 * dbu), (x2 * dbu, y2 * dbu))
        if len(near):
            with gdstk_errors("cutting the tie reach out of N+"):
                left = gdstk.boolean(outline, [halos[i] for i in near], "not", precision=dbu / 10)
        else:
            left = [outline]
        # Slivers thinner than two database units are left by the chords of the halo.
        pieces += [piece for piece in left if piece.area() > piece.perimeter() * dbu]

    violations = []
    boxes = np.array([np.concatenate(piece.bounding_box()) for piece in pieces]).reshape(-1, 4)
    for members in groups(boxes, dbu / 2):
        corners = np.concatenate([pieces[i].points for i in members])
        total = sum(pieces[i].area() for i in members)
        px1, py1 = boxes[members, :2].min(axis=0)
        px2, py2 = boxes[members, 2:].max(axis=0)
        if len(ptap):
            farthest = distance_to_rectangles(corners / dbu, ptap).max() * dbu
            detail = f"farthest corner {farthest:.3f} um from a tie"
        else:
            detail = "no tie in the cell"
        violations.append(Violation("LU.b", (
            f"LU.b violation: N+ area at ({(px1 + px2) / 2:.3f}, {(py1 + py2) / 2:.3f}) lies beyond "
            f"{TIE_REACH:g} um of a tie, area {total:.4f} um2, {detail}, "
            f"box ({px1:.3f}, {py1:.3f}) to ({px2:.3f}, {py2:.3f})")))
    detail = (f"{area(nact_fet) * dbu ** 2:.1f} um2 of N+ outside NWell, "
              f"{area(ptap) * dbu ** 2:.1f} um2 of ties")
    return violations, detail


# EDGES
# Each transform turns one facing direction into +x, and its inverse maps a
# found gap back.
TRANSFORMS = [
    (lambda r: r, lambda r: r),
    (lambda r: np.column_stack([-r[:, 2], r[:, 1], -r[:, 0], r[:, 3]]),
     lambda r: np.column_stack([-r[:, 2], r[:, 1], -r[:, 0], r[:, 3]])),
    (lambda r: r[:, [1, 0, 3, 2]], lambda r: r[:, [1, 0, 3, 2]]),
    (lambda r: np.column_stack([-r[:, 3], r[:, 0], -r[:, 1], r[:, 2]]),
     lambda r: np.column_stack([r[:, 1], -r[:, 2], r[:, 3], -r[:, 0]])),
]


def merged(intervals):
    result = []
    for low, high in sorted(intervals):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def intersect(first, second):
    result = []
    i = j = 0
    while i < len(first) and j < len(second):
        low = max(first[i][0], second[j][0])
        high = min(first[i][1], second[j][1])
        if low < high:
            result.append((low, high))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return result


def subtract(intervals, cut):
    result = []
    j = 0
    for low, high in intervals:
        while j < len(cut) and cut[j][1] <= low:
            j += 1
        k = j
        while k < len(cut) and cut[k][0] < high:
            if cut[k][0] > low:
                result.append((low, cut[k][0]))
            low = max(low, cut[k][1])
            k += 1
        if low < high:
            result.append((low, high))
    return result


def sides(rectangles, outward):
    # boundary facing +x or -x, as x -> sorted intervals
    outer, inner = (2, 0) if outward else (0, 2)
    lines = {}
    for x, low, high in rectangles[:, [outer, 1, 3]].tolist():
        lines.setdefault(x, ([], []))[0].append((low, high))
    for x, low, high in rectangles[:, [inner, 1, 3]].tolist():
        if x in lines:
            lines[x][1].append((low, high))
    found = {}
    for x, (edges, covered) in lines.items():
        left = subtract(merged(edges), merged(covered))
        if left:
            found[x] = left
    return found


# WIDE-METAL SPACING
def check_wide(layout, rule):
    dbu = layout.dbu
    if rule.layer not in layout.regions:
        layout.regions[rule.layer] = region(layout.shapes.get(rule.layer, []), rule.layer_name, dbu)
    metal = layout.regions[rule.layer]
    if not len(metal):
        return [], f"no {rule.layer_name}"
    wide_source = metal
    if rule.exclude:
        excluded = region(layout.shapes.get(rule.exclude, []), "IND", dbu)
        wide_source = difference(metal, excluded) if len(excluded) else metal
    wide = open_region(wide_source, round(rule.width / dbu))

    space = round(rule.space / dbu)
    run = round(rule.run / dbu)
    found = {}
    for forward, backward in TRANSFORMS:
        metal_right = sides(forward(metal), True)
        metal_left = sides(forward(metal), False)
        wide_right = sides(forward(wide), True)
        column_x = np.array(sorted(metal_left), dtype=np.int64)
        for x0, intervals in wide_right.items():
            edges = intersect(intervals, metal_right.get(x0, []))
            first = np.searchsorted(column_x, x0, side="right")
            last = np.searchsorted(column_x, x0 + space, side="left")
            for y0, y1 in edges:
                clear = [(y0, y1)]
                for x in column_x[first:last].tolist():
                    facing = [(a, b) for a, b in metal_left[x] if a < y1 and b > y0]
                    for a, b in intersect(clear, facing):
                        if b - a > run:
                            gap = backward(np.array([[x0, a, x, b]], dtype=np.int64))[0]
                            found[tuple(gap.tolist())] = ((x - x0) * dbu, (b - a) * dbu)
                    clear = subtract(clear, facing)
                    if not clear:
                        break

    violations = []
    for gap in sorted(found):
        space_found, length = found[gap]
        x1, y1, x2, y2 = (value * dbu + 0.0 for value in gap)
        violations.append(Violation(rule.name, (
            f"{rule.name} violation: {rule.layer_name} space {space_found:.3f} um < {rule.space:g} um beside "
            f"a line wider than {rule.width:g} um, run {length:.3f} um > {rule.run:g} um, "
            f"gap ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")))
    return violations, f"{area(metal) * dbu ** 2:.1f} um2 of {rule.layer_name}, {area(wide) * dbu ** 2:.1f} um2 wide"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        layout = load(args.gds, args.cell)
    except Unmeasurable as error:
        print(f"ERROR {error}")
        print("rules: NOT MEASURED")
        return 2

    checks = [("LU.b", lambda: check_latchup(layout))]
    checks += [(rule.name, lambda rule=rule: check_wide(layout, rule)) for rule in WIDE_RULES]

    summaries = []
    count = 0
    unmeasured = 0
    for name, check in checks:
        try:
            violations, detail = check()
        except Exception as error:  # a crash is a check that did not run
            unmeasured += 1
            print(f"ERROR {name}: {error}")
            summaries.append(f"{name}: NOT MEASURED ({type(error).__name__})")
            continue
        for violation in violations:
            print(violation.text)
        count += len(violations)
        verdict = f"{len(violations)} violations" if violations else "clean"
        summaries.append(f"{name}: {verdict} ({detail})")

    for line in summaries:
        print(line)
    elapsed = time.monotonic() - started
    if unmeasured:
        print(f"rules: NOT MEASURED ({unmeasured} checks did not run, {count} violations) "
              f"on {layout.cell} in {elapsed:.1f} s")
        return 2
    if count:
        print(f"rules: FAIL ({count} violations) on {layout.cell} in {elapsed:.1f} s")
        return 1
    print(f"rules: PASS on {layout.cell} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
