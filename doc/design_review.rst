Design review findings
======================

Before any design work, three reviewers worked failing cases against the plan (the shared design review of the plan). Their findings are tracked here with the test or run that covers each. A status of *passing* means the named test or signoff item passes on the current commit; *open* means the part is not built yet and the finding stands on ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - O1
     - A bus bit with several three-state drivers and a holder stops ORFS synthesis at ``check -assert`` (multiple conflicting drivers).
     - high
     - The block's top is a structural netlist given as ``SYNTH_NETLIST_FILES``, and our cells are kept with ``set_dont_touch``.
     - The routed block under ``block/`` (one og_ebufn_4 and one og_einvn_2 on each of four bus bits), signoff's routed check, and ``tests/bus_drivers.test``, which reads the routed database and fails a netlist with a driver that the block lacks or has on another net. Building the block showed where a flow drops drivers. The floorplan's ``eliminate_dead_logic`` keeps only one driver of a net, so the bus nets (not the instances) are marked dont_touch for the floorplan alone. The resizer stopped on a net with several drivers (RSZ-0074) only while the flow had no Liberty of our cells, and the repair after global routing runs again now that it reads ours. ``tests/block_fanout.test`` routes a case whose select net drives 16 og_mux2_2 S pins and requires the net to be buffered and every driver kept.
     - passing for og_einvn_2 and og_ebufn_4
   * - O2
     - Reading ``w`` as the finger width, or as the total but drawn per finger, breaks LVS or DRC of every multi-finger device.
     - high
     - ``w`` is the total width. The generator draws ``w/ng`` per finger and refuses a finger wider than its band.
     - ``tests/generator.test``: finger-kit-einvn and finger-kit-einvn-pmos (the kit's ``w=1.48u ng=2`` and ``w=2.24u ng=2`` give 0.74 um and 1.12 um fingers), finger-at-band, finger-past-band, finger-past-pmos-band. ``signoff run``: lvs of og_einvn_2 and og_mux2_2.
     - passing
   * - O3
     - A boosted-node switch gated from 0 to VDD crowbars the N-type driver or lets the P-type output 1 for A = 0.
     - high
     - Complementary HV pairs or boosted gates on the boosted node, an A-dependent boost in the P-type, the topology settled as a schematic first, and a measured reverse VBE row.
     - Driver spec rows for both values of A at all corners, the logic check, the study's peak current per emitter.
     - open (``cell:og_bsdrv_n``, ``cell:og_bsdrv_p``)
   * - O4
     - Under an empty HOME the netlister misses the kit's symbols, and with the kit's xschemrc writes the ``.subckt`` line as a comment.
     - medium
     - The command uses ``--rcfile`` and ``top_is_subckt`` and writes to ``build/xschem``. ``gen/netlist.sh`` runs it with HOME, TMPDIR and xschem's scratch folder under ``build/`` and keeps undo in memory, so parallel runs do not collide.
     - ``tests/netlist.test``: netlist-og_einvn_2 and netlist-og_mux2_2 under a fresh empty HOME (one ``.subckt`` with the ports of ``cells/library.tcl``, no IS MISSING line, HOME left empty), netlist-unknown-symbol.
     - passing
   * - O5
     - A dynamic input launched on the evaluate edge falls after the precharge node discharged, and Liberty with only combinational arcs calls it legal.
     - medium
     - Inputs of dynamic cells come from negative-edge flip-flops or latches open while CLK is low, and Liberty gives ``non_seq_setup_rising`` to CLK.
     - ``tests/launch_edge.test``: an ngspice bench on the extracted og_dmux2_1 and kit cells at every corner, in which D0 launched by sg13g2_dfrbpq_1 on CLK gives a wrong X and Q in every cycle where D0 falls, and the same pattern launched on the inverted clock or by sg13g2_dllrq_1 open while CLK is low gives the right one. Liberty gives ``setup_rising`` and ``hold_falling`` instead of the non_seq checks (finding R1 below). ``reports/block_timing.md`` shows the checks of og_dmux2_1 in the routed block.
     - passing for og_dmux2_1; open for the drivers (``cell:og_bsdrv_n``, ``cell:og_bsdrv_p``)
   * - L1
     - With the holder's keeper cut, a plain wait-and-read test still passes, and the inner node's Qcrit rises.
     - high
     - A disturb-and-restore hold test, the holder's Qcrit as the least over bus node and inner node, and a floor row that carries the fault.
     - Fault entries on busholder_hold and qcrit_busholder_floor, and both rows on the intact cell.
     - open (``fault:feedback_cut``)
   * - L2
     - Qcrit rows with no reference node, and a search that never fails read as 200 fC.
     - high
     - A named reference node for every listed node, the bound kept as a bound, the strike time swept, a missing reference failing.
     - Unit tests of the Qcrit reader, and a bench on og_bsdrv_n under the ceiling.
     - open (``study:qcrit``)
   * - L3
     - A swing measure that never triggers voids the fault run.
     - high
     - Swing read with ``find ... at=``, delays in their own bench under ``may_fail``, "no crossing" in the study.
     - The bootstrap contact fault failing bsdrv_n_swing, and a test that a waveform with no crossing gives a failure.
     - open (``fault:bootstrap_contact``)
   * - L4
     - A stopped clock droops the driver output and deepens the reverse VBE at the restart.
     - medium
     - A stopped-phase swing row and reverse-VBE rows measured through a restart.
     - The stop bench at the slow corner and 0.2 pF.
     - open (``ogbus:spec:bsdrv_n_stop_swing``)
   * - L5
     - The off pull-down's VCE comes within 39 mV of BVCEO at the fast corner, which signoff does not judge.
     - medium
     - Every stress row at every corner with VDD at 1.32 V, over the load range.
     - The stress rows, with a case just past each bound failing in the bench's tests.
     - open (``ogbus:spec:bsdrv_n_vce``)
   * - B1
     - The CI budget did not add up on two cores.
     - high
     - A budget in CPU-minutes, one session per arc deck, screened Qcrit searches, the full driver sweep outside CI.
     - ``.ci/run`` prints each step's wall time and the number of ngspice runs. ``taskset -c 0,1 .ci/run`` at commit 4913ec6 took 587 s with two cells and the routed block, 418 s of them for 56 characterisation runs and 95 s for the block, so the full library is not shown to fit yet.
     - open (``study:ci_two_cores``)
   * - B2
     - On the kit's load grid an HBT sized at 1 pF carries about 1.8 times its rated current.
     - high
     - The drivers' Liberty stops at the largest load where the swing rows hold, with ``max_capacitance``, and a spec row bounds the current per emitter.
     - The current-per-emitter rows at 1 pF and 1.32 V.
     - open (``ogbus:spec:bsdrv_n_ic_per_emitter``)
   * - B3
     - HV devices shorter than 0.6 um (NMOS) or 0.5 um (PMOS) lose their 3.3 V rating.
     - medium
     - The generator refuses them.
     - ``tests/generator.test``: netlist-hv-nmos-short, netlist-hv-nmos-at-limit, netlist-hv-pmos-short.
     - passing
   * - B4
     - Charge over swing and AC admittance differ by 12 to 17 % on the off three-state output, and the state of A moves it by 27 %.
     - medium
     - Both methods in the A state of the larger value, and a ratio within 1.3 accepted.
     - ``tests/offcap.test`` on og_einvn_2 (AC admittance at 10 MHz in the larger A state, ratio within 1.3), and the fault einvn_2_offcap_doubled, which must fail it.
     - passing

Second review
-------------

Five cases were raised by reading the plan and the specification. Each concerns a part that is not built yet, so the rule is written into the part's description in ``doc/cells.md`` and the case stands on the pending list until the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Rule
     - Pending key
   * - 1
     - og_dmux2_1 has only a setup constraint to the rising CLK, so a data or select input that changes while CLK is high (a negative-edge launch through clock skew, or an ordinary rising-edge launch) corrupts X and timing still passes.
     - high
     - Every data and select input of a dynamic cell also gets a hold constraint to the falling CLK edge, taken over the same high phase.
     - ``review:dynamic_hold``
   * - 2
     - Nothing checks that a lone driver can flip a bus against the holder, so a strong holder can leave the bus near mid-rail while every row passes.
     - high
     - A row of our own: og_einvn_2 and sg13g2_einvn_2, each alone, flip a held bus both ways at the largest bus load and every corner, within a delay that block timing includes.
     - ``review:holder_overwrite``
   * - 3
     - Swing as (VOH - VOL)/VDD cannot see a wrong level where Y should hold, and hides a poor low level behind overshoot.
     - high
     - The swing figure is the least, over every phase and both values of A, of V(Y)/VDD where Y should be high and 1 - V(Y)/VDD where it should be low.
     - ``review:swing_definition``
   * - 4
     - A driver loaded below 0.2 pF sees more overshoot than the stress rows were run at, and no timing tool warns.
     - medium
     - The drivers' load grid starts at 0.2 pF and their Liberty gives ``min_capacitance`` 0.2 pF on Y.
     - ``review:driver_min_load``
   * - 5
     - A rising-edge flip-flop capturing a dynamic output reads only the precharge level, and OpenSTA reports no violation.
     - high
     - X and Y of the dynamic cells are valid only while CLK = 1. The block captures them with latches open while CLK = 1, checks hold against the precharge and simulates its netlist once.
     - ``review:dynamic_capture``

Review of the second review's rules
-----------------------------------

The rules above change choices that the plan fixes, so before any part was built a reviewer who had only the plan and the change worked failing cases against them. The reviewer ran OpenSTA, OpenROAD, Icarus Verilog and ngspice on stand-in circuits (kit cells and a domino mux drawn from kit devices), and the cases, numbers and runs are in ``doc/plan_change_review.rst``. The amended rules are in ``doc/cells.md``. Every finding concerns a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - To be covered by (pending key)
   * - R1
     - OpenSTA places the CLK edge of a ``non_seq`` check at 0 ns, so ``non_seq_setup_rising`` fails the correct negative-edge launch by half a period and ``non_seq_hold_falling`` passes a rising-edge launch.
     - high
     - ``setup_rising`` and ``hold_falling`` with ``set_multicycle_path 0 -setup`` on the dynamic inputs.
     - An OpenSTA case with three launches into og_dmux2_1 at each corner, of which exactly the rising one fails (``review:nonseq_edges``).
   * - R2
     - A falling input matters only near the rising edge and a rising one is followed by the output, so a hold searched near the falling edge has no cell boundary.
     - medium
     - The hold is the larger of zero and the 10 % runt boundary of rising data, one value, 10 % steps, at the middle slew.
     - An ngspice bench per dynamic cell and corner, quiet at the Liberty hold and disturbed one delay before the falling edge (``review:dynamic_hold``).
   * - R3
     - A latch open while CLK = 1 passes the precharge level for 105 to 160 ps every cycle.
     - medium
     - Latch capture only where its output feeds static logic ending in a register, otherwise a flip-flop on the inverted clock.
     - A deck of og_dmux2_1 into sg13g2_dlhq_1 and a netlist rule over the block (``review:dynamic_capture``).
   * - R4
     - Icarus Verilog ignores timing checks and the models are combinational, so one gate-level run sees none of these hazards.
     - medium
     - A checker in the block's testbench that fails on a dynamic input changing while its CLK is 1.
     - A fault launching one og_dmux2_1 input from a rising edge, failed by the checker and by OpenSTA (``review:gate_level_checker``).
   * - R5
     - The holder pushes a rising bus out by 10 to 13 % beyond the STA delay at 0.6 pF, and by 26 to 33 % with two holders, which block timing never sees.
     - medium
     - One margin read by the overwrite row and the block's derate, rows at the smallest and largest load through A and TE_B.
     - The overwrite row, and a fault doubling the holder's keeper (``review:holder_overwrite``).
   * - R6
     - With a CLK-to-Y arc, OpenSTA reports neither a load under ``min_capacitance`` nor one over ``max_capacitance`` on Y.
     - medium
     - The block's timing script checks each driver net against the Liberty limits.
     - The script, with a case below the minimum that fails (``review:driver_min_load``).
   * - R7
     - The first phase after power-up can fail a good driver's swing, and the bootstrap fault no longer gives half the swing.
     - low
     - Count phases from the second full clock cycle, and state the fault's expected figure.
     - The swing bench and the fault entry (``review:swing_definition``).
   * - R8
     - A hold search adds about 10 CPU-minutes to a two-core run already near its limit (estimate).
     - low
     - Scalar constraints searched in the same session as the setup.
     - The timed CI run under ``taskset -c 0,1`` (``study:ci_two_cores``).
   * - R9
     - The drivers' Verilog delay point (1.0368 pF, sg13g2_buf_16's middle load) lies outside their 0.2 to 1.0 pF grid.
     - low
     - The drivers' Verilog delays come from the middle of their own grid.
     - signoff's liberty check on og_bsdrv_n (``cell:og_bsdrv_n``).

