# Characterisation

Every built cell is characterised at the three corners of the specification on the netlist that `signoff extract` writes, with the kit's ngspice models of that corner. The runs are plain ngspice decks written by `char/decks.tcl`, one folder and one thread each, and `make characterise` runs them in parallel. `char/liberty.tcl` reads what they printed and writes `build/lib/ogbus_CORNER.lib`, and `gen/verilog.tcl` writes the Verilog models from the typical Liberty.

## Arcs

The arcs come from the function and three-state condition in `cells/library.tcl`. For each input, every state of the other inputs in which that input moves the output is a side state, and each side state gets one deck. A timing deck steps through the whole grid in one session with `alterparam` and `reset`. At each point it runs both edges of the input, each as a transient of its own that starts from the DC operating point at the input's level before the edge.

| Figure | Definition |
|---|---|
| Grid | the index of the kit counterpart's first `cell_rise` table at that corner, 7 slews by 7 loads |
| Input edge | a straight ramp whose 20 % to 80 % time is the slew index |
| Delay | input 50 % to output 50 %; where several side states exist, the slowest at each point, with its own slew |
| Slew | output 20 % to 80 % |
| Enable | the output starts at the other rail, held there through 1 kOhm until 20 ps before the enabling edge |
| Turn-off | input 50 % until the current into a source holding the output at VDD/2 has fallen to a tenth of its enabled value; it does not depend on the load, and stands as its own transition |
| Energy | charge from VDD over the event's window (see below), less the static current of the final state over the same time, times VDD, less C VDD^2 of the load when the output rises; the mean over side states |
| Turn-off energy | the same for the disabling edge of a three-state enable, with the output held at its driven rail (see below) |
| Input capacitance | charge over swing of an edge of 50 ps (20 % to 80 %) in every side state, with the lightest load, averaged over the side states |
| Off capacitance | charge over swing of a source sweeping the disabled output over the rails, the larger of the states that disable it |
| Leakage | supply power at the DC operating point of every input state |
| max_capacitance | the largest load of the grid |

## Energy

Each output event is read over a window that starts 50 ps before the input's edge and ends only when the cell has settled. The deck checks the window's end against two conditions:

- the output is within 0.1 % of VDD of its final rail;
- the mean supply current over the last 5 % of the window is within a factor of 100 of the static current of the final state, either way.

The first window ends one input ramp (0 to 100 %) plus 0.2 ns plus 5 ns/pF of load after the edge has ended. Where it has not settled, the transient is paused there and resumed, and each extension makes the window 1.25 times as long. A window that has not settled after 24 extensions prints an error line, which `char/measure.tcl` rejects, so the run fails and nothing of it is read. A window that settles early ends early, so light loads get short runs.

The static current of each final state is the supply current at the DC operating point with every input held at its final level, computed once per deck. We use the operating point for og_dmux2_1 too, because every final state of its arcs is driven: X high with a conducting evaluate path, or the precharge. These currents agree with the leakage of the same states in the static deck within 0.1 % (og_dmux2_1, whose leakage is read at the end of a transient there, differs most). The disabled state with the pull in place has no counterpart there. A final state that draws no current from VDD fails the run. The energy takes the static current off over the whole window.

The factor of 100 is wide on purpose. A node that only leakage moves, such as the stack node of a disabled driver or the precharge node after CLK falls, approaches its DC level with a current that falls as 1/t. We continued three such runs to 1 us (og_einvn_2 disabled and og_dmux2_1 after CLK falls, both at the typical corner, and og_mux2_2 after S falls at the slow corner, each at 0.174 ns and the lightest load). Their supply currents took 4 to 90 ns to come within a factor of 10 of the static current and 30 to about 700 ns to come within a factor of 2, while the charge each drew beyond its static current after its window had ended was 0.10 to 0.43 fC.

A small negative energy is physical. While A of og_einvn_2 rises, charge flows back into VDD through the gate capacitance of the A-gated PMOS, and less than that comes out of VDD when Z falls, so 40 of the 49 `fall_power` entries from A are negative at the slow corner (the least is -1.10 fJ). At the slowest slew the current through both devices during the edge outweighs it and the entries turn positive.

