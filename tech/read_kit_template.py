import argparse
import os
import re
import sys
import tempfile
from decimal import Decimal, ROUND_HALF_UP

import klayout.db as db

INVERTER = "sg13g2_inv_1"
FILLER = "sg13g2_fill_1"
SITE = "CoreSite"
GRID = Decimal("0.005")  # microns

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "prBoundary": (189, 4),
}

# Layer values that sg13g2_fill_1 must share with sg13g2_inv_1
ROW_KEYS = [
    "height", "rail_vss", "rail_vdd", "ptap", "ntap", "tap_contact",
    "nwell", "nwell_overhang", "psd_tap", "psd_pmos", "psd_overhang",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE_STATEMENT = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
SITE_STATEMENT = re.compile(r"(CLASS|SYMMETRY|ROWPATTERN)\s[^;]*;")


class KitError(Exception):
    pass


# LEF

def read_lef(path):
    with open(path, encoding="utf-8", errors="replace") as lef:
        return [(number, line.split("#", 1)[0].strip())
                for number, line in enumerate(lef, 1)]


def lef_block(lines, keyword, name, path):
    starts = [index for index, (_, text) in enumerate(lines)
              if text.split() == [keyword, name]]
    if not starts:
        raise KitError(f"{path}: no {keyword} {name}")
    if len(starts) > 1:
        raise KitError(f"{path}: {keyword} {name} appears {len(starts)} times")

    block = []
    for number, text in lines[starts[0] + 1:]:
        if text.split() == ["END", name]:
            return block
        if text:
            block.append((number, text))
    raise KitError(f"{path}: {keyword} {name} has no END {name}")


def parse_size(number, text, path, owner):
    match = SIZE_STATEMENT.fullmatch(text)
    if not match:
        raise KitError(f"{path}:{number}: cannot parse SIZE of {owner}: '{text}'")
    return Decimal(match.group(1)), Decimal(match.group(2))


def read_site(lines, path):
    sizes = []
    for number, text in lef_block(lines, "SITE", SITE, path):
        if text.split()[0] == "SIZE":
            sizes.append(parse_size(number, text, path, f"SITE {SITE}"))
        elif not SITE_STATEMENT.fullmatch(text):
            raise KitError(f"{path}:{number}: cannot parse SITE {SITE} statement: '{text}'")
    if len(sizes) != 1:
        raise KitError(f"{path}: SITE {SITE} has {len(sizes)} SIZE statements, expected 1")
    return sizes[0]


def read_macro_size(lines, name, path):
    sizes = [parse_size(number, text, path, f"MACRO {name}")
             for number, text in lef_block(lines, "MACRO", name, path)
             if text.split()[0] == "SIZE"]
    if len(sizes) != 1:
        raise KitError(f"{path}: MACRO {name} has {len(sizes)} SIZE statements, expected 1")
    return sizes[0]


def read_layer_value(lines, layer, keyword, path):
    # A two-value PITCH or OFFSET is x then y. Metal2 is vertical, so x is the column step.
    pattern = re.compile(rf"{keyword}\s+({NUMBER})(?:\s+{NUMBER})?\s*;")
    values = []
    for number, text in lef_block(lines, "LAYER", layer, path):
        if text.split()[0] != keyword:
            continue
        match = pattern.fullmatch(text)
        if not match:
            raise KitError(f"{path}:{number}: cannot parse {keyword} of {layer}: '{text}'")
        values.append(Decimal(match.group(1)))
    if len(values) != 1:
        raise KitError(f"{path}: LAYER {layer} has {len(values)} {keyword} statements, expected 1")
    return values[0]


# GDS

class Cell:
    def __init__(self, layout, name, path):
        self.layout = layout
        self.name = name
        self.cell = layout.cell(name)
        if self.cell is None:
            raise KitError(f"{path}: no cell {name}")

    def fail(self, message):
        raise KitError(f"{self.name}: {message}")

    def microns(self, value):
        return Decimal(value) * Decimal(repr(self.layout.dbu))

    def region(self, layer_name):
        layer = self.layout.find_layer(*LAYERS[layer_name])
        region = db.Region()
        if layer is not None:
            region = db.Region(self.cell.begin_shapes_rec(layer)).merged()
        if region.is_empty():
            self.fail("no %s (%d/%d) shapes" % ((layer_name,) + LAYERS[layer_name]))
        return region

    def boxes(self, region, layer_name):
        boxes = []
        for polygon in region.each():
            if not polygon.is_box():
                self.fail(f"{layer_name} shape {polygon} is not a rectangle")
            boxes.append(polygon.bbox())
        return boxes

    def single_box(self, layer_name):
        boxes = self.boxes(self.region(layer_name), layer_name)
        if len(boxes) != 1:
            self.fail(f"expected one {layer_name} rectangle, found {len(boxes)}")
        return boxes[0]

    def full_width_bands(self, region):
        # Bands of y in which the shapes cover the whole cell width
        levels = sorted({point.y for edge in region.edges().each()
                         for point in (edge.p1, edge.p2)})
        bands = []
        for bottom, top in zip(levels, levels[1:]):
            strip = db.Region(db.Box(0, bottom, self.width, top))
            if not (strip - region).is_empty():
                continue
            if bands and bands[-1][1] == bottom:
                bands[-1] = (bands[-1][0], top)
            else:
                bands.append((bottom, top))
        return bands

    def span(self, band):
        return show(band, self.microns)

    def band_at(self, bands, y, layer_name):
        found = [band for band in bands if band[0] < y < band[1]]
        if not found:
            self.fail(f"no full-width {layer_name} across y={show(y, self.microns)}")
        return found[0]

    def side_overhang(self, box, layer_name):
        left = -box.left
        right = box.right - self.width
        if left != right:
            self.fail(f"{layer_name} overhangs the left edge by {show(left, self.microns)} "
                      f"and the right edge by {show(right, self.microns)}")
        return left

    def tap_contacts(self, contacts, band):
        strip = db.Region(db.Box(0, band[0], self.width, band[1]))
        inside = contacts.inside(strip)
        if contacts.overlapping(strip).count() != inside.count():
            self.fail(f"a Cont shape crosses the edge of the tap strip {self.span(band)}")
        boxes = sorted(self.boxes(inside, "Cont"), key=lambda box: box.left)
        if not boxes:
            self.fail(f"no Cont on the tap strip {self.span(band)}")
        sizes = {(box.width(), box.height()) for box in boxes}
        if len(sizes) != 1 or boxes[0].width() != boxes[0].height():
            self.fail("tap contacts are not squares of one size")
        return boxes[0].width(), [box.left for box in boxes]

    def read_row(self):
        boundary = self.single_box("prBoundary")
        if boundary.left != 0 or boundary.bottom != 0:
            self.fail("prBoundary does not start at the origin")
        self.width = boundary.width()
        height = boundary.height()
        row = {"width": self.width, "height": height}

        # RAILS
        rails = self.full_width_bands(self.region("Metal1"))
        vss = self.band_at(rails, 0, "Metal1 rail")
        vdd = self.band_at(rails, height, "Metal1 rail")
        if vss[0] + vss[1] != 0 or vdd[0] + vdd[1] != 2 * height:
            self.fail(f"Metal1 rails {self.span(vss)} and {self.span(vdd)} "
                      "are not centred on the cell edges")
        if vss[1] - vss[0] != vdd[1] - vdd[0]:
            self.fail(f"Metal1 rails {self.span(vss)} and {self.span(vdd)} differ in width")
        row["rail_vss"], row["rail_vdd"] = vss, vdd

        # NWELL
        nwell = self.single_box("NWell")
        nwell_region = db.Region(nwell)
        row["nwell"] = (nwell.bottom, nwell.top)
        row["nwell_overhang"] = self.side_overhang(nwell, "NWell")

        # TAP STRIPS
        activ = self.region("Activ")
        strips = self.full_width_bands(activ)
        if len(strips) != 2:
            self.fail(f"expected two full-width Activ strips, found {len(strips)}")
        ptap = self.band_at(strips, 0, "Activ")
        ntap = self.band_at(strips, height, "Activ")
        ptap_region = db.Region(db.Box(0, ptap[0], self.width, ptap[1]))
        ntap_region = db.Region(db.Box(0, ntap[0], self.width, ntap[1]))
        if not (ptap_region & nwell_region).is_empty():
            self.fail(f"the Activ strip {self.span(ptap)} under VSS overlaps NWell")
        if not (ntap_region - nwell_region).is_empty():
            self.fail(f"the Activ strip {self.span(ntap)} under VDD is not inside NWell")
        row["ptap"], row["ntap"] = ptap, ntap

        # TAP CONTACTS
        contacts = self.region("Cont")
        ptap_contacts = self.tap_contacts(contacts, ptap)
        ntap_contacts = self.tap_contacts(contacts, ntap)
        if ptap_contacts != ntap_contacts:
            self.fail("the ptap and ntap contacts are placed differently")
        row["tap_contact"], row["tap_lefts"] = ptap_contacts

        # PSD
        psd = self.boxes(self.region("pSD"), "pSD")
        if len(psd) != 2:
            self.fail(f"expected two pSD rectangles, found {len(psd)}")
        over_ptap = [box for box in psd if (ptap_region - db.Region(box)).is_empty()]
        if len(over_ptap) != 1:
            self.fail("no single pSD rectangle covers the ptap strip")
        psd_tap = over_ptap[0]
        psd_pmos = psd[1] if psd[0] == psd_tap else psd[0]
        if not (db.Region(psd_pmos) - nwell_region).is_empty():
            self.fail(f"pSD {self.span((psd_pmos.bottom, psd_pmos.top))} reaches outside NWell")
        overhangs = {self.side_overhang(box, "pSD") for box in psd}
        if len(overhangs) != 1:
            self.fail("the two pSD rectangles overhang the cell sides by different amounts")
        row["psd_tap"] = (psd_tap.bottom, psd_tap.top)
        row["psd_pmos"] = (psd_pmos.bottom, psd_pmos.top)
        row["psd_overhang"] = overhangs.pop()

        # DEVICE ACTIV
        devices = activ - ptap_region - ntap_region
        nmos = devices.outside(nwell_region)
        pmos = devices.inside(nwell_region)
        if nmos.count() + pmos.count() != devices.count():
            self.fail("a device Activ shape crosses the NWell edge")
        row["nmos"] = [(box.bottom, box.top) for box in (p.bbox() for p in nmos.each())]
        row["pmos"] = [(box.bottom, box.top) for box in (p.bbox() for p in pmos.each())]
        if not (pmos - db.Region(psd_pmos)).is_empty():
            self.fail("pSD over the PMOS area does not cover every PMOS Activ")
        return row


def load_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitError(f"{path}: cannot read GDS ({error})")
    return layout


# TEMPLATE

def read_template(gds_path, lef_path, tech_lef_path):
    for path in (gds_path, lef_path, tech_lef_path):
        if not os.path.isfile(path):
            raise KitError(f"no such file: {path}")

    lef = read_lef(lef_path)
    site_width, site_height = read_site(lef, lef_path)
    macro_sizes = {name: read_macro_size(lef, name, lef_path) for name in (INVERTER, FILLER)}

    tech_lef = read_lef(tech_lef_path)
    pin_pitch = read_layer_value(tech_lef, "Metal2", "PITCH", tech_lef_path)
    pin_offset = read_layer_value(tech_lef, "Metal2", "OFFSET", tech_lef_path)

    layout = load_layout(gds_path)
    inverter = Cell(layout, INVERTER, gds_path)
    filler = Cell(layout, FILLER, gds_path)
    rows = {INVERTER: inverter.read_row(), FILLER: filler.read_row()}
    microns = inverter.microns

    # LEF AGAINST GDS
    for name, row in rows.items():
        if (microns(row["width"]), microns(row["height"])) != macro_sizes[name]:
            raise KitError(f"{name}: prBoundary is {show(row['width'], microns)} by "
                           f"{show(row['height'], microns)} but the LEF SIZE is "
                           f"{macro_sizes[name][0]} BY {macro_sizes[name][1]}")
    if microns(rows[INVERTER]["height"]) != site_height:
        raise KitError(f"cell height {show(rows[INVERTER]['height'], microns)} differs from "
                       f"SITE {SITE} height {site_height}")
    if macro_sizes[FILLER][0] != site_width:
        raise KitError(f"{FILLER} width {macro_sizes[FILLER][0]} is not "
                       f"the site width {site_width}")
    if macro_sizes[INVERTER][0] % site_width:
        raise KitError(f"{INVERTER} width {macro_sizes[INVERTER][0]} is not "
                       "a whole number of sites")

    # FILL AGAINST INVERTER
    for key in ROW_KEYS:
        if rows[FILLER][key] != rows[INVERTER][key]:
            raise KitError(f"{FILLER} disagrees with {INVERTER} on {key}: "
                           f"{show(rows[FILLER][key], microns)} against "
                           f"{show(rows[INVERTER][key], microns)}")

    # TAP CONTACT GRID
    # The pitch is taken from sg13g2_inv_1 because sg13g2_fill_1 holds one contact per strip.
    lefts = rows[INVERTER]["tap_lefts"]
    steps = {right - left for left, right in zip(lefts, lefts[1:])}
    if len(steps) != 1:
        raise KitError(f"{INVERTER}: tap contacts are not on one pitch: "
                       f"{show(lefts, microns)}")
    tap_pitch = steps.pop()
    tap_offset = lefts[0]
    if tap_offset >= tap_pitch:
        raise KitError(f"{INVERTER}: first tap contact at {show(tap_offset, microns)} "
                       "is a pitch or more from the cell edge")
    if any((left - tap_offset) % tap_pitch for left in rows[FILLER]["tap_lefts"]):
        raise KitError(f"{FILLER}: tap contacts {show(rows[FILLER]['tap_lefts'], microns)} "
                       f"are off the {INVERTER} grid")

    # DEVICE BANDS
    nmos, pmos = rows[INVERTER]["nmos"], rows[INVERTER]["pmos"]
    if len(nmos) != 1 or len(pmos) != 1:
        raise KitError(f"{INVERTER}: expected one NMOS and one PMOS Activ, "
                       f"found {len(nmos)} and {len(pmos)}")

    row = rows[INVERTER]
    values = [
        ("site", SITE),
        ("site_width", site_width),
        ("height", microns(row["height"])),
        ("rail_width", microns(row["rail_vss"][1] - row["rail_vss"][0])),
        ("rail_vss", row["rail_vss"]),
        ("rail_vdd", row["rail_vdd"]),
        ("ptap", row["ptap"]),
        ("ntap", row["ntap"]),
        ("tap_contact", microns(row["tap_contact"])),
        ("tap_pitch", microns(tap_pitch)),
        ("tap_offset", microns(tap_offset)),
        ("nwell", row["nwell"]),
        ("nwell_overhang", microns(row["nwell_overhang"])),
        ("psd_tap", row["psd_tap"]),
        ("psd_pmos", row["psd_pmos"]),
        ("psd_overhang", microns(row["psd_overhang"])),
        ("nmos_band", nmos[0]),
        ("pmos_band", pmos[0]),
        ("pin_pitch", pin_pitch),
        ("pin_offset", pin_offset),
    ]
    return [(name, value if isinstance(value, (str, Decimal)) else tuple(map(microns, value)))
            for name, value in values]


def show(value, microns):
    # Messages give exact values, not the ones snapped to the grid
    if isinstance(value, (tuple, list)):
        return "{" + " ".join(show(item, microns) for item in value) + "}"
    return format(microns(value).normalize(), "f")


def tcl_number(value):
    snapped = (value / GRID).to_integral_value(ROUND_HALF_UP) * GRID
    return repr(float(snapped) + 0.0)


def tcl_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, tuple):
        return "{" + " ".join(tcl_number(item) for item in value) + "}"
    return tcl_number(value)


def format_template(values):
    lines = [
        f"# Generated by tech/read_kit_template.py from the kit's {INVERTER}, {FILLER} "
        "and LEF files. Do not edit by hand.",
        "namespace eval template {",
    ]
    lines += [f"    variable {name} {tcl_value(value)}" for name, value in values]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_atomically(path, text):
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=directory, prefix=".template.")
    try:
        with os.fdopen(handle, "w") as output:
            output.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the OGBUS row template from the IHP SG13G2 standard-cell kit.")
    parser.add_argument("--gds", default=kit_path("gds", "sg13g2_stdcell.gds"))
    parser.add_argument("--lef", default=kit_path("lef", "sg13g2_stdcell.lef"))
    parser.add_argument("--tech-lef", default=kit_path("lef", "sg13g2_tech.lef"))
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        for option in ("gds", "lef", "tech_lef"):
            if getattr(arguments, option) is None:
                flag = "--" + option.replace("_", "-")
                raise KitError(f"PDK_ROOT is not set and {flag} is not given")
        values = read_template(arguments.gds, arguments.lef, arguments.tech_lef)
        write_atomically(arguments.output, format_template(values))
    except (KitError, OSError) as error:
        print(f"read_kit_template.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
