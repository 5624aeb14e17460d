# og_bsdrv_n layout, state of the bsdrv-layout branch

og_bsdrv_n is drawn as a block by `gen/block.tcl` from its schematic netlist and the recipe `cells/og_bsdrv_n/layout.tcl`. On this branch the block passes the kit's KLayout DRC and LVS through a configuration of its own under build/. It is not yet in `signoff/ogbus.toml`, and it has no LEF, extraction or specification rows. This note covers the first two items of the issue "og_bsdrv_n layout as a block, through sign-off, with the bootstrap-contact fault" and says what is left.

## Generator

`gen/block.tcl` runs in Magic batch mode like `gen/ogbus.tcl`:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/block.tcl og_bsdrv_n

Optional arguments after the cell give another recipe, netlist and output folder, which the tests use. It reads `build/xschem/og_bsdrv_n.spice` (`gen/netlist.sh og_bsdrv_n`), checks its ports against `cells/library.tcl` and sources the recipe, which is plain Tcl with these commands:

| Command | Draws |
|---|---|
| `size W H` | the block outline (FIXED_BBOX) |
| `device NAME X Y ?ORIENTATION? ?OPTIONS?` | the netlist device NAME at X, Y in N, S, FN or FS, with `guard 1` for a tap ring and `pitch` between LV fingers |
| `outline NAME ?OPTIONS?` | nothing, it returns the bounds of the device's cell before it is placed |
| `shape NAME.TERMINAL.FINGER` | nothing, it returns a placed terminal's shape |
| `wire LAYER NET WIDTH POINTS` | Manhattan segments with square ends |
| `rect LAYER NET X1 Y1 X2 Y2` | a rectangle |
| `via NET X Y FROM TO ?PAD?` | a stack of vias between two metal levels |
| `rail NET LAYER Y1 Y2` | a rectangle across the whole block |
| `pin NAME LAYER X1 Y1 X2 Y2` | a rectangle with the port's label |

A point or coordinate may be a terminal reference such as `MNC1.D` or `MPP.G.3`, which stands for the centre of that terminal's shape. A wire, rectangle or via that ends on a terminal of another net is refused. The run also refuses a netlist device that the recipe does not place, a device placed twice or missing from the netlist, a port without a pin and a pin that is no port. Every refusal exits with status 1.

LV devices are drawn by the kit's Magic generator, one cell per finger, each with a tap ring and with gate contacts at both ends. Source, drain and gate come out on Metal2 straps as on the HV devices, and the gate pads are lengthened for M2.d by the proc that `gen/devices.tcl` now shares with its HV devices. Fingers under 0.6 um (XMND1 at 0.5 um and XMNS at 0.3 um) have no ring. The kit's Via1 on their source and drain came too close to the gate vias (V1.b, M2.b), so each takes its Via1 on a Metal1 stub 0.75 um out, where a ring would cross it. Their neighbours' rings tie the substrate. HV MOS, the MIM and the npn13G2 come from `gen/devices.tcl` unchanged.

The device cells stay as subcells, so that the ThickGateOx hints of the HV cells and the read-only npn13G2 reach the GDS. The run writes `build/gds/og_bsdrv_n.gds`, `build/mag/og_bsdrv_n.mag` (the top cell only, because device cells are never saved as .mag) and `build/mag/og_bsdrv_n.terminals`, which lists every placed terminal with its net and shape for writing the recipe's wires.

## Floorplan

The block is 60.0 x 64.8 um (3888 um2), both sides on the 0.48 um grid. From the bottom up:

| y (um) | Contents |
|---|---|
| 0 to 1.2 | VSS rail, Metal1 and Metal2 joined by Via1 |
| 1.2 to 4.6 | Metal3 tracks for NMOS sources and drains (1.68 and 2.16) |
| 4.6 to 12.5 | NMOS row, 23 columns of 2.45 um, tops aligned so that the gates face up |
| 12.5 to 17.5 | gate channel, with the P and N gates of a column joined on Metal2, Metal3 tracks at 12.96 to 15.36, the CLK and A pins at the west edge and the Y pin at the east edge |
| 17.5 to 25.4 | PMOS row, turned over (S) so that its gates face down |
| 25.4 to 29.4 | Metal3 track for PMOS sources and drains (26.40) |
| 29.4 to 30.6 | VDD rail, Metal1 and Metal2 |
| 31.0 to 33.8 | Metal3 track carrying pab east to XMHU |
| 33.8 to 46.5 | HV group, with XMHC, XMHGP, XMHU and XMHRP in abutting tap rings that form one n-well on na, and XMHGN and XMHRN in substrate rings 1.5 um further east, crossed by Metal3 tracks for na, g, nb and Y |
| 33.9 to 60.1 | XCBOOT at the west (x 1.4 to 27.6) |
| 46.5 to 48.5 | channel for the HV gates (g, ck, pab) |
| 48.5 to 63.2 | XQU above XQD (x 34.7 to 57.9) |
| 63.6 to 64.8 | second VSS rail |

