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

## Dynamic cells (og_dmux2_1, og_bsdrv_n, og_bsdrv_p)

These rules hold for every dynamic cell, in addition to the plan's precharge setting:

- The data and select inputs (A of the drivers) must settle before CLK rises and stay stable until CLK falls. Liberty gives each of them `non_seq_setup_rising` and a hold constraint to the falling CLK edge, characterised against the same high phase, so a launch on the rising edge fails timing.
- X of og_dmux2_1 and Y of both drivers are valid only while CLK = 1. A block captures them with latches open while CLK = 1, with hold checked against the precharge, never with a rising-edge flip-flop on the same clock. The routed block's netlist is simulated once at gate level to show it.

## Bus holder (og_busholder_1)

- A lone og_einvn_2, and a lone sg13g2_einvn_2 for comparison, must flip a bus held by og_busholder_1 in both directions, at the largest bus load of the driver's Liberty and at every corner, within a delay that block timing includes. This is a row of our own configuration.

## Bootstrapped drivers (og_bsdrv_n, og_bsdrv_p)

- The swing figure of the swing and stopped-clock rows, and of the maximum clock rate search, is the least over every phase and both values of A of V(Y)/VDD where Y should be high and 1 - V(Y)/VDD where Y should be low, each read with `find ... at=` at the end of the phase.
- The load grid starts at 0.2 pF, and the Liberty gives `min_capacitance` 0.2 pF on Y, the lightest load the device stress rows are run at.
