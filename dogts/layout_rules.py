"""Our own measurement of the kit's LU.b and wide-metal spacing rules on a drawn GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db
import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_MAP = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# GDS layer and datatype under the kit's own layer names, checked against its layer map
LAYERS = {
    "Activ.drawing": (1, 0),
    "Cont.drawing": (6, 0),
    "nSD.block": (7, 21),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "pSD.drawing": (14, 0),
    "IND.drawing": (27, 0),
    "Metal3.drawing": (30, 0),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "Metal4.drawing": (50, 0),
    "DigiSub.drawing": (60, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

# SG13G2 Layout Rules, section 7.2 Latch-up
LU_B_UM = 20.0

# LU.b search
DISK_SIDES = 256
DISTANCE_TOLERANCE_UM = 0.002


@dataclass(frozen=True)
class SpacingRule:
    rule: str
    figure: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    excluded: str = ""


def _spacing_rules():
    # SG13G2 Layout Rules, sections 5.16 Metal1, 5.17 Metal(n) and 5.25 TopMetal2
    rules = [SpacingRule("M1.e", "m1_wide_margin_um", "Metal1.drawing", 0.3, 1.0, 0.22),
             SpacingRule("M1.f", "m1_wide10_margin_um", "Metal1.drawing", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        layer = f"Metal{number}.drawing"
        rules.append(SpacingRule(f"M{number}.e", f"m{number}_wide_margin_um", layer, 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"M{number}.f", f"m{number}_wide10_margin_um", layer, 10.0, 10.0, 0.6))
    # a recommended rule in the kit, and not checked inside IND
    rules.append(SpacingRule("TM2.bR", "tm2_wide_margin_um", "TopMetal2.drawing", 5.0, 50.0, 5.0,
                             excluded="IND.drawing"))
    return rules


SPACING_RULES = _spacing_rules()

# a neighbour further than the required space plus this is not looked for
SEARCH_BEYOND_UM = 2.0


class LayoutError(Exception):
    pass


@dataclass
class Result:
    figures: dict
    notes: list
    violated: bool


# layer map

def read_layer_map(path):
    """Kit layer names to their sources (such as 14/0@1) in a KLayout layer properties file."""
    if not os.path.isfile(path):
        raise LayoutError(f"layer map {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise LayoutError(f"layer map {path} is unreadable: {error}") from error

    sources = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        if name and source:
            sources[name] = source
    if not sources:
        raise LayoutError(f"layer map {path} names no layers")
    return sources


def check_layer_map(path):
    sources = read_layer_map(path)
    for name, numbers in LAYERS.items():
        if name not in sources:
            raise LayoutError(f"layer map {path} has no {name}")
        try:
            layer, datatype = sources[name].split("@")[0].split("/")
            found = (int(layer), int(datatype))
        except ValueError as error:
            raise LayoutError(f"layer map {path} gives {name} as {sources[name]!r}") from error
        if found != numbers:
            raise LayoutError(f"layer map {path} puts {name} on {found[0]}/{found[1]}, "
                              f"the rules expect {numbers[0]}/{numbers[1]}")


# layout

class Layout:
    def __init__(self, path, cell_name=None):
        if not os.path.isfile(path):
            raise LayoutError(f"{path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path} is unreadable: {error}") from error

        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise LayoutError(f"{path} has no cell {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise LayoutError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
            self.cell = tops[0]
        if self.cell.bbox().empty():
            raise LayoutError(f"cell {self.cell.name} in {path} is empty")

        self.dbu = self.layout.dbu
        self.regions = {}
        if not any(not self.region(name).is_empty() for name in LAYERS):
            raise LayoutError(f"cell {self.cell.name} has no shapes on any layer that the rules use")

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def units(self, um):
        return int(round(um / self.dbu))

    def um(self, units):
        return units * self.dbu


# LU.b

def latchup_regions(layout):
    """N+ Activ outside NWell, contacted substrate ties, and every pSD Activ in PWell."""
    activ = layout.region("Activ.drawing")
    psd = layout.region("pSD.drawing")
    digisub = layout.region("DigiSub.drawing")

    # PWell as the kit's deck derives it, including the 1 nm gap at a DigiSub edge
    digisub_edge = digisub - digisub.sized(-1)
    not_pwell = layout.region("NWell.drawing") + layout.region("PWell.block") + digisub_edge

    n_plus = (activ - psd - layout.region("nSD.block")) - not_pwell
    kit_ties = (activ & psd) - not_pwell
    ties = kit_ties.overlapping(layout.region("Cont.drawing"))
    return n_plus.merged(), ties.merged(), kit_ties.merged()


def _disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def _uncovered(n_plus, pieces, radius):
    """The part of n_plus further than radius from the tie pieces (convex, from _tie_pieces)."""
    # A box grown by the disk is the box stretched both ways plus the disk at each corner.
    # That is far cheaper than KLayout's general Minkowski sum. The disk is inscribed in the
    # circle, so covered N+ always lies within radius of a tie.
    disk = _disk(radius)
    grown = db.Region()
    for polygon in pieces.each():
        if polygon.is_box():
            box = polygon.bbox()
            grown.insert(box.enlarged(radius, 0))
            grown.insert(box.enlarged(0, radius))
            for x in (box.left, box.right):
                for y in (box.bottom, box.top):
                    grown.insert(disk.moved(x, y))
        else:
            grown.insert(polygon.minkowski_sum(disk, False))
    return n_plus - grown


def _tie_pieces(ties):
    return ties.decompose_trapezoids_to_region()


def _polygon_points(region):
    points = []
    for polygon in region.each():
        points.extend((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend((point.x, point.y) for point in polygon.each_point_hole(hole))
    return np.array(points, dtype=float).reshape(-1, 2)


def _point_distances(points, segments):
    """Distance of each point to the nearest segment, segments as rows of (x1, y1, x2, y2)."""
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length_squared = np.maximum(np.sum(direction ** 2, axis=1), 1e-12)
    nearest = np.empty(len(points))
    for first in range(0, len(points), 1024):
        chunk = points[first:first + 1024, None, :]
        along = np.clip(np.sum((chunk - start) * direction, axis=2) / length_squared, 0.0, 1.0)
        foot = start + along[..., None] * direction
        nearest[first:first + 1024] = np.sqrt(np.min(np.sum((chunk - foot) ** 2, axis=2), axis=1))
    return nearest


def _segments(edges):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in edges.each()],
                    dtype=float).reshape(-1, 4)


def farthest_from_ties(layout, n_plus, ties):
    """Largest distance from any part of n_plus to ties, and a point near where it occurs.

    N+ and ties never overlap, so the farthest N+ corner gives an exact lower bound. A point
    between two ties can lie further than every corner, so the bound is then raised until N+
    lies wholly within the ties grown by a disk. The corner's distance is returned when it is
    within the tolerance of the bound.
    """
    points = _polygon_points(n_plus)
    corners = _point_distances(points, _segments(ties.edges()))
    ties = _tie_pieces(ties)
    worst = int(np.argmax(corners))
    lower = int(math.floor(corners[worst]))
    where = tuple(points[worst])

    tolerance = max(1, layout.units(DISTANCE_TOLERANCE_UM))
    step = tolerance
    upper = lower + step
    rest = _uncovered(n_plus, ties, upper)
    if rest.is_empty():
        return corners[worst], where

    while not rest.is_empty():
        lower, where = upper, _centre(rest)
        step *= 2
        upper = lower + step
        rest = _uncovered(n_plus, ties, upper)

    while upper - lower > tolerance:
        middle = (lower + upper) // 2
        rest = _uncovered(n_plus, ties, middle)
        if rest.is_empty():
            upper = middle
        else:
            lower, where = middle, _centre(rest)
    return upper, where


def _centre(region):
    box = region.bbox()
    return (box.center().x, box.center().y)


def measure_latchup(layout, result):
    n_plus, ties, kit_ties = latchup_regions(layout)
    if n_plus.is_empty():
        result.notes.append("LU.b: no N+ Activ outside NWell, nothing to measure")
        return

    for figure, tie_region, label in (("lub_max_um", ties, "contacted substrate tie"),
                                      ("lub_kit_max_um", kit_ties, "pSD Activ in PWell")):
        if tie_region.is_empty():
            result.notes.append(f"LU.b: N+ Activ outside NWell but no {label} at all")
            result.violated = True
            continue
        distance, (x, y) = farthest_from_ties(layout, n_plus, tie_region)
        result.figures[figure] = layout.um(distance)
        if figure == "lub_max_um":
            limit = layout.units(LU_B_UM)
            result.figures["lub_margin_um"] = layout.um(limit - distance)
            result.violated |= distance > limit
            result.notes.append(f"LU.b: farthest N+ Activ from a {label} near "
                                f"({layout.um(x):.3f}, {layout.um(y):.3f}) um")


# wide-metal spacing

def _line_key(edge):
    """The edge's directed line: a reduced direction and the line's offset."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(abs(dx), abs(dy))
    ux, uy = dx // divisor, dy // divisor
    return ux, uy, ux * edge.p1.y - uy * edge.p1.x


