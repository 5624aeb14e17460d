# OGBUS

OGBUS is an open library of bus cells for IHP SG13G2: upset-tolerant multiplexers, three-state drivers, a bus holder, a precharged dynamic multiplexer and two bootstrapped BiCMOS drivers. The row cells sit in the kit's 3.78 um CoreSite rows and share their rails, so a block can mix them freely with sg13g2_stdcell. The two drivers are macros with their own LEF.

Every cell starts as an xschem schematic drawn with the kit's device symbols. A Tcl generator running in Magic batch mode reads the schematic's netlist and a short layout recipe, draws each device with the kit's Magic device generators and writes GDS, a Magic view and LEF. Timing and power views come from our own ngspice runs on the netlist that `signoff extract` writes, and the Verilog models from the same cell table.

## Cells

| Cell | Function | Kit counterpart | State |
|---|---|---|---|
| og_mux2_2 | X = S ? D1 : D0, double drive | sg13g2_mux2_2 | layout and timing views pass signoff's checks |
| og_einvn_2 | Z = !A while TE_B = 0, else high impedance | sg13g2_einvn_2 | layout and timing views pass signoff's checks |
| og_mux2_1, og_mux2i_1, og_mux4_1 | multiplexers | sg13g2_mux2_1, sg13g2_mux4_1 | planned |
| og_ebufn_4 | Z = A while TE_B = 0, else high impedance | sg13g2_ebufn_4 | layout and timing views pass signoff's checks |
| og_dmux2_1 | X = CLK & (S ? D1 : D0), precharged with keeper | sg13g2_mux2_1 for comparison | layout and timing views pass signoff's checks |
| og_einvn_4, og_ebufn_8 | three-state drivers | sg13g2_einvn_4, sg13g2_ebufn_8 | planned |
| og_busholder_1 | holds the last driven level of a bus | sg13g2_sighold | planned |
| og_bsdrv_n, og_bsdrv_p | bootstrapped BiCMOS line drivers | sg13g2_buf_16 for comparison | og_bsdrv_n's layout and LEF pass signoff's checks and its spec rows pass except the area, speed and well-bias rows, which it misses; its Liberty and Verilog and og_bsdrv_p are planned |

`cells/library.tcl` holds the ports, functions and counterparts of all twelve cells. Areas beside the kit are in `reports/area.md`, delays, capacitances, leakage and energy beside the kit in `reports/kit_compare.md`, and everything that is not met yet is listed in `signoff/pending`.

## Views

| View | Files | Made by |
|---|---|---|
| Layout | `build/gds/CELL.gds`, `build/mag/CELL.mag` | `gen/ogbus.tcl` in Magic, `gen/block.tcl` for og_bsdrv_n |
| Abstract | `lef/CELL.lef` | Magic's `lef write` and `gen/lef.tcl` |
| Timing and power | `lib/ogbus_typ_1p20V_25C.lib`, `lib/ogbus_slow_1p08V_125C.lib`, `lib/ogbus_fast_1p32V_m40C.lib` | `char/` on ngspice 45 (see `doc/characterisation.md`) |
| Function | `verilog/CELL.v` | `gen/verilog.tcl`, with the typical Liberty's delays at the middle of the grid |

The committed views are copies of the built ones, held equal by signoff's rebuilt check.

## Row template

The row template is read from the kit's own sg13g2_inv_1 and sg13g2_fill_1 and from its LEF by `tech/read_kit_template.py`, which writes `tech/template.tcl`. Our cells follow it: Metal1 rails 0.44 um wide on y = 0 and y = 3.78 um, continuous ptap and ntap strips under the rails with contacts on a 0.48 um pitch, the kit's NWell and pSD edges, widths in whole 0.48 um sites and Metal1 pins on the 0.48 um column grid.

This kit has no sg13g2_tapcell and no endcap. Its cells tie their wells inside, as ours do, so the abutment check pairs every row cell with sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1.

## Layout style

Devices sit in one NMOS row and one PMOS row on a 0.255 um half-pitch, with fingers of a stack sharing their contacted diffusion. The recipe names the order of the fingers, the poly bars and gate contacts, the track of each internal net and the device terminal of each pin. Internal nets run in Metal1 in the channel between the rows and at the edges of the device rows, where a crossing contact is shortened to clear them. A few nets of og_mux2_2 run in Metal2 over the device rows. The generator refuses a recipe whose nets would touch or crowd each other, a finger wider than its band (0.74 um NMOS, 1.12 um PMOS) and a pin with no Via1 site on its grid column clear of the cell's own Metal2.