Where these findings stand for og_dmux2_1, the first dynamic cell built:

- R1 is passing. ``tests/launch_sta.test`` times three launches into og_dmux2_1 in OpenSTA at each corner with our Liberty, and only the rising-edge launch fails setup. Without the zero-cycle multicycle line it passes, as the finding says. The block's SDC carries the line for dm0. The drivers are not built (``review:nonseq_edges``).
- R2 is passing at the typical and slow corners and a listed miss at the fast corner. The characteriser searches the hold as the finding states, and it comes out at 0 ns at every corner. In ``tests/dynamic_hold.test`` X stays under 0.02 % of VDD at that hold. D0 one D0-to-X delay before CLK falls leaves a runt of 62 % and 66 % of VDD at the typical and slow corners, but only 35.6 % at the fast corner, short of the 50 % that the test asks for. CLK's ramp at the middle slew is 549 ps, so the precharge begins before CLK's midpoint. The drivers are not built (``review:dynamic_hold``).
- R3 and R4 are open. The block captures X with a flip-flop on the inverted clock, and ``reports/block_timing.md`` gives the hold of that capture against the precharge. The deck into sg13g2_dlhq_1 and the testbench checker are not built (``review:dynamic_capture``, ``review:gate_level_checker``).
- R8: the searches take one ngspice session for each input and corner, nine for og_dmux2_1. The two-core time is in ``study:ci_two_cores``.