def _along(key, x, y):
    return key[0] * x + key[1] * y


def _wide_sides(metal, wide):
    """Intervals along each directed line where the metal's outline is a side of a wide line."""
    sides = {}
    for edge in (metal.edges() & wide.edges()).each():
        key = _line_key(edge)
        sides.setdefault(key, []).append((_along(key, edge.p1.x, edge.p1.y),
                                          _along(key, edge.p2.x, edge.p2.y)))
    return sides


def _segment_distance(first, second):
    """Smallest distance between two segments that do not cross."""
    first, second = np.array([first], dtype=float), np.array([second], dtype=float)
    ends = np.vstack([first.reshape(2, 2), second.reshape(2, 2)])
    return min(np.min(_point_distances(ends[:2], second)), np.min(_point_distances(ends[2:], first)))


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def smallest_wide_space(layout, rule):
    """Whether the layer has a wide line, the smallest space beside one where the rule applies,
    and where it is. The space is None when no neighbour faces a wide line over a long enough
    run within the search distance.
    """
    metal = layout.region(rule.layer)
    candidate = metal - layout.region(rule.excluded) if rule.excluded else metal
    half_width = layout.units(rule.width_um / 2)
    wide = candidate.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return False, None, None

    # Spaces are taken from a single-layer check on the whole metal, since KLayout's
    # two-layer check between a layer and its own wide part drops a pair of wide lines.
    search = layout.units(rule.space_um + SEARCH_BEYOND_UM)
    nearby = metal.interacting(wide.sized(search))
    pairs = nearby.space_check(search, False, db.Metrics.Projection, None, None, None, True)
    sides = _wide_sides(metal, wide)

    # runs beside a wide side, gathered per pair of lines so that a split edge still counts whole
    runs = {}
    for pair in pairs.each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            key = _line_key(side)
            if key not in sides:
                continue
            start, end = _along(key, side.p1.x, side.p1.y), _along(key, side.p2.x, side.p2.y)
            shadow = sorted((_along(key, other.p1.x, other.p1.y), _along(key, other.p2.x, other.p2.y)))
            for low, high in sides[key]:
                low, high = max(start, low, shadow[0]), min(end, high, shadow[1])
                if high <= low:
                    continue
                scale = key[0] ** 2 + key[1] ** 2
                piece = [coordinate for t in (low, high)
                         for coordinate in (side.p1.x + (t - start) * key[0] / scale,
                                            side.p1.y + (t - start) * key[1] / scale)]
                space = _segment_distance(piece, (other.p1.x, other.p1.y, other.p2.x, other.p2.y))
                group = (key, _line_key(other), round(space, 3))
                runs.setdefault(group, []).append((low, high))

    run_limit = rule.run_um / layout.dbu
    best = ()
    for (key, _, space), intervals in runs.items():
        length = math.hypot(key[0], key[1])
        for low, high in _merge(intervals):
            if (high - low) / length > run_limit + 1e-6 and (not best or space < best[0]):
                middle = (low + high) / 2 / length ** 2
                offset = key[2] / length ** 2
                best = (space, (middle * key[0] - offset * key[1], middle * key[1] + offset * key[0]))
    if not best:
        return True, None, None
    return True, best[0], best[1]


