# Cells

## og_einvn_2

A clocked inverter drives Z: a two-finger NMOS stack (TE on the VSS side, A on the Z side) and a two-finger PMOS stack (TE_B on the VDD side, A on the Z side). A small inverter makes TE from TE_B. The A-gated devices sit next to Z, so the off output sees their drains.

| Device | Gate | Width (um) | Fingers |
|---|---|---|---|
| MN1, MP2 | A | 1.48, 2.24 | 2, 2 |
| MN2 | TE | 1.48 | 2 |
| MP1 | TE_B | 2.24 | 2 |
| MN0, MP0 | TE_B | 0.50, 0.74 | 1, 1 |

The layout is eight sites wide. The stack nodes run in Metal1 along the edges of the device rows, TE is joined under the NMOS row in poly, and TE_B over the PMOS row.

## og_mux2_2

A select inverter makes SB from S, an AOI22 forms Y = !(D0 & SB | D1 & S), and a two-finger inverter drives X. Every device of the select path and the AOI is full band width (0.74 um NMOS, 1.12 um PMOS).

The layout is twelve sites wide. Y and the PMOS middle node of the AOI run in Metal2 over the device rows, and the generator keeps a free Via1 site on every pin's grid column.

## og_ebufn_4

One PMOS pull-up (MPO) and one NMOS pull-down (MNO) drive Z, each from a gate of its own. A NAND of A and TE makes pg for MPO, a NOR of A and TE_B makes ng for MNO, and a small inverter makes TE from TE_B. While TE_B is high, pg is high and ng is low, so both output devices are off and Z carries only their two drains, not the drains of a stack.

| Device | Gate | Width (um) | Fingers |
|---|---|---|---|
| MPO, MNO | pg, ng | 3.36, 2.22 | 3, 3 |
| MP1, MN1 (NAND) | A | 0.74, 0.74 | 1, 1 |
| MP2, MN2 (NAND) | TE | 0.74, 0.74 | 1, 1 |
| MP3, MN3 (NOR) | A | 0.84, 0.50 | 1, 1 |
| MP4, MN4 (NOR) | TE_B | 0.84, 0.50 | 1, 1 |
| MP0, MN0 | TE_B | 0.84, 0.50 | 1, 1 |

The output devices have three fingers each. In a pre-layout run at the typical corner with two fingers each, the enable from TE_B was slower than sg13g2_ebufn_4 at the middle of its grid.

Turning the pull-up off takes two stages (TE_B through the inverter to TE, then the NAND), where sg13g2_ebufn_4 gates its pull-up stack with TE_B directly. At the middle of the grid at the typical corner the disable from 1 takes 0.175 ns against 0.032 ns for the kit cell through our runs (`reports/kit_compare.md`). It is still shorter than the enable of either cell at the same point (0.40 to 0.53 ns). The NAND and the NOR share A, so at the middle slew the pull-up begins to turn on about 66 ps before the pull-down is off, in a pre-layout run at the typical corner. That crossing current is part of the A switching energy, which is 0.91 times the kit cell's through our runs.

The layout is twelve sites wide. The inverter, the NOR and the NAND sit on the left and share diffusion where their nets allow. The output stage takes the three gate columns on the right, and Z joins its two drain columns along the top of the NMOS row. The gate contact of TE_B sits between its two gates and that of A beside the NOR's A gate, both over diffusion that stays out of the channel. TE, pg and ng reach their gate contacts through Metal2 runs. TE runs over the PMOS row, pg along the top of the NMOS row and ng along the bottom of the PMOS row. Each run ends on a vertical Metal1 wire over a rail contact, which the generator shortens to keep it clear of the wire and its via.

## og_dmux2_1

A footed domino stage drives X through a static inverter. While CLK = 0, MPP precharges pn and X is low. When CLK rises, the footer MNF enables two branches, D0 in series with sb and D1 in series with S, and the selected branch pulls pn low if its data input is 1. The keeper MPK, gated by X, holds pn high against leakage and charge sharing when no branch conducts. A select inverter makes sb from S. The data transistors sit next to pn, and the stack nodes are n0, n1 and foot.

| Device | Gate | Width (um) | Fingers |
|---|---|---|---|
| MPP | CLK | 0.50 | 1 |
| MPK | X | 0.30 | 1 |
| MN0, MN1 | D0, D1 | 0.74 | 1 |
| MNS0, MNS1 | sb, S | 0.74 | 1 |
| MNF | CLK | 0.74 | 1 |
| MNI, MPI | S | 0.74, 0.50 | 1, 1 |
| MNO, MPO | pn | 0.74, 1.12 | 1, 1 |

### Keeper

The keeper is 0.30 um wide, 0.41 of one evaluate transistor. In schematic sweeps at the slow corner, evaluation fails (X short of 90 % of VDD 4 ns after CLK rises) once the keeper reaches 0.58 um, so 0.30 um keeps close to a factor of two in width. It costs about 6 % of the evaluation delay at that corner against a 0.25 um keeper. A wider keeper would raise the critical charge of pn and of the keeper loop, but the same margin has to cover skew between the device types, which the signoff corners leave out. Runs at 1.08 V with slow NMOS and fast PMOS models put the limit at 0.48 um at 125 C and 0.44 um at -40 C.

### Figures at schematic level