## Routed block

`block/` holds an OpenROAD-flow-scripts design on the ihp-sg13g2 platform that uses every built row cell. A four-bit bus has one og_ebufn_4 and one og_einvn_2 on each bit, with exactly one of them enabled, and is sampled by kit flip-flops and steered by og_mux2_2. og_dmux2_1 takes its inputs from flip-flops on the inverted clock, and its X is captured by another one. Its top is a structural netlist given to the flow as `SYNTH_NETLIST_FILES`, because Yosys refuses a net with several three-state drivers.

A user's block needs the same three measures:

- Our Liberty of each corner is given in `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS` and `ADDITIONAL_FAST_LIBS`. The platform builds its timing libraries from these and never reads `ADDITIONAL_LIBS`, and without our Liberty the flow places and times our cells as black boxes.
- Every net on the Z pin of an og_einvn_* or og_ebufn_* is marked dont_touch before the floorplan and released after it (`block/dont_touch.tcl` and `block/release.tcl` as `PRE_FLOORPLAN_TCL` and `POST_FLOORPLAN_TCL`). The floorplan's dead-logic removal would otherwise keep only one driver of each bus net. No instance is marked, so the resizer can buffer the nets into our cells' inputs, and the flow runs all its repair steps.
- The inputs of og_dmux2_1 get `set_multicycle_path 0 -setup -rise_from` the clock in the SDC, so that OpenSTA fails a launch on the evaluate edge (see `block/constraint.sdc`).

X of og_dmux2_1 is valid only while CLK is high, and the clean capture is a flip-flop on the inverted clock. Its hold is X's precharge after CLK falls against that flip-flop's clock edge, and OpenSTA times it as a path of the clock through og_dmux2_1, which the flow's hold repair does not see (a `HOLD_SLACK_MARGIN` of 0.1 ns changed nothing). In our block it is met by 21 ps at the typical corner and 6 ps at the fast one, so a user's block must keep the inverter of the capture clock short, or add delay between X and the capture.

Without `CORNERS` set, the flow reads only the typical Liberty, and it places, repairs and reports at that corner alone. A violation at the slow or fast corner is therefore not repaired, and a user's block must be timed at both afterwards, as `block/sta.tcl` does for ours.

`tests/bus_drivers.test` checks on the routed database that every bus bit keeps all its drivers. `tests/block_fanout.test` runs the flow on `tests/cases/block/fanout/`, in which one select net drives the S pins of sixteen og_mux2_2 beside the same bus, and checks that it routes, keeps every driver and buffers the select net. It takes two to three minutes. `make block-timing` writes `reports/block_timing.md` with the block timed at the three corners and the flow's own worst slacks beside ours.

## Set-up

The library needs `$PDK_ROOT` with ihp-sg13g2, `$FLOW_HOME` with OpenROAD-flow-scripts, Magic 8.3, xschem 3.4, netgen, ngspice 45, OpenROAD and OpenSTA, Icarus Verilog, KLayout's Python module under `$PYTHON_EXE`, tclsh with tcltest, pytest, and `signoff`, the project's sign-off command.

    make -j$(nproc)   # netlists, layouts, LEF, extraction, characterisation, Verilog and the routed block, under build/
    make test         # the Tcl and Python tests; the last line reads "N passed, N failed"

Either command may come first, because `make test` first builds everything its tests read.

`signoff run signoff/ogbus.toml` judges the library. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list. `.ci/run` installs what it needs, runs both commands and the whole sign-off, and prints `signoff/pending`.

`make views` copies the built LEF, Liberty, Verilog and template over the committed ones after a deliberate change. `make kit-compare` characterises the kit counterparts and writes `reports/kit_compare.md`, `make reports` writes `reports/area.md` after a whole sign-off run, and `make block-timing` writes `reports/block_timing.md`. The build and CI leave the kit counterparts out.

For og_bsdrv_n (see `doc/bsdrv.md`), `make bsdrv-schematic` runs every bench of the driver on its schematic, one after another, `make bsdrv-terminals` writes the terminal voltages of its devices at each corner to `reports/bsdrv_terminals.md`, `make bsdrv-vbe` prints the VBE of its pull-up HBT at each corner, and `make bsdrv-picture` draws `doc/og_bsdrv_n_schematic.svg` from the schematic. `tests/cases/bsdrv_devices/check.sh` draws a test cell with one of each of the driver's HV MOS, MIM and HBT devices from `gen/devices.tcl` and runs signoff's drc and lvs on it.
