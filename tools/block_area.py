import sys

import klayout.db as db

BOUNDARY = (189, 4)  # prBoundary, written from the block's FIXED_BBOX
PARTS = {"mim": "ogbus_cap_cmim_", "hbt": "ogbus_npn13G2_"}


class AreaError(Exception):
    pass


def measure(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AreaError(f"cannot read {path}: {error}")
    if not layout.has_cell(name):
        raise AreaError(f"{path} has no cell {name}")
    top = layout.cell(name)
    square = layout.dbu * layout.dbu

    boundary = layout.find_layer(*BOUNDARY)
    outline = db.Region(top.begin_shapes_rec(boundary)) if boundary is not None else db.Region()
    if outline.is_empty():
        raise AreaError(f"{name} has no prBoundary")
    outline.merge()

    # Bounding boxes of the part cells placed in the top cell
    regions = {}
    for part, prefix in PARTS.items():
        boxes = db.Region()
        for instance in top.each_inst():
            if instance.cell.name.startswith(prefix):
                boxes.insert(instance.bbox())
        if boxes.is_empty():
            raise AreaError(f"{name} places no {prefix}* cell")
        regions[part] = (boxes.count(), boxes.merged())

    # Overlapping or outlying parts would be counted twice or outside the block.
    mim, hbt = regions["mim"][1], regions["hbt"][1]
    if not (mim & hbt).is_empty():
        raise AreaError(f"{name}: the MIM and HBT cells overlap")
    if not ((mim + hbt) - outline).is_empty():
        raise AreaError(f"{name}: a MIM or HBT cell reaches outside the prBoundary")

    lines = [f"outline {outline.area() * square:.4f}"]
    for part, (count, region) in regions.items():
        lines.append(f"{part} {count} {region.area() * square:.4f}")
    return lines


def main():
    if len(sys.argv) != 3:
        print("usage: block_area.py GDS CELL", file=sys.stderr)
        return 1
    try:
        lines = measure(sys.argv[1], sys.argv[2])
    except AreaError as error:
        print(f"tools/block_area.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
