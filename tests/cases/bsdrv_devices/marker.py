import sys

import klayout.db as db

THICK_OXIDE = (44, 0)
DEVICE_LAYERS = [(1, 0), (5, 0), (6, 0), (8, 0)]  # Activ, GatPoly, Cont, Metal1


def uncovered(path):
    layout = db.Layout()
    layout.read(path)
    marker_index = layout.find_layer(*THICK_OXIDE)
    found = {}
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("ogbus_sg13_hv_")]
    if not cells:
        raise SystemExit(f"marker.py: {path} holds no HV device cell")
    for cell in cells:
        shapes = db.Region()
        for layer in DEVICE_LAYERS:
            index = layout.find_layer(*layer)
            if index is not None:
                shapes += db.Region(cell.begin_shapes_rec(index))
        if shapes.is_empty():
            raise SystemExit(f"marker.py: {cell.name} has no device shapes")
        marker = db.Region(cell.begin_shapes_rec(marker_index)) if marker_index is not None else db.Region()
        outside = shapes - marker
        if not outside.is_empty():
            found[cell.name] = outside.area() * layout.dbu * layout.dbu
    return found


def main():
    found = uncovered(sys.argv[1])
    for name, area in sorted(found.items()):
        print(f"marker.py: {name}: {area:.4f} um2 of device shapes outside ThickGateOx")
    if found:
        return 1
    print("marker.py: every HV device lies inside ThickGateOx")
    return 0


if __name__ == "__main__":
    sys.exit(main())