def measure_spacing(layout, rule, result):
    wide, space, where = smallest_wide_space(layout, rule)
    metal = rule.layer.split(".")[0]
    if not wide:
        result.notes.append(f"{rule.rule}: no {metal} line wider than {rule.width_um:g} um")
        return
    if space is None:
        result.notes.append(f"{rule.rule}: no space under {rule.space_um + SEARCH_BEYOND_UM:g} um "
                            f"beside a {metal} line wider than {rule.width_um:g} um "
                            f"over a run above {rule.run_um:g} um")
        return

    margin = space - layout.units(rule.space_um)
    result.figures[rule.figure] = layout.um(margin)
    result.violated |= margin < -0.5
    result.notes.append(f"{rule.rule}: smallest space {layout.um(space):.3f} um "
                        f"(required {rule.space_um:g}) near "
                        f"({layout.um(where[0]):.3f}, {layout.um(where[1]):.3f}) um")


# command

def measure(path, cell_name=None, layer_map=LAYER_MAP):
    check_layer_map(layer_map)
    layout = Layout(path, cell_name)
    result = Result(figures={}, notes=[], violated=False)
    measure_latchup(layout, result)
    for rule in SPACING_RULES:
        measure_spacing(layout, rule, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dogts.layout_rules", description=__doc__,
        epilog="Exit status: 0 when every rule that applies is met, 1 when one is violated, "
               "2 when the layout or the layer map cannot be read.")
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--layer-map", default=LAYER_MAP,
                        help="the kit's KLayout layer properties (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cell, args.layer_map)
    except LayoutError as error:
        print(f"dogts.layout_rules: {error}", file=sys.stderr)
        return 2

    for name, value in result.figures.items():
        print(f"{name} = {value:.3f}")
    for note in result.notes:
        print(note)
    return 1 if result.violated else 0


if __name__ == "__main__":
    sys.exit(main())