Driver stage
------------

The plan's review has a second round on the driver stage, by one reviewer who read the plan, the locked rows and the driver and repair issues. D1, D3, D4 and D5 are tracked here. D2 concerns the block around the drivers and is taken with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - With the MIM's top plate unconnected, ngspice stops on a singular matrix, which signoff counts as an error and not as a catch. With a shunt the run completes, but the static keeper restores Y within a phase, so the swing row can miss the lost boost.
     - high
     - A large ``rshunt`` in ``[spice]`` with its reason, the swing rows at 200 MHz, the bsdrv_n_boost row on the base itself, and two fault entries, one for each row. A swing entry that passes stays as a listed miss.
     - The floating-plate copy of the schematic, ``tests/cases/og_bsdrv_n_floating_plate/og_bsdrv_n.sch``, run by ``tools/bsdrv_floating.sh`` through the swing and boost bench (``doc/bsdrv.md``, section on the open bootstrap contact). The boost row catches it at all six of its points (boost -0.27 to -0.32 V), the swing row only at the slow corner and 1 pF (92.2 %), and the other eight swing points stay at 99.3 to 99.99 %. ``rshunt=1e13`` moves no figure of the three driver benches.
     - passing. On the layout, ``tests/faults/bsdrv_n_bootstrap_contact.patch`` removes the via from the plate's lead to na. Its boost entry is caught at all six points (-0.31 to -0.25 V) and its swing entry at the slow corner and 1 pF (89.9 %), in ``signoff run`` at 36a96b8 (``doc/bsdrv.md``, section on the fault)
     - A check of energy over whole periods of a toggle sees only the sum of the rise and fall tables. At the typical corner, 0.0966 ns and 51.4 fF, og_einvn_2's A has 7.41 fJ rising and -0.85 fJ falling, and the two exchanged give the same sum.
     - medium
     - The second method integrates the supply charge over each half period of a periodic run and compares each edge with its own table, with an absolute tolerance for entries near zero. The drivers will do the same over each clock phase.
     - ``tests/energy.test`` (og_einvn_2 at that point, 10 % or 0.5 fJ), and the faults einvn_2_rise_energy_halved and einvn_2_energy_edges_swapped, which must fail it.
     - passing for the row cells; open for the drivers (``cell:og_bsdrv_n``)
   * - D4
     - A schematic run of a driver over 80 ns took 27.5 to 34.1 CPU-seconds. About 30 runs a driver for its rows and faults, and a Liberty grid at three corners, come to about an hour of CPU a driver, beyond a two-core budget.
     - medium
     - A budget line for each driver, runs from a stored periodic state with a time step tied to the edges, each cut measured, and a two-core wall time stated or ``study:ci_two_cores`` kept open.
     - ``.ci/run`` prints the wall and CPU time of every step. Each characterisation run records its CPU time, and ``tools/char_cost.tcl`` projects the full library from them (``doc/characterisation.md``, section on cost). ``tools/bsdrv_cost.tcl`` runs each og_bsdrv_n spec bench cut and full at every row point: 24 runs of 266 CPU-seconds against 2490 for the full runs, with the figures within 8 mV of boost and 0.005 % of swing, and the fmax stretch row two steps low at the fast corner (``doc/bsdrv.md``, section on bench cost). ``taskset -c 0,1 .ci/run`` at 9d0ed30 was green in 1329 s, with these benches in it.
     - passing for og_bsdrv_n's spec benches; open for its Liberty and for the library on two cores (``study:ci_two_cores``)
   * - D5
     - signoff reports a row's schematic item only until the cell has a layout, so an acceptance that names schematic figures cannot be shown once the layout exists.
     - medium
     - The layout issue's acceptance names layout items only, and a make target runs ``signoff sim ... --schematic`` for the schematic figures.
     - ``make bsdrv-schematic`` runs every bench of ``signoff/ogbus.toml`` whose name starts with bsdrv_n on the schematic, one after another, and fails if any run fails. The spec-rows table of ``doc/bsdrv.md`` comes from it.
     - passing. With the layout in ``signoff/ogbus.toml``, report.json holds only the layout items of the driver's rows, and ``make bsdrv-schematic`` still prints the schematic figures

Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The Liberty kept each input's last static state, not its side states (og_einvn_2 A 3.19 against 5.99 fF).
     - high
     - The reader averages the side states of ``arcs::find``.
     - ``tests/input_cap.test``
     - passing
   * - C2
     - From rest at 600 MHz (typical, 1 pF), the first precharge after A = 1 reached 73 % of VDD (reported with the finding, not rerun).
     - low
     - The notes limit fmax to a running clock.
     - no bench
     - documented
   * - C3
     - og_bsdrv_n was reported missing its speed, precharge and well-bias rows at every corner, while the notes called them unmeasured (not rerun here).
     - high
     - The notes and pending rows state the misses.
     - no bench
     - documented
