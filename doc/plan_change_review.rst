Review of the plan change for dynamic cells, bus overwrite and driver loads
===========================================================================

The change tightens the input timing of og_dmux2_1, og_bsdrv_n and og_bsdrv_p,
adds a row in which og_einvn_2 overwrites a bus held by og_busholder_1,
redefines the swing of the bootstrapped drivers, starts their load grid at
0.2 pF and fixes how the dynamic outputs are captured in the routed block.
We checked it with the tools that the project runs: OpenSTA 3.1.0, OpenROAD
26Q2, signoff 1.6c, Icarus Verilog 13 and ngspice 45 with the kit's models.

None of our own cells was available to us, so every circuit number below comes
from a stand-in. For the bus we used sg13g2_einvn_2 with sg13g2_sighold. For
the dynamic mux we drew a footed domino 2:1 mux from sg13_lv devices, with a
precharge PMOS of 0.84 um, a 0.30/0.50 um keeper and an sg13g2_inv_2 output
driving 5 fF and an sg13g2_dlhq_1. Its clock had a 4 ns period, 2 ns high and
50 ps edges. These numbers show the size of each effect. They are not figures
of og_dmux2_1 or og_busholder_1. All decks were scratch runs and are not
committed.

Findings
--------

1. OpenSTA puts the CLK edge of a non_seq check at time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: high.

OpenSTA does no cycle accounting for non_seq checks. The related CLK edge,
rising or falling, is placed at 0 ns, and the launch keeps its own edge time.
As a result the existing non_seq_setup_rising check fails every correct launch,
and the proposed non_seq_hold_falling check passes every launch, including the
rising-edge launch that it is meant to catch.

We ran OpenSTA 3.1.0 on a stand-in Liberty for the dynamic mux, with a scalar
setup of 50 ps and a hold of 20 ps from D0, D1 and S to CLK. The clock was
10 ns, and the kit's fast Liberty supplied the flip-flops and latches.

.. list-table::
   :header-rows: 1

   * - Launch into the dynamic mux
     - non_seq_setup_rising slack
     - non_seq_hold_falling slack
   * - rising edge, arrival 0.30 ns
     - -0.35 ns
     - +0.28 ns
   * - falling edge, arrival 5.30 ns
     - -5.35 ns
     - +5.28 ns
   * - sg13g2_dfrbpq_1 on CLK, clock-to-Q 0.10 ns
     - -0.15 ns
     - +0.08 ns
   * - sg13g2_dfrbpq_1 on inverted CLK
     - -5.15 ns
     - +5.08 ns

The report prints ``clock clk (fall edge)`` at 0.00 ns. With the waveform
{2 7} the CLK edge still appears at 0.00 ns. Adding ``clock : true`` on CLK and
propagating the clocks changed nothing, and OpenROAD 26Q2 gave the same result.
The negative-edge launch that the plan prescribes therefore fails setup by about
half a period. Non_seq checks are meant for relations between two data signals,
so the tool treats them as zero-cycle checks.

For comparison, the clock-gating check that OpenSTA infers on sg13g2_and2_1
pairs the edges the way we want. Setup is against the next rising edge
(slack 9.70 ns) and hold is against the falling edge that ends the same pulse
(slack -4.70 ns for a rising launch). OpenSTA infers this check only where the
AND output clocks a register, and X drives a latch D pin, so the dynamic cells
cannot use it. ``set_clock_gating_check`` on the instance added no check.

Fix. Use the standard ``setup_rising`` and ``hold_falling`` timing types from
D0, D1, S and A to CLK. In the block SDC, add
``set_multicycle_path 0 -setup -rise_from [get_clocks clk]`` to the inputs of
the dynamic cells, with its reason written beside it. In our run the falling
launch then met setup with 4.65 ns of slack and hold with 0.28 ns, and the
rising launch failed setup with -0.35 ns. Without the multicycle line, the
rising launch passes both checks (+9.65 ns and +5.28 ns). A scratch signoff
1.6c run on sg13g2_and2_1 with ``precharge = "!A"`` passed ``liberty`` with
either form of the constraint.