A three-state enable input has two events in its deck:

- Enabling: the output starts at the other rail, held there through 1 kOhm until 20 ps before the edge, and is then driven to its level. The load's C VDD^2 is taken off where it rises.
- Disabling: the output starts driven at its level and stays held there through 1 kOhm to that rail, with the grid's load on it, while the edge turns the driver off. Nothing is taken off for the load, whose level does not move, and the static current subtracted is that of the disabled state with the pull in place. The pull draws nothing from VDD.

Liberty counts Z to 1 and 0 to Z as rising, 1 to Z and Z to 0 as falling. The `rise_power` from the enable input is therefore the mean of its enabling edge to 1 and its disabling edge from 0, and the `fall_power` the mean of the other two, so the two tables together give a full cycle of the enable input, averaged over the data input.

## Precharged cells

og_dmux2_1 is described by its precharge condition `!CLK` in `cells/library.tcl`, as signoff's `precharge` setting describes it. Its output can only rise while CLK is high and falls only when CLK falls, so the characteriser treats its inputs as follows.

- CLK has both edges in every state of the other inputs that lets it move X, as a static input would.
- D0, D1 and S have only the arcs in which an edge raises X while CLK is high, including the falling S that selects a high D0. Each deck first raises CLK at 0.1 ns, so the cell has precharged, and moves the input once at 0.6 ns. The Liberty gives these arcs only `cell_rise`, `rise_transition` and `rise_power`, and the Verilog model one delay for both edges.
- Leakage is read at the end of a 2.5 ns transient that starts in the precharge, because the evaluating node has no unique DC operating point.
- D0, D1 and S get `setup_rising` and `hold_falling` to CLK, as scalar tables at the middle slew and load of the grid.

Each constraint is searched by bisection in one ngspice session a pin, first at zero offset and then between 0 and 1 ns until the interval is within a tenth of the value or 5 ps. A constraint is never negative, because the inputs must settle before CLK rises and stay until it falls. The criterion depends on what the input's edge does to the function while CLK is high:

| Check | Edge turns the function | Passes when |
|---|---|---|
| setup | from 1 to 0 | X stays under a tenth of VDD through the high phase |
| setup | from 0 to 1 | X has crossed half of VDD at CLK's midpoint plus 1.1 times the CLK-to-X delay of an input that settled 1.5 ns earlier |
| hold | from 0 to 1 | X stays under a tenth of VDD after an input edge that follows CLK's falling midpoint by the offset |

The setup is the greatest over side states for each input edge. The hold is one value for both edges, the greatest over side states and edges. `tests/constraint.test` runs the search on a stand-in cell whose boundaries follow from its ramps, just inside and just past each criterion, and `tests/launch_sta.test` times three launches into og_dmux2_1 in OpenSTA at each corner (see `doc/cells.md`).

The kit counterparts of the built cells go through the same runs at the typical corner, into `build/lib/reference_typ_1p20V_25C.lib`, which only `reports/kit_compare.md` reads. `make kit-compare` runs them, and `make` and CI leave them out.

## Cost

Each run records the CPU time of its ngspice process in `cpu.txt` beside its output, and `.ci/run` prints the wall and CPU time of every step. `tclsh tools/char_cost.tcl CI_LOG` turns both into the table below. It was made from the two-core run `taskset -c 0,1 .ci/run` on a fresh clone of commit f8061fd, which was green in 1337 s, with nothing else running on those cores.

| Run | Runs measured | Mean CPU (s) | Total CPU (s) |
|---|---|---|---|
| timing | 66 | 21.9 | 1445 |
| disable | 12 | 1.8 | 21 |
| constraint | 9 | 3.9 | 35 |
| static | 12 | 4.5 | 54 |
| offcap | 6 | 0.7 | 4 |

A timing deck steps 49 grid points, so one point of both edges costs about 0.45 CPU-s. The static deck holds the leakage of every input state and the capacitance of every input.

