import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
LEAST_EMITTERS = 1
MOST_EMITTERS = 10  # the model's and the PCell's range of Nx

# Pin shapes of the PCell, named by the text that marks each one
PIN_LAYERS = {(8, 2): "metal1", (10, 2): "metal2"}
TEXT_LAYER = (63, 0)
TERMINALS = ("C", "B", "E")


class DeviceError(Exception):
    pass


def emitters(text):
    try:
        count = int(text)
    except ValueError:
        raise DeviceError(f"npn13G2: Nx={text} is not a whole number")
    if not LEAST_EMITTERS <= count <= MOST_EMITTERS:
        raise DeviceError(
            f"npn13G2: Nx={count} is outside the {LEAST_EMITTERS} to {MOST_EMITTERS} emitters that the model takes")
    return count


# KIT PCELL LIBRARY

def load_library(scratch):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not (kit / "sg13g2_pycell_lib").is_dir():
        raise DeviceError(f"no PCell library under {kit}")
    sys.path.insert(0, str(kit))
    sys.path.insert(0, str(kit / "pycell4klayout-api" / "source" / "python"))
    sys.dont_write_bytecode = True

    # The library writes preprocessed modules under fixed names in the temporary
    # folder, so each run gets a folder of its own to keep parallel runs apart.
    tempfile.tempdir = scratch
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise DeviceError("the kit's PCell library did not register SG13_dev")
    return library


def draw(count, library):
    layout = db.Layout()
    layout.dbu = 0.001
    name = f"ogbus_npn13G2_{count}"
    top = layout.create_cell(name)
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if variant is None:
        raise DeviceError("the kit's PCell library has no npn13G2")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    layout.cleanup()
    return layout, top


# Each terminal is the pin shape under its text.
def terminals(layout, top):
    texts = {}
    text_layer = layout.find_layer(*TEXT_LAYER)
    if text_layer is not None:
        for shape in top.shapes(text_layer).each():
            if shape.is_text() and shape.text.string in TERMINALS:
                texts[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    found = {}
    for (layer, datatype), magic_layer in PIN_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for polygon in db.Region(top.shapes(index)).merged().each():
            for terminal, point in texts.items():
                if polygon.inside(point):
                    if terminal in found:
                        raise DeviceError(f"npn13G2: two pin shapes hold terminal {terminal}")
                    box = polygon.bbox()
                    found[terminal] = (magic_layer, box.left, box.bottom, box.right, box.top)
    missing = [terminal for terminal in TERMINALS if terminal not in found]
    if missing:
        raise DeviceError(f"npn13G2: the PCell gave no pin for {' '.join(missing)}")
    return {terminal: found[terminal] for terminal in TERMINALS}


def write(layout, top, found, folder):
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{top.name}.gds"
    pins = folder / f"{top.name}.pins"
    gds.unlink(missing_ok=True)
    pins.unlink(missing_ok=True)

    # Written under another name first, so a parallel run never reads half a file
    partial = folder / f"{top.name}.{os.getpid()}.gds"
    layout.write(str(partial))
    os.replace(partial, gds)

    # Tcl dict: terminal {layer x1 y1 x2 y2}, in microns
    dbu = layout.dbu
    lines = []
    for terminal, (layer, *box) in found.items():
        coordinates = " ".join(f"{value * dbu:.3f}" for value in box)
        lines.append(f"{terminal} {{{layer} {coordinates}}}")
    partial = folder / f"{top.name}.pins.{os.getpid()}"
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, pins)
    return gds


def main():
    parser = argparse.ArgumentParser(description="npn13G2 from the kit's PCell, as a GDS cell of its own")
    parser.add_argument("nx")
    parser.add_argument("--folder", default=str(ROOT / "build" / "gds"))
    arguments = parser.parse_args()
    try:
        count = emitters(arguments.nx)
        scratch = tempfile.mkdtemp(prefix="npn13g2_", dir=str(ROOT / "build") if (ROOT / "build").is_dir() else None)
        try:
            library = load_library(scratch)
            layout, top = draw(count, library)
            found = terminals(layout, top)
            gds = write(layout, top, found, Path(arguments.folder))
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
    except DeviceError as error:
        print(f"gen/npn13g2.py: {error}", file=sys.stderr)
        return 1
    print(f"gen/npn13g2.py: {gds} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