Test. Add a small OpenSTA case under ``tests/cases/`` with three launches into
og_dmux2_1 (a rising flip-flop, a flip-flop on the inverted clock and a latch
open while CLK is low), run at each corner's Liberty. Exactly the rising launch
must fail.

2. The hold to the falling edge has no single boundary to characterise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: medium.

The cell fails differently for each data edge, and only one of the two failures
lies near the falling edge of CLK. We moved D0 at different times within the
high phase of the stand-in mux (S = 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK rise to X rise
     - CLK fall to X fall
     - D0 rise to X rise
   * - typ
     - 142.5 ps
     - 99.4 ps
     - 148.5 ps
   * - fast
     - 100.8 ps
     - 68.6 ps
     - 112.5 ps
   * - slow
     - 224.0 ps
     - 147.6 ps
     - not run

* A falling D0 decides the result only near the rising edge. At typ, a fall up
  to 100 ps after CLK rises leaves X low, and a fall 150 ps or more after CLK
  rises leaves X high, held by the keeper, until the precharge. Seen from the
  falling edge, this boundary is at about -1.9 ns. It moves with the width of
  the high phase, so it is not a property of the cell. A search near the
  falling edge finds no failure and returns the end of its window. At a 10 %
  resolution of a 2 ns window the step is 200 ps, which is longer than the
  evaluation itself.
* A rising D0 late in the phase is followed by X, as signoff's precharge rule
  expects. A rise 100 ps before CLK falls leaves a runt of 0.575 V on X at typ
  and 1.293 V at fast. A rise 50 ps before CLK falls leaves 24 mV and 80 mV. A
  search for a wrong output at the end of the phase would give a hold of about
  -100 ps, which allows changes inside the high phase and goes against the
  intent of the change.

Signoff does not re-simulate these constraints. In our scratch run the
``arcs`` check noted "entry types that are not simulated: non_seq_setup,
non_seq_hold". With the standard types it noted them as "not simulated, since
no allowed input sequence shows them". The project must therefore test them
itself.

Fix. State the rule as a hold to the falling edge whose value is the larger of
zero and the searched boundary for rising data. Judge that boundary by a runt
on X of 10 % of VDD. Use one value for both data edges and a relative search
step (10 % of the value, at least 5 ps). Leave the falling-data hazard near the
rising edge to the launch rule of finding 1. Scalar tables at the middle slew
are enough.

Test. Add an ngspice bench for each dynamic cell and corner. At the Liberty hold,
X must show no runt above 10 % of VDD. With the data moved one D-to-X delay
before the falling edge, the runt must exceed 50 %, which shows that the bench
can see a disturbance.

3. A latch that is transparent while CLK is high passes the precharge level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: medium.

When CLK rises, the latch opens while X still sits at its precharged 0. Q
therefore drops until X has evaluated, in every cycle in which the captured
value stays 1. With sg13g2_dlhq_1 on the stand-in's X, Q went below VDD/2 for
160 ps at typ and 105 ps at fast, reaching -0.066 V. og_bsdrv_n's Y is
precharged high, so a held 0 should show the same pulse upward (argued, not
simulated).

The glitch does no harm in static logic that ends in a register. It does harm
where Q drives a TE_B pin of the bus drivers (a short bus fight), a clock, a
reset or another dynamic input. STA does not report it.

The hold against the precharge does work. OpenSTA timed the path from the
falling CLK edge through the CLK-to-X arc to the latch D pin as a hold path with
the clock source as startpoint. The stand-in precharge delay of 68.6 ps at fast
compares with the kit latch's hold for a falling D in the fast Liberty. That
hold is -27 ps at the smallest slews and rises to +158 ps at a slow D slew, so
the margin depends on the slew at X and on clock skew, and the block must time
it.

Fix. Allow the latch only where Q feeds static logic that ends in a register,
and check this with a script over the block netlist. Where a clean Q is needed,
capture on the falling edge with a flip-flop on an inverted clock, and time the
smaller precharge margin.

Test. Add an ngspice deck of og_dmux2_1 driving sg13g2_dlhq_1, at the typical
and fast corners. It reports the Q pulse width, and the netlist rule above must
cover every instance.

4. One gate-level run cannot see any of these hazards
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: medium.

The Verilog models are combinational (X = CLK & mux), and Icarus Verilog 13
ignores timing checks. We ran a module containing ``$setup``, ``$hold`` and
``$nochange`` with ``iverilog -gspecify``. It printed "Timing checks are not
supported", and a D0 change 0.1 ns into the high phase passed without any
message. In a zero-delay run, X also rises with CLK, so the glitch of
finding 3 does not appear either.

The cell models should stay as they are. Signoff's ``logic`` check compares
them with ngspice and, under ``precharge``, drives data that rises while CLK is
high. Our scratch run simulated the B-to-X rising arc with A high.

Fix. Put a checker in the testbench rather than in the models. It fails on any
change of D0, D1, S or A while the instance's CLK is 1. Run the simulation with
``-gspecify`` so that the kit's clock-to-Q delays move the changes off the
clock edges.

Test. Add a fault that launches one og_dmux2_1 input from a rising edge. The
checker must fail it, and OpenSTA must fail it through finding 1.

5. The overwrite margin is not in block timing, and the row misses the worst cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: medium.

Block timing uses only the driver's Liberty delay at the net load, which
includes the holder's Liberty capacitance, so the stated margin is never
applied. We drove sg13g2_einvn_2 against sg13g2_sighold with a 96.6 ps input
slew, through both A and TE_B. Our deck without the holder gave 1774.7 ps
against the kit table's 1800 ps (Z rise, 0.6 pF, typ).

.. list-table::
   :header-rows: 1

   * - Case, Z rising
     - typ
     - slow
     - fast
   * - 0.6 pF, beyond the STA delay (load plus holder capacitance)
     - 12.5 %
     - 11.6 %
     - 9.6 %
   * - 0.6 pF, over the plain load
     - 17.3 %
     - 14.5 %
     - 16.5 %
   * - 5.6 fF, over the plain load
     - 27.8 %
     - 20.7 %
     - 37.9 %
   * - 0.6 pF, two holders, beyond the STA delay
     - 32.9 %
     - 28.7 %
     - 25.8 %

A falling Z is pushed out by only 1.1 to 2.2 % beyond the STA delay. The TE_B
arc behaves like the A arc (12.5 % at typ). At 5.6 fF, the kit holder's large
Liberty capacitance (26.8 fF for rise at typ) makes STA pessimistic. A holder
whose Liberty gives less capacitance would make the lightest load the worst
case. A keeper that is made stronger to reach twice the reference Qcrit raises
the push-out sharply, as the two-holder row shows.

Fix. Keep the margin as one number in one file that both the spec row and the
block SDC read. The SDC applies it with ``set_timing_derate -late -cell_delay``
on the bus drivers, which moved our OpenSTA delay from 1.84 ns to 2.07 ns at
1.13. The row should use the smallest and the largest load, with the largest
taken as ``max_capacitance`` (0.6 pF, while the kit grid tops at 0.6046 and
0.6074 pF). It should cover the A arc and the three_state_enable arc at a
stated input slew, and compare against the STA delay at that load. Size the
holder against this row and the Qcrit row together.

Test. The row itself. Add a fault that doubles og_busholder_1's keeper, which
must fail the row.

6. min_capacitance on Y is not checked in the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: medium.

We gave a stand-in driver Liberty ``min_capacitance : 0.2`` and
``max_capacitance : 1.0`` on Y and loaded Y with 0.08 pF. OpenSTA reported
-0.12 pF only when the Liberty had no CLK-to-Y arc, or when CLK was a virtual
clock. With the CLK-to-Y arc, Y lies on the clock network, and neither 0.08 pF
nor 1.5 pF was reported, even with ``set_max_capacitance`` on the design or a
port. The drivers need that arc, so this is the block's case. The same holds
for X of og_dmux2_1. ORFS's report_metrics only asks for ``-max_slew
-max_capacitance -max_fanout`` in any case.

At the ORFS signal wire capacitance of 0.173 fF/um, a 0.2 pF line needs about
1.2 mm of wire without pins, so a line across the block is likely below the
minimum (estimate).

Signoff's ``logic`` check loads every output with 2 fF (from its source), 1 %
of the new minimum, and asks outputs to settle within 10 % of a rail. The plan
already notes an overshoot above VDD at light load. We did not simulate whether
the drivers pass there.

Fix. The block's timing script must read the capacitance of each driver and
og_dmux2_1 output net (``report_net``) and fail it outside the Liberty limits.
The block adds a load where the line is short (0.2 pF of cap_cmim is about
133 um2). The stress rows should add an unloaded point, or the macro should
carry its own minimum load, because a route cannot guarantee a load. Run
``signoff run --only logic`` on the driver schematic early.

Test. The script above, with a case in ``tests/cases/`` where the net is below
the minimum and must fail.

7. The swing figure at start-up and under the bootstrap fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: low (argued, not simulated).

"Every phase" includes the first phase after t = 0, when the bootstrap
capacitor starts uncharged, so a good circuit can fail the swing and the rate
search on that phase alone. The bootstrap-contact fault no longer gives "about
half the swing". Its high level is near (VDD - VBE)/VDD, about 0.3 to 0.45 for
a VBE of 0.65 to 0.85 V (estimate), which still fails 90 %.

The low level now binds on its own. It must reach 0.12 V at typ and 0.108 V at
slow, where the old figure passed 0.3 V whenever VOH reached 1.4 V. This is
intended, but it is a new sizing target for the NPN pull-down.

Fix. Count phases from the second full clock cycle, and state the fault's
expected figure.

8. CI time
~~~~~~~~~~

Severity: low (estimate).

The plan's own figures are 30 CPU-minutes for about 150 decks of 49 points,
which is about 0.25 s per point. A hold search over 4 x 4 points, both edges
and 5 steps is 160 runs, or about 40 s per arc. Five arcs at three corners add
about 10 CPU-minutes, and more for the HBT drivers. The 2-core run is already
planned at about 65 minutes against a limit of 60. Scalar constraint tables,
searched in the same session as the setup, keep this to a few CPU-minutes. The
overwrite row and the gate-level run are small.

9. Verilog delay point of the drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Severity: low.

The Verilog writer takes the kit counterpart's middle grid point. For
sg13g2_buf_16 this is 1.0368 pF, which lies outside the new 0.2 to 1.0 pF grid.
Signoff's ``liberty`` check requires each specify delay to lie within its
tables' range. This predates the change, but the change touches the same grid.
Use the driver's own middle point.

Parts that hold
---------------

* The edge and sense of item 1 are right. Inputs must hold until CLK falls,
  and Liberty's ``non_seq_hold_falling`` refers to the falling edge of the
  related pin. OpenSTA and Yosys read it without complaint, and signoff's
  ``liberty`` check passed it.
* The per-level swing of item 3 catches an offset output that
  (VOH - VOL)/VDD passed, and ``find ... at=`` keeps it defined when nothing
  crosses.
* The 0.2 pF grid start of item 4 agrees with the driver study. Signoff's
  ``arcs`` check takes its light load from the first load of the delay tables,
  so its capacitance and energy runs move to 0.2 pF as well.
* The precharge hold of item 5 is timed by OpenSTA (see finding 3).
* sg13g2_einvn_2 overwrote sg13g2_sighold at every corner, in both
  directions, so a comparison row can pass.

What we did not check
---------------------

* Any og cell, extracted or not. The bootstrapped drivers were not simulated
  at all.
* The routed block. We did not check how clock tree synthesis treats a clock
  that passes through CLK-to-X, or how repair_timing reacts to the multicycle
  line.
* The Qcrit of og_busholder_1, and whether twice the reference needs a stronger
  keeper.
* Signoff's ``logic`` check on a real dynamic cell, and the slow corner of the
  late-data sweep.
* CI times, which are estimates from the plan's own figures.
