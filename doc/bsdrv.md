## Hand check of the boost

We check the peak of the pull-up base nb in a precharge phase against charge sharing between the bootstrap MIM and the parasitic capacitance of the boosted nodes. The check is taken at the typical corner (1.2 V, 25 C) with 0.2 pF on Y.

Before pa rises, na and g sit at VDD and nb sits at the level Y held in the evaluate phase before (VDD after A = 0, 0 after A = 1). The pa edge then lifts the bottom plate from 0 to VDD, pab falls from VDD to 0, and XMHU joins na to nb, so na, nb and g end at one level. Charge is conserved on the three nodes together, so the boost above VDD is

    boost = [VDD (C_B - C_pab) - (VDD - V0) (C_nb - C_Y)] / C_t

where V0 is the start level of nb and Y, C_B is the MIM, C_t is the whole capacitance from na, nb and g to the nets around them, C_pab and C_Y are its parts to pab and Y, and C_nb is the part from nb alone. Y is taken to end at VDD. Capacitance between na, nb and g drops out.

The MIM comes from the schematic (w = l = 16 um) and the densities of the SG13G2 Process Specification, Rev. 1.2, section 2.12 (CMIMA 1.5 fF/um2, CMIMP 40 aF/um):

    C_B = 1.5 fF/um2 x 256 um2 + 0.040 fF/um x 64 um = 384.0 + 2.56 = 386.56 fF

The parasitic capacitances come from a small-signal AC admittance at 1 MHz, not from the devices' operating-point values. The deck `benches/bsdrv_n/boost_caps.sp` holds every net next to na, nb and g (VDD, VSS, ck, pa, pab, Y) with a source of its own, drives na, nb and g in turn, and reads the capacitance to each held net from that net's source current. The bias is the precharge state with pa already at VDD and pab at 0, and na, nb, g and Y at their start levels. The deck's own MIM from na to pa reads 386.557 fF, the same as the hand value. The test also checks that no device joins na, nb or g to a net that the deck leaves free.

| Capacitance (fF) | after A = 0 (V0 = 1.2 V) | after A = 1 (V0 = 0) |
|---|---|---|
| C_B, MIM | 386.56 | 386.56 |
| na to VDD, VSS, ck, pab, Y | 20.89 | 25.74 |
| nb to VDD, VSS, ck, pab, Y (C_nb) | 57.53 | 47.10 |
| g to VDD, VSS, ck, pab, Y | 8.97 | 8.96 |
| C_t | 473.95 | 468.36 |
| C_pab | 23.52 | 18.98 |
| C_Y | 24.14 | 23.83 |

Most of nb's part is the npn13G2 XQU (22.5 fF to Y, 17 to 19 fF to VDD), and most of C_pab is the gate of XMHU. The parasitics add up to 87 fF after A = 0, so the MIM is 4.4 times the parasitic capacitance of the boosted nodes and 6.7 times that of nb alone.

| Phase | Estimate (V) | Simulated peak (V) | Estimated boost (V) | Simulated boost (V) | Ratio |
|---|---|---|---|---|---|
| p2, after A = 0 | 2.1192 | 2.0120 | 0.919 | 0.812 | 0.883 |
| p3, after A = 1 | 2.0822 | 1.9649 | 0.882 | 0.765 | 0.867 |

The simulated peaks are the "peak p2" and "peak p3" lines of the swing bench. The test passes when the simulated boost lies within 25 % of the estimated boost. A boost halved or doubled lands at a ratio of about 0.44 or 1.77 and fails, and the 12 and 13 % seen here keep a margin of about 12 % to the limit.

The estimate runs high for two reasons, both seen in the waveforms of the same bench run (a copy of its run.sp that saves na, nb, g, pa, pab and Y, not committed):

- The nodes start short of their assumed levels. When pa starts to rise, na is at 1.14 V and g is still near 0 V, because the evaluate phase leaves na at 1.16 V, ck's fall couples it down further, and pa starts to rise only about 0.13 ns after ck falls, before XMHGP has charged g from na. After A = 0, nb has also been pulled to 1.14 V. With these start levels, and Y's, the same charge balance gives 2.036 V and 1.983 V, which accounts for 84 of the 107 mV in p2 and 100 of the 117 mV in p3.
- The sharing is not instant. The pa edge takes about 0.14 ns from 10 to 95 %, so na first overshoots to 2.10 V (p2) and 2.12 V (p3) and then shares with nb through XMHU, and nb peaks 0.57 ns (p2) and 0.64 ns (p3) after the edge. As nb rises to 0.8 V above Y, base current flows into the emitter. We put the remaining 24 and 18 mV down to this current and to the bias dependence of the capacitances, and did not separate the two.

