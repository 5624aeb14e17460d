# Characterisation

Every built cell is characterised at the three corners of the specification on the netlist that `signoff extract` writes, with the kit's ngspice models of that corner. The runs are plain ngspice decks written by `char/decks.tcl`, one folder and one thread each, and `make characterise` runs them in parallel. `char/liberty.tcl` reads what they printed and writes `build/lib/ogbus_CORNER.lib`, and `gen/verilog.tcl` writes the Verilog models from the typical Liberty.

## Arcs

The arcs come from the function and three-state condition in `cells/library.tcl`. For each input, every state of the other inputs in which that input moves the output is a side state, and each side state gets one deck. A timing deck steps through the whole grid in one session with `alterparam` and `reset`, and times both edges of the input at each point.

| Figure | Definition |
|---|---|
| Grid | the index of the kit counterpart's first `cell_rise` table at that corner, 7 slews by 7 loads |
| Input edge | a straight ramp whose 20 % to 80 % time is the slew index |
| Delay | input 50 % to output 50 %; where several side states exist, the slowest at each point, with its own slew |
| Slew | output 20 % to 80 % |
| Enable | the output starts at the other rail, held there through 1 kOhm until 20 ps before the enabling edge |
| Turn-off | input 50 % until the current into a source holding the output at VDD/2 has fallen to a tenth of its enabled value; it does not depend on the load, and stands as its own transition |
| Energy | charge from VDD over the event, less the standing current over the same time, times VDD, less C VDD^2 of the load when the output rises; the mean over side states |
| Input capacitance | charge over swing of an edge of 50 ps (20 % to 80 %) in every side state, with the lightest load, averaged |
| Off capacitance | charge over swing of a source sweeping the disabled output over the rails, the larger of the states that disable it |
| Leakage | supply power at the DC operating point of every input state |
| max_capacitance | the largest load of the grid |

The kit counterparts of the built cells go through the same runs at the typical corner, into `build/lib/reference_typ_1p20V_25C.lib`, which only `reports/kit_compare.md` reads.

## Cross-checks

- `tests/offcap.test` measures the off capacitance of og_einvn_2 again as a small-signal AC admittance at VDD/2 and requires the Liberty value within a ratio of 1.3. A planted patch that doubles the characterised value must fail it.
- `tests/handcalc.test` compares one delay of og_einvn_2 with the ramp-input delay of Advanced Information Device Engineering, Lecture 7 (section on transient response).
- `tests/char.test` holds the parser of the ngspice output, the pick of the slowest state and the energy arithmetic to cases of their own, and checks that every `max_capacitance` and every specify delay is the value it should be.
- signoff's arcs check simulates the tables again at sample points.
