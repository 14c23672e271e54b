import argparse
import sys

import klayout.db as db

from isopitch.gdsread import LayoutError, load_cell, um
from isopitch.layers import LABELS, METAL1, METAL2

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
LEF_LAYERS = ("Metal1", "Metal2")

HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def shape_lines(region, indent):
    """RECT lines for the rectangles of a merged region, POLYGON lines for what is left."""
    rects = []
    polygons = []
    pieces = []
    for piece in region.decompose_convex_to_region(db.Polygon.PO_any).each():
        if piece.is_box():
            pieces.append(piece)
        else:
            pieces.extend(db.Region(piece).decompose_trapezoids_to_region().each())

    for piece in pieces:
        if piece.is_box():
            box = piece.bbox()
            rects.append((box.bottom, box.left, box.top, box.right))
        else:
            points = [(point.x, point.y) for point in piece.each_point_hull()]
            start = points.index(min(points, key=lambda point: (point[1], point[0])))
            polygons.append(tuple(points[start:] + points[:start]))

    lines = []
    for bottom, left, top, right in sorted(rects):
        lines.append(f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;")
    for points in sorted(polygons, key=lambda points: [(y, x) for x, y in points]):
        text = " ".join(f"{um(x)} {um(y)}" for x, y in points)
        lines.append(f"{indent}POLYGON {text} ;")
    return lines


def layer_lines(by_layer, indent):
    lines = []
    for layer in LEF_LAYERS:
        region = by_layer.get(layer)
        if region is None or region.is_empty():
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        lines.extend(shape_lines(region, indent + "  "))
    return lines


def check_ports(view, ports, directions):
    if len(set(ports)) != len(ports):
        raise ValueError(f"port list {' '.join(ports)} repeats a port")
    for port in ports:
        if directions.get(port) not in DIRECTIONS:
            raise ValueError(f"port {port} has direction {directions.get(port)!r}, not input, output or inout")

    labelled = {text for layer in LABELS.values() for text, _, _ in view.labels(layer)}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(
            f"{view.path}: cell {view.name} has no labelled metal for port {', '.join(missing)}"
        )
    extra = sorted(labelled - set(ports))
    if extra:
        raise LayoutError(
            f"{view.path}: cell {view.name} has labelled net {', '.join(extra)} that is not a port"
        )


def macro_lines(view, ports, directions, site):
    box = view.box
    if box.left != 0 or box.bottom != 0:
        raise LayoutError(
            f"{view.path}: cell {view.name} boundary starts at ({um(box.left)}, {um(box.bottom)}) um, not at the origin"
        )
    nets = view.nets()
    check_ports(view, ports, directions)

    # obstructions from nets that are not ports
    obstruction = {layer: db.Region() for layer in LEF_LAYERS}
    for name, by_layer in nets.items():
        if name not in ports:
            for layer in LEF_LAYERS:
                obstruction[layer] += by_layer[layer]
    for region in obstruction.values():
        region.merge()

    lines = [
        f"MACRO {view.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {view.name} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {DIRECTIONS[directions[port]]} ;",
            f"    USE {USES.get(port, 'SIGNAL')} ;",
            "    PORT",
            *layer_lines(nets[port], "      "),
            "    END",
            f"  END {port}",
        ]
    obstruction_lines = layer_lines(obstruction, "    ")
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]
    lines.append(f"END {view.name}")

    # coverage of the drawn metal
    for layer, drawn in (("Metal1", METAL1), ("Metal2", METAL2)):
        written = obstruction[layer].dup()
        for port in ports:
            written += nets[port][layer]
        if not (written ^ view.region(drawn)).is_empty():
            raise LayoutError(f"{view.path}: cell {view.name} has {layer} under neither a PIN nor the OBS")
    return lines


def write_lef(gds_path, cell_name, ports, directions, out_path, site="IsopitchSite"):
    """Write the LEF abstract of one cell, read back from its GDS."""
    view = load_cell(gds_path, cell_name)
    lines = HEADER + macro_lines(view, list(ports), dict(directions), site) + ["", "END LIBRARY"]
    with open(out_path, "w", encoding="ascii", newline="\n") as out:
        out.write("\n".join(lines) + "\n")


def write_site_lef(out_path, track_nm=480, height_nm=3840):
    """Write the LEF of the row site."""
    for name, value in (("track_nm", track_nm), ("height_nm", height_nm)):
        if not isinstance(value, int) or value <= 0:
            raise ValueError(f"{name} must be a positive whole number of nanometres, not {value!r}")
    lines = HEADER + [
        "SITE IsopitchSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(track_nm)} BY {um(height_nm)} ;",
        "END IsopitchSite",
        "",
        "END LIBRARY",
    ]
    with open(out_path, "w", encoding="ascii", newline="\n") as out:
        out.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isopitch.lef", description="Write the LEF abstract of a slice.")
    parser.add_argument("gds", help="GDS file of the slice")
    parser.add_argument("cell", help="top cell, also the subcircuit in the CDL")
    parser.add_argument("cdl", help="CDL netlist that gives the port order and directions")
    parser.add_argument("out", help="LEF file to write")
    arguments = parser.parse_args(argv)

    from isopitch.netlist import NetlistError, read_cdl

    try:
        circuit = read_cdl(arguments.cdl, cell=arguments.cell)
        write_lef(arguments.gds, arguments.cell, circuit.ports, circuit.directions, arguments.out)
    except (LayoutError, NetlistError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