These come from ngspice runs on the schematic netlist with ideal input sources, a CLK slew of 0.3294 ns (20 to 80 %) and 64.8 fF on X, the middle of sg13g2_mux2_1's grid. The kit figure is sg13g2_mux2_1's S to X delay at the same point of its Liberty.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 125 C | ff, 1.32 V, -40 C |
|---|---|---|---|
| CLK rise to X rise through D0 and through D1 (ps) | 494, 493 | 723, 721 | 374, 373 |
| sg13g2_mux2_1 S to X (ps) | 361 to 384 | 539 to 593 | 244 to 262 |
| CLK fall to X below 10 % of VDD (ps) | 559 | 835 | 401 |
| Highest X under charge sharing (% of VDD) | 0.00 | 0.01 | 0.00 |
| Lowest pn under charge sharing (% of VDD) | 99.6 | 99.4 | 99.7 |
| Highest X with f = 0 and CLK high for 1 us (% of VDD) | | 0.00 | |

The charge sharing case evaluates through one branch, so its stack node ends low, then flips S during precharge and raises that branch's data input together with CLK. The hold case ran in all four input states with f = 0, and pn stayed at VDD. On the extracted netlist the evaluation delays are 504, 745 and 379 ps and the precharge times 563, 842 and 403 ps. Under charge sharing X stays below 0.02 % of VDD and pn above 98.3 %, and the hold case is unchanged. At the typical corner with CLK high and f = 0, pn carries about 6 fF in the extracted netlist and 4.6 fF in the schematic.

### Layout

The layout is eleven sites wide (19.96 um2, 1.10 times sg13g2_mux2_1). MN0, MNS0, MNF and MNI share one NMOS diffusion, MNS1 and MN1 follow after a gap, and MNO after a second gap, so pn appears at both ends of the evaluate network. MPP and MPI share a PMOS diffusion over MNF and MNI, and MPK sits over MN1.

- pn runs in Metal2 over the NMOS row, crosses the channel in vertical Metal2 at the gate contact of the output stage, and reaches the drains of MPP and MPK in Metal2 over the PMOS row. Its NMOS diffusions sit beside data gates whose contacts fill the channel.
- foot runs in Metal2 over the NMOS row.
- sb runs in Metal1 along the channel from MNI to the gate of MNS0, past the CLK gate.
- S joins MNI, MPI and MNS1 in a poly bar, with its contact in the gap.
- MPP, MPI and MPK are narrow, so the CLK and keeper gate contacts sit in the PMOS band under them.
- X reaches the keeper gate in Metal1 along the PMOS band. The X pin is the keeper gate contact, because the pn contact two columns from the output drains leaves no room for a pin tab there.

No ten-site arrangement was found. With single-finger devices in two straight rows, every placement of the three-high stack, the footer and the select inverter left pn, S or sb crossing the channel beside a gate contact or a pin.

## Dynamic cells (og_dmux2_1, og_bsdrv_n, og_bsdrv_p)

These rules hold for every dynamic cell, in addition to the plan's precharge setting. They come from the second review and were amended by the review of the change (`doc/plan_change_review.rst`):

- The data and select inputs (A of the drivers) must settle before CLK rises and stay stable until CLK falls. OpenSTA places the CLK edge of a `non_seq` check at time zero, so Liberty uses the standard `setup_rising` and `hold_falling` types from each input to CLK, and the block's SDC adds `set_multicycle_path 0 -setup -rise_from` the clock on those inputs, with its reason beside it. A launch on the rising edge then fails setup, and a launch from a negative-edge flip-flop passes.
- The hold to the falling edge is the larger of zero and the boundary at which rising data late in the phase leaves a runt of 10 % of VDD on the output, one value for both data edges, searched with a step of 10 % of the value and at least 5 ps, at the middle slew.
- X of og_dmux2_1 and Y of both drivers are valid only while CLK = 1. A block captures them with latches open while CLK = 1 only where the latch output feeds static logic that ends in a register, because such a latch passes the precharge level for a moment in every cycle. A clean capture uses a flip-flop on the inverted clock. Hold against the precharge is timed. The block's testbench carries a checker that fails on any change of a dynamic input while its CLK is 1.

## Bus holder (og_busholder_1)

- A lone og_einvn_2, and a lone sg13g2_einvn_2 for comparison, must flip a bus held by og_busholder_1 in both directions, through A and through TE_B, at the smallest and the largest load of the driver's Liberty and at every corner. The delay must stay within the driver's Liberty delay at that load times one margin, kept in one file that both this row and the block's SDC (`set_timing_derate -late -cell_delay` on the bus drivers) read. This is a row of our own configuration, and a fault that doubles the holder's keeper must fail it.

## Bootstrapped drivers (og_bsdrv_n, og_bsdrv_p)

- The swing figure of the swing and stopped-clock rows, and of the maximum clock rate search, is the least over every phase from the second full clock cycle on and both values of A of V(Y)/VDD where Y should be high and 1 - V(Y)/VDD where Y should be low, each read with `find ... at=` at the end of the phase. The maximum clock rate search starts from a stored running state, not from a clock at rest.
- The load grid starts at 0.2 pF, and the Liberty gives `min_capacitance` 0.2 pF on Y. OpenSTA does not report a load under it on a net that the clock reaches, so the block's timing script reads each driver's net capacitance and fails it outside the Liberty limits.
- The Verilog delays of the drivers come from the middle of their own grid, not from sg13g2_buf_16's.