Command: `tclsh tests/bsdrv_handcheck.test` at commit ae73f46. It runs `signoff sim signoff/ogbus.toml bsdrv_n --corner typ_1p20V_25C --schematic --at cload=0.2p -j 1 --out build/handcheck/sim` and the capacitance deck once for each start level, prints the figures above and takes about 3 s.

## Bootstrap contact open

This case stands for a lost contact to the MIM top plate. The copy `tests/cases/og_bsdrv_n_floating_plate/og_bsdrv_n.sch` is the schematic with the PLUS pin of XCBOOT moved to a net of its own (plate) that nothing else touches. `tools/bsdrv_floating.sh` netlists it with `gen/netlist.sh og_bsdrv_n SCHEMATIC build/bsdrv_floating`, writes a copy of `signoff/ogbus.toml` whose og_bsdrv_n schematic is that netlist, and runs the swing and boost bench at every point of its rows at all three corners. The copy keeps the include of the limits file, which signoff reads from the project's root, so the locked rows judge the figures.

The floating plate has no DC path, so ngspice finds the matrix singular and the run stops in its operating point. `[spice]` in `signoff/ogbus.toml` therefore sets `rshunt=1e13`. At 1e15 ohm the typical run still fails, and 1e12, 1e13 and 1e14 ohm give the same figures for the floating plate at the typical corner and 0.2 pF. We ran the three driver benches at all three corners and all their loads with and without the shunt:

- bsdrv_n: every printed figure is unchanged, and the largest change in the raw levels is 1 nV.
- bsdrv_n_stop: every swing_pct is unchanged.
- bsdrv_n_stress: every figure is unchanged except ic_peak_ma_per_emitter at the fast corner and 0.2 pF, which moves from 0.3304 to 0.3305 mA in its last printed digit. At 1e14 ohm it stays at 0.3304 mA.

The stop bench at the slow corner and 1 pF stops with "Timestep too small" at 1.27 ns both with and without the shunt, so that point has no comparison.

| Corner | Load | swing_pct (%) | boost_v (V) | Peak p2 (V) | Peak p3 (V) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.2 pF | 99.986 | -0.2789 | 1.2031 | 0.9211 |
| typ_1p20V_25C | 0.6 pF | 99.981 | -0.279 (no boost row) | 1.2028 | 0.92096 |
| typ_1p20V_25C | 1 pF | 99.302 | -0.2642 | 1.2028 | 0.93584 |
| slow_1p08V_125C | 0.2 pF | 99.946 | -0.2558 | 1.0772 | 0.82418 |
| slow_1p08V_125C | 0.6 pF | 99.324 | -0.2564 (no boost row) | 1.0771 | 0.82358 |
| slow_1p08V_125C | 1 pF | 92.175 | -0.257 | 1.0748 | 0.82302 |
| fast_1p32V_m40C | 0.2 pF | 99.993 | -0.305 | 1.3239 | 1.015 |
| fast_1p32V_m40C | 0.6 pF | 99.992 | -0.32 (no boost row) | 1.3236 | 0.99997 |
| fast_1p32V_m40C | 1 pF | 99.982 | -0.2885 | 1.3236 | 1.0315 |

With the plate open the base never rises above VDD. After A = 0 it stays at about VDD, where Y left it, and after A = 1 it reaches only 0.82 to 1.03 V from the charge left on na and g. With the contact in place the peaks are about 2.0 V at the typical corner and the boost is 0.63 to 0.86 V.

- bsdrv_n_boost (at least 0.5 V) catches the fault at all six of its points, with boost_v from -0.31 to -0.26 V.
- bsdrv_n_swing (at least 95 %) catches it only at the slow corner with 1 pF (92.18 %). At the other eight points the swing stays at 99.3 to 99.99 %, because the static keeper XMPK1 and XMPK2 pulls Y to VDD within the 2.5 ns precharge phase. At six of those points the swing is even higher than the 99.5 % seen with the contact in place.

Command: `tools/bsdrv_floating.sh` at commit afc2a2c. It prints the table above and signoff's row lines, and takes about 16 CPU-s.