The projection counts the runs that `char/char.tcl` would write for every row cell of `cells/library.tcl` at the three corners, at the measured mean of each kind. The drivers are counted as 30 CPU-s a run (a schematic-level run of a bootstrapped driver over 80 ns took 27 to 34 CPU-s), 30 runs each for their rows and faults, and a Liberty of 5 loads by 5 slews at three corners. The other steps are taken as measured.

| Part of the full library | Runs | CPU (min) |
|---|---|---|
| og_mux2_1, og_mux2_2, og_mux2i_1, each | 21 | 6.8 |
| og_mux4_1 | 195 | 70.3 |
| og_einvn_2, og_einvn_4, og_ebufn_4, og_ebufn_8, each | 21 | 3.7 |
| og_dmux2_1 | 42 | 11.8 |
| og_bsdrv_n, og_bsdrv_p, each | 105 | 52.5 |
| other steps as measured (cells, block, test, signoff) | | 12.6 |
| total | | 235 |

That is about 117 minutes on two cores, against the 45 that the project allows. Two parts carry most of it. og_mux4_1 has eight side states for each data input, and each gets a deck of its own. The drivers' runs are long transients. Neither is built, and the cuts for them (fewer side states where the others cannot move the delay, the drivers' runs from a stored periodic state) are to be measured when they are. The figure stays on `signoff/pending` as `study:ci_two_cores`.

Two changes moved the cost of the present library:

- The kit counterparts' 28 runs at the typical corner are left out of the build and CI, because only `reports/kit_compare.md` reads them. They took 619 CPU-s against 2016 CPU-s for our own 105 runs (the `cpu.txt` of each run after `make -j8 kit-compare` at commit 2f1b423, on eight cores with other work beside them), so CI runs about a quarter less.
- Windows that end only once the output has settled, and the disabling edges of TE_B, cost about 10 % more CPU than the fixed windows they replaced. Every timing deck of the same cells, run two at a time under `/usr/bin/time` with the old and new decks interleaved under the same load, took 1827 CPU-s at commit 2793118 and 2005 CPU-s with the change (commit 7d598d6). The disabling edges make up most of the difference (TE_B decks 304 against 441 CPU-s).

## Cross-checks

- `tests/offcap.test` measures the off capacitance of og_einvn_2 and og_ebufn_4 again as a small-signal AC admittance at VDD/2 and requires the Liberty value within a ratio of 1.3. A planted patch that doubles the characterised value must fail it. At the typical corner the ratio is 0.86 for og_einvn_2 and 1.00 for og_ebufn_4, whose output devices are gated by NAND and NOR and so do not depend on A.
- `tests/input_cap.test` measures the input capacitance of og_einvn_2 A and og_mux2_2 D0 at the typical corner again, in a deck of its own over the side states worked out from each function, and requires each of the three Liberty values within 5 %.
- `tests/handcalc.test` compares one delay of og_einvn_2 with the ramp-input delay of Advanced Information Device Engineering, Lecture 7 (section on transient response).
- `tests/energy.test` runs og_einvn_2's A at the typical corner as a periodic toggle (10 ns at each level, 2 periods of warm-up, then 6 periods read) at 0.0966 ns and 51.4 fF, entry [1][1] of the grid. It integrates the supply charge over each half period, takes off the held state's static current and, where Z rises, C VDD^2. Each of `rise_power` and `fall_power` must lie within 10 % or 0.5 fJ, whichever is wider, of its own half. A whole-period figure would not do, because it sees only the sum, and there the two tables differ by 8 fJ. Planted patches that halve the rise energy and that exchange rise and fall must fail it.
- `tests/settle.test` runs the timing deck on a stand-in cell whose output and supply current follow known time constants, just inside and just past the rail share, the current factor on both sides and the count of extensions, and checks that a window which never settles fails.
- `tests/char.test` holds the parser of the ngspice output, the pick of the slowest state and the energy arithmetic to cases of their own, and checks that every `max_capacitance` and every specify delay is the value it should be.
- signoff's arcs check simulates the tables again at sample points.
