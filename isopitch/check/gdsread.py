import os

import klayout.db as db

from isopitch.generate.layers import BOUNDARY, LABELS, METAL1, METAL2, VIA1

DBU_UM = 0.001

# conductor and cut layers that nets() can stack, by kit name
STACK = {"Metal1": METAL1, "Via1": VIA1, "Metal2": METAL2}

METALS = ("Metal1", "Via1", "Metal2")


class LayoutError(Exception):
    pass


def load_cell(gds_path, cell_name):
    """Read one cell of a GDS file and check that it has a 189/4 boundary box."""
    path = os.fspath(gds_path)
    if not os.path.exists(path):
        raise LayoutError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: not a file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: KLayout cannot read the file ({error})") from None

    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise LayoutError(f"{path}: database unit is {layout.dbu:g} um, not {DBU_UM:g} um")

    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {cell_name}")

    return CellView(path, layout, cell)


def um(value):
    """Integer nanometres as micrometres with at most three decimals."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(int(value)), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def format_point(x, y):
    return f"({um(x)}, {um(y)}) um"


class _Groups:
    """Union-find over the polygon pieces of a layer stack."""

    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


class CellView:
    def __init__(self, path, layout, cell):
        self.path = path
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self._regions = {}
        self._nets = {}
        self._opens = {}
        self.box = self._boundary()

    def _where(self):
        return f"{self.path}: cell {self.name}"

    def _boundary(self):
        boundary = self.region(BOUNDARY)
        polygons = list(boundary.each())
        if not polygons:
            raise LayoutError(f"{self._where()} has no boundary on 189/4")
        if len(polygons) > 1 or not polygons[0].is_box():
            raise LayoutError(f"{self._where()} has a boundary on 189/4 that is not a single box")
        return polygons[0].bbox()

    # SHAPES AND LABELS

    def region(self, layer):
        """Merged shapes of a (layer, datatype) in the cell and all its subcells."""
        layer = tuple(layer)
        if layer not in self._regions:
            index = self.layout.find_layer(*layer)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self._regions[layer] = region
        return self._regions[layer].dup()

    def labels(self, layer):
        """Text labels of the top cell on a (layer, datatype) as sorted (text, x, y)."""
        index = self.layout.find_layer(*tuple(layer))
        if index is None:
            return []
        found = []
        for shape in self.cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, text.x, text.y))
        return sorted(found)

    # CONNECTIVITY

    def nets(self, layers=METALS):
        """Connected metal of the stack, named by label or as _1, _2, ... from the lowest-left piece."""
        stack = self._stack(layers)
        if stack not in self._nets:
            self._nets[stack], self._opens[stack] = self._extract(stack)
        return {
            name: {layer: region.dup() for layer, region in by_layer.items()}
            for name, by_layer in self._nets[stack].items()
        }

    def opens(self, layers=METALS):
        """Names of labelled nets whose metal falls into more than one connected group."""
        stack = self._stack(layers)
        if stack not in self._opens:
            self._nets[stack], self._opens[stack] = self._extract(stack)
        return list(self._opens[stack])

    def _stack(self, names):
        names = tuple(names)
        if len(names) % 2 == 0:
            raise ValueError(f"layer stack {names} must alternate metal and via and end on metal")
        for name in names:
            if name not in STACK:
                raise ValueError(f"unknown layer {name} in stack {names}")
        return names

    def _extract(self, stack):
        # pieces of every layer, each one merged polygon
        pieces = []
        for level, name in enumerate(stack):
            for polygon in self.region(STACK[name]).each():
                pieces.append((level, polygon))
        groups = _Groups(len(pieces))

        # vias join the metal below and above
        # A cut that only touches a metal edge does not connect, so pieces must overlap.
        by_level = {}
        for number, (level, polygon) in enumerate(pieces):
            by_level.setdefault(level, []).append(number)
        for level in range(1, len(stack), 2):
            for via in by_level.get(level, []):
                cut = pieces[via][1]
                cut_region = db.Region(cut)
                for side in (level - 1, level + 1):
                    for metal in by_level.get(side, []):
                        polygon = pieces[metal][1]
                        if not polygon.bbox().overlaps(cut.bbox()):
                            continue
                        if not (cut_region & db.Region(polygon)).is_empty():
                            groups.join(via, metal)

        # labels name the piece they sit on
        texts = {}
        for level, name in enumerate(stack):
            if name not in LABELS:
                continue
            label_layer = LABELS[name]
            for text, x, y in self.labels(label_layer):
                if not text:
                    raise LayoutError(
                        f"{self._where()} has an empty label on {label_layer[0]}/{label_layer[1]}"
                        f" at {format_point(x, y)}"
                    )
                point = db.Point(x, y)
                home = None
                for number in by_level.get(level, []):
                    polygon = pieces[number][1]
                    if polygon.bbox().contains(point) and polygon.inside(point):
                        home = number
                        break
                if home is None:
                    raise LayoutError(
                        f"{self._where()}: label {text} at {format_point(x, y)} on"
                        f" {label_layer[0]}/{label_layer[1]} is on no drawn {name}"
                    )
                texts.setdefault(groups.find(home), set()).add(text)

        # collect groups in a fixed order
        members = {}
        for number in range(len(pieces)):
            members.setdefault(groups.find(number), []).append(number)

        def corner(number):
            level, polygon = pieces[number]
            lowest = min((point.y, point.x) for point in polygon.each_point_hull())
            return (lowest, level, str(polygon))

        keys = {root: min(corner(number) for number in numbers) for root, numbers in members.items()}
        roots = sorted(members, key=lambda root: keys[root])

        # shorts, opens and names
        shorts = []
        for root in roots:
            names = sorted(texts.get(root, ()))
            if len(names) > 1:
                where = format_point(keys[root][0][1], keys[root][0][0])
                shorts.append(f"{' and '.join(names)} (metal from {where})")
        if shorts:
            raise LayoutError(f"{self._where()} has labels shorted together: {'; '.join(shorts)}")

        labelled = {next(iter(names)) for names in texts.values()}
        named = {}
        count = 0
        for root in roots:
            if root in texts:
                name = next(iter(texts[root]))
            else:
                count += 1
                while f"_{count}" in labelled:
                    count += 1
                name = f"_{count}"
            named.setdefault(name, []).extend(members[root])
        opens = sorted(name for name in labelled if sum(1 for root in texts if name in texts[root]) > 1)

        # regions of each net by layer
        nets = {}
        for name, numbers in named.items():
            by_layer = {layer: db.Region() for layer in stack}
            for number in numbers:
                level, polygon = pieces[number]
                by_layer[stack[level]].insert(polygon)
            for region in by_layer.values():
                region.merge()
            nets[name] = by_layer
        return nets, opens