The LV columns follow the schematic's stages from west to east (clock buffers, delay, the bottom-plate driver XMPP/XMNP, pab, the NAND, yb, the NOR and the static NAND on Y). Their sources and drains leave the straps 0.6 um sideways and run on Metal2 to the tracks, and a Metal4 column at a fixed x joins each net's tracks in the three channels. XMHC's source reaches the VDD rail on Metal2, and a Metal4 column at x = 57.0 takes VDD up to the collector of XQU. A Metal4 column at x = 59.4 joins both VSS rails, the HV substrate rings and the emitter of XQD.

The boosted nodes are kept to the HV group. The top plate leaves XCBOOT on a TopMetal1 lead 2 um wide and about 3 um long and comes down at x = 29.2, clear of the Metal5 bottom plate, to a Metal3 track of about 10 um across the three na straps. The HV PMOS rings are tied to na through Via1 on their south edges. nb is a Metal3 track of 11 um over the HV straps and a Metal4 column of 14 um up to the middle of XQU's base strip. The bottom plate pa is reached through a Metal5 lead south of the plate, because Magic's rules refuse a Via4 on the plate itself (MIM.i). No LV device shares a well with na, nb or g. The LV PMOS wells are on VDD and end at y = 25.4, about 8 um below the HV well.

## Checks

`tools/bsdrv_layout.sh` netlists the cell, draws it, writes `build/bsdrv_layout/og_bsdrv_n.toml` (`row = false`, ports `CLK A Y VDD VSS`) and runs `signoff run build/bsdrv_layout/og_bsdrv_n.toml --only drc,lvs -v`. At the last commit of this branch it printed:

| Check | Result |
|---|---|
| drc | pass, no violation (density and antenna rules not run, as signoff notes) |
| lvs | pass, 35 devices and 5 ports match |

Magic's own DRC reports 65 errors, all of kinds that the device test cell shows too and the kit's deck accepts: CntB.b, CntB.h1 and LU.d inside the read-only npn13G2, and MIM.e where the TopMetal1 lead leaves the capacitor. `tests/cases/bsdrv_devices/marker.py` finds every HV device of the block inside ThickGateOx.

`tests/block.test` (about 25 s, 36 CPU-s) covers the refusals (an unplaced device, a device the netlist lacks, a device placed twice, a wire onto another net's terminal, a missing pin, a missing recipe, a row cell), the drc and lvs pass above, the marker check, and an LVS fail on a recipe without the TopMetal1-to-Metal5 via that joins the top plate to na. `tests/bsdrv_devices.test` still passes all 27 of its tests after the gate pad proc moved.

## Left to do

- Enter og_bsdrv_n in `signoff/ogbus.toml` as a `[[cell]]` with `row = false` and turn `built` on in `cells/library.tcl`. Neither is done here, so that the library build and main's CI are unchanged.
- Write the LEF. The properties FIXED_BBOX and LEFclass BLOCK are set, but the .mag holds only the top cell, so the LEF must come from the GDS or from a run that saves every cell.
- Extract the block and run the driver's spec rows on it. The boost needs the 10x MIM rule to hold with wiring added, and the schematic met it with 8 % to spare. The long parts of the boosted nodes are nb's Metal4 column and the na track. If they cost too much, XQU can move down beside the HV group.
- The bootstrap-contact fault: its patch can remove the line `via na $plate_x 37.0 6 5` of the recipe, which `tests/block.test` already shows LVS to catch.
- Area: the MIM takes 686 um2 of the 3888 um2. A tap ring on every LV finger costs most of the LV rows' area, and the space east of XCBOOT above the HV group is partly empty. The area row against sg13g2_buf_16 is not written.
