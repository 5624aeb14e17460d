# og_bsdrv_n

og_bsdrv_n is the N-type bootstrapped BiCMOS dynamic driver of OGBUS, for long and heavily loaded bus lines. It gives Y = !(CLK & A). While CLK = 0 (precharge) Y is driven high through an npn13G2 emitter follower whose base is lifted above VDD by a bootstrap capacitor. While CLK = 1 (evaluate) Y is pulled low through a second npn13G2 if A = 1, and stays high if A = 0.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, precharge while low, evaluate while high |
| A | input | data, Y follows !A while CLK is high |
| Y | output | !(CLK & A) |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

![og_bsdrv_n schematic](og_bsdrv_n_schematic.svg)

The picture is drawn by xschem from `cells/og_bsdrv_n/og_bsdrv_n.sch` with `make bsdrv-picture` (`gen/picture.sh`). It is an SVG, because xschem writes PNG only through an X display.

The clock is buffered to ckb and ck. Three more inverters (d1, d2, pa) delay it and drive the bottom plate of the MIM capacitor XCBOOT, and pab = !pa. The top plate is the boost node na.

During evaluate (ck high), pa is low and XMHC, whose gate g is low, charges na to VDD. XMHRN (gate ck) and XMHRP (gate g) tie the pull-up base nb to Y, so XQU has no base drive. If A = 1, nd = NAND(ck, A) falls and the NOR of nd and yb raises n2, the base of XQD, which pulls Y down. Once Y is low, yb = !Y rises and the NOR pulls n2 back to VSS, so XQD stops conducting.

When CLK falls, ck falls first. g rises to na through XMHGP, which turns XMHC off, and XMHRN and XMHRP open. Three inverter delays later pa rises, the capacitor lifts na above VDD, and XMHU (gate pab) joins na to nb. XQU then pulls Y up with its base at about VDD + 0.7 to 0.9 V (boost_v from `make bsdrv-schematic` at commit b6f5838), so Y reaches VDD instead of stopping a VBE below it.

A static CMOS NAND of ck and A (XMPK1, XMPK2, XMNK1, XMNK2) drives Y in parallel through both phases. The HBTs give the edges and the NAND holds the level, so Y keeps its value through a stopped clock.

### Our reading of the published circuit

The design follows the N-type bootstrapped BiCMOS dynamic circuit of the thesis "A Design of High-Speed, Full-Swing Bootstrapped BiCMOS Dynamic Circuit", section 4.4, and section IV of the paper of the same title in its appendix. Our copy of the thesis has lost its figures, so we read the circuit from the text alone, and its device names (M1 to M11, Q1, Q2) cannot be matched one by one to ours.

As we read it, the published circuit works as follows:

- In precharge M5 conducts and the pull-up Q1 charges the load to VDD, with its base at the output voltage plus the voltage across Cboot.
- In evaluate M6 discharges the base of Q1. If the inputs are true, M6 and M9 conduct and the pull-down Q2 discharges the load, and Cboot is recharged to VDD through M6.
- Once the output is low, M11 and M10 discharge the base of Q2, and M9 and M10 hold the output at zero.
- The paper's runs use a 0.35 um BiCMOS process at 1.5 V, Cboot = 200 fF, a 1 pF load and a 100 MHz clock. The thesis runs the same circuit up to 500 MHz.

### Changes for SG13G2 at 1.2 V

- Base discharge to Y. The text does not say where M6 discharges the base of Q1. A base pulled to VSS would put the whole of Y (up to 1.32 V) in reverse across the base-emitter junction of XQU while A = 0 holds Y high, over the 1.0 V BVEBO limit (process specification, section 3.1). XMHRN and XMHRP tie nb to Y instead, so VBE of XQU is zero through evaluate.
- Bottom plate on a delayed clock. The paper adds the voltage of Cboot to the output, which reads as a capacitor between the output and the base. We drive the bottom plate from pa, so the base is lifted by the clock edge itself, however far Y has risen. The delay pair d1, d2 holds pa back until g has turned XMHC off and the base-discharge switches have opened.
- HV devices on boosted nodes. na, nb and g rise to about 2.1 to 2.5 V at 1.32 V (`make bsdrv-terminals` at commit c3b96df), over the 1.65 V limit of the LV devices (process specification, section 2.1). Every device with a terminal on na, nb or g is sg13_hv (3.3 V, sections 2.4 and 2.5), at L = 0.5 um (PMOS) and 0.6 um (NMOS). Their n-wells are on na, because a well on VDD would be forward-biased by a source or drain at na. na is not always the highest node: nb rises above na in every cycle, and VDD lies above na after a stopped clock, so diffusions in that well (XMHU's on nb, XMHC's on VDD) are then forward biased.
- Gate g supplied from na. XMHC joins VDD to na. With its gate at VDD it would turn on once na rose a threshold above VDD and bleed the boost away. Its gate comes from the inverter XMHGP, XMHGN, whose supply is na, so g follows na through precharge.
- Static NAND holding Y. The paper holds the low output with M9 and M10. Our NAND drives both levels through both phases, so a stopped clock (the bsdrv_n_stop_swing row, 90 % of VDD after 10 us) never leaves Y floating.
- Pull-down base gated by !Y. n2 is driven from nd through a NOR with yb. Once Y has fallen, XMNE pulls n2 to VSS, in the role of the paper's M10 and M11, so XQD draws no base current while Y is low.
- Two HBTs of Nx = 10. Each npn13G2 has ten 0.07 x 0.9 um emitters, so the peak pull-up current at 1 pF stays under the 3.5 mA limit per emitter (section 3.1). At the fast corner it is 25.4 mA, or 2.54 mA per emitter, in one precharge from the start levels that the VBE bench sets (`make bsdrv-vbe` at commit c3b96df), and at most 2.42 mA per emitter over the clock runs of the stress bench (the bsdrv_n_ic_per_emitter row, `make bsdrv-schematic` at commit b6f5838).

## Devices

Names are those of the netlist (`gen/netlist.sh og_bsdrv_n`). LV devices are sg13_lv at L = 0.13 um, HV devices sg13_hv.

| Device | Type | W/L (um), size | Role |
|---|---|---|---|
| XMPC1, XMNC1 | LV PMOS, NMOS | 2/0.13, 1/0.13 | CLK to ckb |
| XMPC2, XMNC2 | LV PMOS, NMOS | 6/0.13, 3/0.13 (2 fingers each) | ckb to ck |
| XMPD1, XMND1 | LV PMOS, NMOS | 1/0.13, 0.5/0.13 | ck to d1, delay |
| XMPD2, XMND2 | LV PMOS, NMOS | 3/0.13, 1.5/0.13 | d1 to d2, delay |
| XMPP, XMNP | LV PMOS, NMOS | 24/0.13 (4 fingers), 12/0.13 (2 fingers) | d2 to pa, drives the bottom plate |
| XMPB, XMNB | LV PMOS, NMOS | 4/0.13, 2/0.13 | pa to pab |
| XCBOOT | cap_cmim | 25 x 25 um (about 0.94 pF) | bootstrap capacitor, na over pa |
| XMHC | HV PMOS | 8/0.5 | recharges na to VDD in evaluate, gate g |
| XMHGP, XMHGN | HV PMOS, NMOS | 4/0.5, 4/0.6 | ck to g, supplied from na |
| XMHU | HV PMOS | 10/0.5 | joins na to nb in precharge, gate pab |
| XMHRP, XMHRN | HV PMOS, NMOS | 3/0.5, 8/0.6 | tie nb to Y in evaluate, gates g and ck |
| XQU | npn13G2 | Nx = 10 | pull-up, collector VDD, base nb, emitter Y |
| XMPN1, XMPN2, XMNN1, XMNN2 | LV PMOS, NMOS | 1/0.13, 1/0.13, 2/0.13, 2/0.13 | nd = NAND(ck, A) |
| XMPS, XMNS | LV PMOS, NMOS | 1/0.13, 0.3/0.13 | yb = !Y |
| XMPD, XMPE, XMND, XMNE | LV PMOS, NMOS | 2/0.13 each | n2 = NOR(nd, yb) |
| XQD | npn13G2 | Nx = 10 | pull-down, collector Y, base n2, emitter VSS |
| XMPK1, XMPK2, XMNK1, XMNK2 | LV PMOS, NMOS | 4/0.13 (2 fingers), 4/0.13 (2 fingers), 8/0.13 (4 fingers), 8/0.13 (4 fingers) | static NAND(ck, A) on Y |

The capacitance of XCBOOT is the kit symbol's estimate from its area and perimeter.

## Supply and HBT headroom

The supply is 1.2 V, with corners at 1.08 V (slow, 125 C) and 1.32 V (fast, -40 C). An emitter follower whose base can rise only to VDD stops near VDD - VBE, because its collector current, and with it the charging of the load, dies away as VBE falls. On this supply VBE takes most of VDD.

`benches/bsdrv_n/vbe.sp` measures the peak collector current of XQU when one precharge charges 1 pF, and then VBE of a lone npn13G2 of the same size (collector at VDD, emitter at VDD/2) at that current and at 1 % of it. `make bsdrv-vbe` (`tools/bsdrv_vbe.tcl`) runs it at each corner with the model sections that signoff loads at that corner. It printed at commit c3b96df:

| Corner | VDD (V) | Peak IC (mA) | Per emitter (mA) | VBE at peak (V) | VBE at 1 % of peak (V) | VDD - VBE at peak (V) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 14.4 | 1.44 | 1.033 | 0.754 | 0.167 |
| slow_1p08V_125C | 1.08 | 7.4 | 0.74 | 0.972 | 0.695 | 0.108 |
| fast_1p32V_m40C | 1.32 | 25.4 | 2.54 | 1.064 | 0.811 | 0.256 |

VBE at the peak current is 0.97 to 1.06 V, so an unboosted follower could carry that current only while Y was below 0.11 to 0.26 V. Even at 1 % of the peak, VBE is 0.70 to 0.81 V, which would leave Y near 0.39 V at the slow corner, 0.45 V at the typical one and 0.51 V at the fast one, under 40 % of VDD. The boost lifts nb by at least 0.72 V at the slow corner, 0.85 V at the typical one and 0.93 V at the fast one (boost_v from `make bsdrv-schematic` at commit b6f5838). Each is above VBE at 1 % of the peak at its corner, so XQU keeps charging Y until it is close to VDD. The swing row gives at least 99.47 % at every corner and load.

## Hand check of the boost

We check the peak of the pull-up base nb in a precharge phase against charge sharing between the bootstrap MIM and the parasitic capacitance of the boosted nodes, and we check the design rule that the MIM is at least ten times that parasitic capacitance. Both are taken at the typical corner (1.2 V, 25 C) with 0.2 pF on Y.

Before pa rises, na and g sit at VDD and nb sits at the level Y held in the evaluate phase before (VDD after A = 0, 0 after A = 1). The pa edge then lifts the bottom plate from 0 to VDD, pab falls from VDD to 0, and XMHU joins na to nb, so na, nb and g end at one level. Charge is conserved on the three nodes together, so the boost above VDD is

    boost = [VDD (C_B - C_pab) - (VDD - V0) (C_nb - C_Y)] / C_t

where V0 is the start level of nb and Y, C_B is the MIM, C_t is the whole capacitance from na, nb and g to the nets around them, C_pab and C_Y are its parts to pab and Y, and C_nb is the part from nb alone. Y is taken to end at VDD. Capacitance between na, nb and g drops out.

The MIM comes from the w, l and m of XCBOOT in the netlist (25 x 25 um, m = 1) and the densities of the SG13G2 Process Specification, Rev. 1.2, section 2.12 (CMIMA 1.5 fF/um2, CMIMP 40 aF/um):

    C_B = 1.5 fF/um2 x 625 um2 + 0.040 fF/um x 100 um = 937.5 + 4.0 = 941.5 fF

The test reads the size from the netlist, so it follows the schematic. Its parsing cases run on copies of the netlist whose MIM line is written out in full (16 x 16 um, and the same with unit suffixes and m = 2), so they do not change when the MIM is resized.

The parasitic capacitances come from a small-signal AC admittance at 1 MHz, not from the devices' operating-point values. The deck `benches/bsdrv_n/boost_caps.sp` holds every net next to na, nb and g (VDD, VSS, ck, pa, pab, Y) with a source of its own, drives na, nb and g in turn, and reads the capacitance to each held net from that net's source current. The bias is the precharge state with pa already at VDD and pab at 0, and na, nb, g and Y at their start levels. The deck's own MIM from na to pa reads 941.49 fF, within 0.01 fF of the hand value. The test also checks that no device joins na, nb or g to a net that the deck leaves free.

| Capacitance (fF) | after A = 0 (V0 = 1.2 V) | after A = 1 (V0 = 0) |
|---|---|---|
| C_B, MIM | 941.50 | 941.50 |
| na to VDD, VSS, ck, pab, Y | 20.88 | 25.74 |
| nb to VDD, VSS, ck, pab, Y (C_nb) | 57.53 | 47.10 |
| g to VDD, VSS, ck, pab, Y | 8.96 | 8.96 |
| Parasitics, na, nb and g together | 87.37 | 81.79 |
| C_t | 1028.87 | 1023.29 |
| C_pab | 23.51 | 18.98 |
| C_Y | 24.13 | 23.83 |

Most of nb's part is the npn13G2 XQU (22.5 fF to Y, 17 to 19 fF to VDD), and most of C_pab is the gate of XMHU.

### Design rule

The design rules in OGBUS architecture, section Bootstrapped drivers, ask for a bootstrap capacitor of at least ten times the base node capacitance. We take the base node as na, nb and g together, because the three share the charge, and count every capacitance from them to the held nets except the MIM itself. Capacitance between the three is left out, as in the estimate.

| Start level | Parasitics (fF) | C_B / parasitics |
|---|---|---|
| after A = 0 | 87.37 | 10.78 |
| after A = 1 | 81.79 | 11.51 |

The rule is met at both start levels, with 8 % to spare after A = 0. The MIM is at least 16 times nb's part alone. The test also runs made-up figures on a 300 fF MIM, where parasitics of 29.9 fF pass and 30.1 fF fail, whether spread over the three nodes or hung on any one of them.

### Estimate against simulation

| Phase | Estimate (V) | Simulated peak (V) | Estimated boost (V) | Simulated boost (V) | Ratio |
|---|---|---|---|---|---|
| p2, after A = 0 | 2.2707 | 2.0670 | 1.071 | 0.867 | 0.810 |
| p3, after A = 1 | 2.2545 | 2.0548 | 1.055 | 0.855 | 0.811 |

The simulated peaks are the "peak p2" and "peak p3" lines of the swing bench. The test passes when the simulated boost lies within 25 % of the estimated boost. A boost halved or doubled lands at a ratio of about 0.41 or 1.62 and fails. The ratio of 0.81 is 0.06 above the lower limit, against 0.12 with the 16 x 16 um MIM at commit ae73f46.

The estimate runs high for three reasons. We saw them in a copy of the same run's run.sp and cells.spice that measures the levels at the start of the pa edge (pa at 1 % of VDD) and at nb's peak, with 0 V sources in series with XMHC's VDD terminal, XMHRP's Y terminal and XQU's base (not committed). The charge balances below were worked by hand from those levels and the deck's capacitances.

| Step | p2 (V) | p3 (V) |
|---|---|---|
| Estimate from the assumed start levels | 2.2707 | 2.2545 |
| Same balance from the measured levels at the start of the pa edge | 2.1519 | 2.1195 |
| Common level holding the charge left on na, nb and g at nb's peak | 2.1161 | 2.0878 |
| Simulated peak of nb | 2.0670 | 2.0548 |

- na starts short of VDD. When pa falls at the start of evaluate, na drops to 0.94 V, and XMHC (8/0.5 um) recharges it at about 70 mV/ns, so na ends the 2.5 ns evaluate phase at 1.07 V and is at 1.10 V (p2) and 1.09 V (p3) when pa starts to rise. This costs about 100 and 112 mV. With the 16 x 16 um MIM, at commit ae73f46, the evaluate phase left na at 1.16 V. XMHC was not resized with the MIM, so it now restores only about half of the drop. g is still at -0.08 V when pa starts to rise, which costs 11 mV, and the start levels of nb and Y and pa ending at 1.195 V cost the remaining 7 and 11 mV.
- Charge leaves the three nodes before nb peaks, 36.8 fC (p2) and 32.4 fC (p3) by the deck's capacitances. Of that, 21.2 and 18.5 fC flow through XMHC to VDD, and 3.9 and 0.7 fC through XMHRP to Y, because g reaches VDD only about 0.1 ns after pa's 10 % point and both switches conduct until g has followed na. We put the rest down to XQU's base current and to the bias dependence of the capacitances, and did not separate the two. The probe in XQU's base carries 70.5 and 86.7 fC, but that includes the charging of its junctions, which the deck already counts.
- nb peaks below na. nb reaches its peak 0.62 ns (p2) and 0.67 ns (p3) after pa's 10 % point, at 2.067 and 2.055 V, while na is at 2.119 and 2.089 V. XMHU carries the base current, so nb stays 49 and 33 mV under the common level that the estimate assumes.

Command: `tclsh tests/bsdrv_handcheck.test` at commit 13b4054. It runs `signoff sim signoff/ogbus.toml bsdrv_n --corner typ_1p20V_25C --schematic --at cload=0.2p -j 1 --out build/handcheck/sim` and the capacitance deck once for each start level, prints the MIM, the capacitances, the estimates and the rule ratios above, and takes about 4 s.

## Terminal voltages

`make bsdrv-terminals` (`tools/bsdrv_terminals.tcl`) runs the bsdrv_n_stress bench on the schematic at each corner in turn and keeps, for every device, the largest figure over both loads from the bench's post.log lines. The bench (`benches/bsdrv_n/stop.sp`) runs at 1.32 V at every corner, with four 10 us clock stops and their restarts. The tables below are those of `reports/bsdrv_terminals.md`, which it wrote at commit c3b96df.

| Device | Class | Limit (V) | VGS typ | VGD typ | VDS typ | VGS slow | VGD slow | VDS slow | VGS fast | VGD fast | VDS fast |
|---|---|---|---|---|---|---|---|---|---|---|---|
| XMPC1 | LV | 1.65 | 1.361 | 1.375 | 1.357 | 1.361 | 1.371 | 1.346 | 1.356 | 1.371 | 1.328 |
| XMNC1 | LV | 1.65 | 1.377 | 1.375 | 1.373 | 1.374 | 1.371 | 1.374 | 1.373 | 1.371 | 1.353 |
| XMPC2 | LV | 1.65 | 1.357 | 1.371 | 1.346 | 1.346 | 1.372 | 1.342 | 1.328 | 1.351 | 1.339 |
| XMNC2 | LV | 1.65 | 1.373 | 1.371 | 1.353 | 1.374 | 1.372 | 1.347 | 1.353 | 1.351 | 1.348 |
| XMPD1 | LV | 1.65 | 1.346 | 1.351 | 1.343 | 1.342 | 1.346 | 1.343 | 1.339 | 1.347 | 1.343 |
| XMND1 | LV | 1.65 | 1.353 | 1.351 | 1.355 | 1.347 | 1.346 | 1.352 | 1.348 | 1.347 | 1.357 |
| XMPD2 | LV | 1.65 | 1.343 | 1.352 | 1.338 | 1.343 | 1.348 | 1.338 | 1.343 | 1.353 | 1.338 |
| XMND2 | LV | 1.65 | 1.355 | 1.352 | 1.346 | 1.352 | 1.348 | 1.344 | 1.357 | 1.353 | 1.347 |
| XMPP | LV | 1.65 | 1.338 | 1.348 | 1.337 | 1.338 | 1.345 | 1.334 | 1.338 | 1.349 | 1.338 |
| XMNP | LV | 1.65 | 1.346 | 1.348 | 1.334 | 1.344 | 1.345 | 1.333 | 1.347 | 1.349 | 1.335 |
| XMPB | LV | 1.65 | 1.337 | 1.335 | 1.499 | 1.334 | 1.333 | 1.468 | 1.338 | 1.337 | 1.504 |
| XMNB | LV | 1.65 | 1.334 | 1.335 | 1.484 | 1.333 | 1.333 | 1.471 | 1.335 | 1.337 | 1.476 |
| XMHC | HV | 3.3 | 1.520 | 1.560 | 1.135 | 1.514 | 1.514 | 1.138 | 1.522 | 1.563 | 1.136 |
| XMHGP | HV | 3.3 | 2.445 | 2.429 | 1.560 | 2.443 | 2.420 | 1.514 | 2.447 | 2.434 | 1.563 |
| XMHGN | HV | 3.3 | 1.353 | 2.429 | 2.429 | 1.347 | 2.420 | 2.420 | 1.348 | 2.434 | 2.441 |
| XMHU | HV | 3.3 | 2.446 | 2.223 | 2.490 | 2.455 | 2.136 | 2.456 | 2.447 | 2.312 | 2.508 |
| XMHRP | HV | 3.3 | 1.545 | 1.942 | 0.930 | 1.496 | 1.924 | 0.839 | 1.674 | 1.936 | 0.982 |
| XMHRN | HV | 3.3 | 1.348 | 2.223 | 0.930 | 1.344 | 2.136 | 0.839 | 1.344 | 2.272 | 0.982 |
| XMPN1 | LV | 1.65 | 1.346 | 1.348 | 1.340 | 1.342 | 1.343 | 1.339 | 1.339 | 1.348 | 1.341 |
| XMNN1 | LV | 1.65 | 1.341 | 1.358 | 1.511 | 1.338 | 1.355 | 1.486 | 1.342 | 1.360 | 1.518 |
| XMPN2 | LV | 1.65 | 1.356 | 1.358 | 1.340 | 1.353 | 1.355 | 1.339 | 1.354 | 1.360 | 1.341 |
| XMNN2 | LV | 1.65 | 1.353 | 1.352 | 1.257 | 1.347 | 1.346 | 1.233 | 1.348 | 1.348 | 1.214 |
| XMPS | LV | 1.65 | 1.357 | 1.356 | 1.358 | 1.355 | 1.354 | 1.353 | 1.360 | 1.359 | 1.358 |
| XMNS | LV | 1.65 | 1.353 | 1.356 | 1.349 | 1.353 | 1.354 | 1.345 | 1.349 | 1.359 | 1.350 |
| XMPD | LV | 1.65 | 1.340 | 1.339 | 1.233 | 1.339 | 1.338 | 1.201 | 1.341 | 1.340 | 1.220 |
| XMPE | LV | 1.65 | 1.125 | 1.339 | 1.506 | 1.104 | 1.339 | 1.480 | 1.151 | 1.337 | 1.516 |
| XMND | LV | 1.65 | 1.361 | 1.361 | 0.866 | 1.356 | 1.355 | 0.774 | 1.362 | 1.362 | 0.934 |
| XMNE | LV | 1.65 | 1.349 | 1.339 | 0.866 | 1.345 | 1.339 | 0.774 | 1.350 | 1.337 | 0.934 |
| XMPK1 | LV | 1.65 | 1.346 | 1.348 | 1.357 | 1.342 | 1.344 | 1.355 | 1.339 | 1.344 | 1.360 |
| XMNK1 | LV | 1.65 | 1.362 | 1.356 | 1.528 | 1.359 | 1.353 | 1.501 | 1.366 | 1.359 | 1.534 |
| XMPK2 | LV | 1.65 | 1.356 | 1.356 | 1.357 | 1.353 | 1.353 | 1.355 | 1.354 | 1.359 | 1.360 |
| XMNK2 | LV | 1.65 | 1.353 | 1.352 | 1.256 | 1.347 | 1.347 | 1.222 | 1.348 | 1.348 | 1.216 |

| Device | Quantity | Limit (V) | typ | slow | fast |
|---|---|---|---|---|---|
| XQU | VCE | 1.4 | 1.357 | 1.355 | 1.360 |
| XQU | reverse VEB | 1.0 | 0.426 | 0.388 | 0.494 |
| XQD | VCE | 1.4 | 1.353 | 1.353 | 1.349 |
| XQD | reverse VEB | 1.0 | 0.092 | 0.091 | 0.082 |
| XQU | peak base voltage | | 2.223 | 2.135 | 2.267 |

The MOS figures are magnitudes. VCE is the largest collector-to-emitter voltage, reverse VEB the largest emitter-to-base voltage and the peak base voltage is taken against VSS. A figure over its limit is marked over. Largest of the table: LV MOS 1.534 V (VDS of XMNK1, fast), HV MOS 2.508 V (VDS of XMHU, fast), VCE 1.360 V (XQU, fast), reverse VEB 0.494 V (XQU, fast). The pairs with the bulk, which the stress rows also count, are left out of the table. Their largest are LV 1.504 V (VBD of XMPB, fast) and HV 2.508 V (VBD of XMHU, fast).

## Spec rows on the schematic

`make bsdrv-schematic` runs every bench of `signoff/ogbus.toml` whose name starts with bsdrv_n, on the schematic and one after another. At commit b6f5838 it ran bsdrv_n, bsdrv_n_stop, bsdrv_n_stress and bsdrv_n_fmax and printed these rows, with the figures as signoff prints them. The stress rows are taken at 1.32 V at every corner. Every row is met except the stretch row bsdrv_n_fmax, which gates nothing.

| Row | Limit | Worst | Where |
|---|---|---|---|
| bsdrv_n_swing | at least 95 % | 99.4659 % | fast_1p32V_m40C, 0.2 pF |
| bsdrv_n_boost | at least 0.5 V | 0.7199 V | slow_1p08V_125C, 1 pF |
| bsdrv_n_stop_swing | at least 90 % | 99.4583 % | fast_1p32V_m40C, 0.2 pF |
| bsdrv_n_lv_stress | at most 1.65 V | 1.534 V | fast_1p32V_m40C, 0.2 pF |
| bsdrv_n_hv_stress | at most 3.3 V | 2.5082 V | fast_1p32V_m40C, 1 pF |
| bsdrv_n_veb_reverse | at most 1.0 V | 0.4942 V | fast_1p32V_m40C, 0.2 pF |
| bsdrv_n_vce | at most 1.4 V | 1.3598 V | fast_1p32V_m40C, 0.2 pF |
| bsdrv_n_ic_per_emitter | at most 3.5 mA | 2.4169 mA | fast_1p32V_m40C, 1 pF |
| bsdrv_n_fmax (stretch) | at least 500 MHz | 300 MHz, missed | slow_1p08V_125C, 1 pF |

Signoff's simulations use Gear integration (`method=gear` in `[spice]` of `signoff/ogbus.toml`), because with the trapezoidal rule the stop bench at the slow corner and 1 pF stopped in the first precharge with "Timestep too small" in XQU.

VCE of XQU is VDD less the lowest level of Y. Its margin of 40 mV is what the 1.4 V limit leaves over the 1.32 V supply, less the 40 mV by which Y dips below VSS.

The bsdrv_n_fmax bench (`benches/bsdrv_n/fmax.sp`) runs the three cycles of the swing bench (A = 0, 1, 0) at 1 pF with the clock at 200, 300, ..., 1000 and 1200 MHz. Its figure is the highest of these rates at which Y keeps 90 % of its swing at the end of every phase of cycles 2 and 3. The post script stops at the first rate that misses, and no higher rate held in these runs.

| Corner | fmax (MHz) | Swing at fmax (%) | Swing one step higher (%) | Phase that misses |
|---|---|---|---|---|
| typ_1p20V_25C | 600 | 90.56 | 83.71 at 700 MHz | e2 |
| slow_1p08V_125C | 300 | 94.35 | 82.16 at 400 MHz | e2 |
| fast_1p32V_m40C | 800 | 90.36 | 86.10 at 900 MHz | e2 |

These rates hold for a clock that has been running. After the clock starts from rest at such a rate, the precharge that follows an evaluate with A = 1 stays under 90 % of VDD for its first few cycles.

At every corner the first phase to miss is e2, the evaluate phase with A = 1, where Y has not fallen far enough when the clock falls again (0.19 V at the slow corner and 400 MHz). In the phases where Y is high (p2, p3 and e3) the swing stays above 99 % up to the rate given at each corner. The swings are the rate lines of each run's post.log.

## Bootstrap contact open

This case stands for a lost contact to the MIM top plate. The copy `tests/cases/og_bsdrv_n_floating_plate/og_bsdrv_n.sch` is the schematic at commit bc62d0d (25 x 25 um MIM, XMPP and XMNP at 24/12 um) with the PLUS pin of XCBOOT moved to a net of its own (plate) that nothing else touches. Its wire to na is removed and a plate label sits on the pin. A sorted diff of the two netlists differs only in the XCBOOT line (plate in place of na) and in the sch_path comment. `tools/bsdrv_floating.sh` netlists the copy with `gen/netlist.sh og_bsdrv_n SCHEMATIC build/bsdrv_floating`, writes a copy of `signoff/ogbus.toml` whose og_bsdrv_n schematic is that netlist, and runs the swing and boost bench at every point of its rows at all three corners. The copy keeps the include of the limits file, which signoff reads from the project's root, so the locked rows judge the figures.

The floating plate has no DC path, so ngspice finds the matrix singular at node xdut.xcboot.1 and the run stops in its operating point. `[spice]` in `signoff/ogbus.toml` therefore sets `rshunt=1e13` next to `method=gear`. On the floating copy at the typical corner and 0.2 pF, the run fails in its operating point with no shunt and with 1e15 ohm, and 1e12, 1e13 and 1e14 ohm give the same figures. We ran the three driver benches on the schematic at all their corners and loads with `method=gear` alone and with `method=gear rshunt=1e13`:

- bsdrv_n: every printed figure and every level in run.log is unchanged.
- bsdrv_n_stop: every swing_pct is unchanged, and the largest change in a printed level is 0.14 uV.
- bsdrv_n_stress: every figure is unchanged, and the largest change in a printed level is 12 nV.

Every run of these completed. The shunt runs used copies of `signoff/ogbus.toml` under build/ with only the `[spice]` options changed, at commit 13b4054.

| Corner | Load | swing_pct (%) | boost_v (V) | Peak p2 (V) | Peak p3 (V) | Missed rows |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.2 pF | 99.986 | -0.2903 | 1.2029 | 0.90965 | boost |
| typ_1p20V_25C | 0.6 pF | 99.982 | -0.2926 | 1.2026 | 0.90741 | none (no boost row) |
| typ_1p20V_25C | 1 pF | 99.304 | -0.2786 | 1.2026 | 0.92141 | boost |
| slow_1p08V_125C | 0.2 pF | 99.945 | -0.2661 | 1.0766 | 0.81386 | boost |
| slow_1p08V_125C | 0.6 pF | 99.331 | -0.2687 | 1.0764 | 0.81126 | none (no boost row) |
| slow_1p08V_125C | 1 pF | 92.183 | -0.2716 | 1.0740 | 0.80837 | swing, boost |
| fast_1p32V_m40C | 0.2 pF | 99.993 | -0.3211 | 1.3233 | 0.99890 | boost |
| fast_1p32V_m40C | 0.6 pF | 99.992 | -0.3368 | 1.3231 | 0.98321 | none (no boost row) |
| fast_1p32V_m40C | 1 pF | 99.982 | -0.3061 | 1.3230 | 1.01390 | boost |

With the plate open the base never rises above VDD. After A = 0 it stays at about VDD, where Y left it, and after A = 1 it reaches only 0.81 to 1.01 V from the charge left on na and g. With the contact in place the same bench at the same commit gives peaks of 2.07 and 2.05 V at the typical corner, a boost of 0.72 to 0.93 V and a swing of 99.47 to 99.51 %.

- bsdrv_n_boost (at least 0.5 V) catches the fault at all six of its points, with boost_v from -0.32 to -0.27 V.
- bsdrv_n_swing (at least 95 %) catches it only at the slow corner with 1 pF (92.18 %). At the other eight points the swing stays at 99.30 to 99.99 %, because the static keeper XMPK1 and XMPK2 pulls Y to VDD within the 2.5 ns precharge phase. At six of those points the swing is even higher than with the contact in place.

Command: `tools/bsdrv_floating.sh` at commit 13b4054. It prints the table above without its last column, and signoff's row lines, and takes about 15 CPU-s.

## Bench cost

Each spec bench starts from a stored state, runs three cycles or the stopped-clock sequence after it, and ties its time step to the edges:

- The stored state is the end of an evaluate phase with A = 1. There every node is driven to a rail, so `.ic` gives each node of og_bsdrv_n as 0 or VDD. A settled run differs in one node, na, which ends evaluate short of VDD because XMHC recharges it through only 8 um (about 1.07 V at the typical corner, see the hand check), and the first cycle absorbs the difference.
- The swing and fmax benches read cycles 2 and 3 and step at most 10 ps, a fifth of the 50 ps source edges. The full run they replace starts from the operating point, runs eight cycles (nine at each rate of the search) and steps at most 5 ps.
- The stopped-clock and stress benches run 40 us, so they step at most 1 ns and leave the edges to the breakpoints of the clock and A sources. The full run steps at most 0.1 ns.

`tclsh tools/bsdrv_cost.tcl` runs each deck as signoff writes it on the schematic (the cut run) and its full run at every point of the rows, and prints both figures and the ngspice CPU time. At commit bc62d0d, on this machine while other work shared it:

| Bench | Runs | CPU-s, cut | CPU-s, full | Largest difference, cut less full |
|---|---|---|---|---|
| bsdrv_n | 9 | 13.4 (1.1 to 2.3 a run) | 51.5 | swing -0.005 %, boost +7.9 mV (slow, 0.2 pF) |
| bsdrv_n_stop | 6 | 115.3 (17.5 to 21.3) | 1159.8 | swing -0.001 % |
| bsdrv_n_stress | 6 | 119.8 (18.5 to 21.4) | 1190.8 | 1.3 mV (LV stress), 3 uA per emitter |
| bsdrv_n_fmax | 3 | 18.0 (5.4 to 6.7) | 87.6 | 800 against 1000 MHz at the fast corner, equal at the others |
| all | 24 | 266.5 | 2489.7 | |

The cut brings the driver's spec benches to about 4.5 CPU-minutes a signoff run, against the 15 that the plan budgets for them. The boost is read up to 8 mV high (1.1 %), because the stored na is VDD. The fmax search is a stretch row, and at the fast corner its three cycles from the stored state read two steps low. A trial deck that read cycles 4 and 5 (not committed) still gave 900 MHz there, so the row keeps three cycles. The fast-corner stop and stress runs are the same deck at the same 1.32 V, so signoff runs that pair twice.

In `.ci/run` at commit 9d0ed30, on a fresh clone with an empty HOME, the whole run was green in 491 s on this machine's eight cores and in 1329 s under `taskset -c 0,1`. Its signoff step, which runs these 24 benches with the rest of the sign-off, took 86 s (506 CPU-s) and 238 s (463 CPU-s).

## Layout

og_bsdrv_n is drawn as a block by `gen/block.tcl` from its schematic netlist and the recipe `cells/og_bsdrv_n/layout.tcl`. `make` draws it with the other layouts and writes `build/gds/og_bsdrv_n.gds` and `build/lef/og_bsdrv_n.lef`. A refusal of the generator stops make. The block is a `[[cell]]` of `signoff/ogbus.toml` with `row = false`, so signoff judges its layout, LEF and extracted netlist, and the spec rows run on that netlist. `built` stays 0 in `cells/library.tcl` until the driver has its Liberty and Verilog, because it would otherwise be characterised.

### Floorplan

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

### Generator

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

LV devices are drawn by the kit's Magic generator, one cell per finger, each with a tap ring and with gate contacts at both ends. Source, drain and gate come out on Metal2 straps as on the HV devices, and the gate pads are lengthened for M2.d by the proc that `gen/devices.tcl` shares with its HV devices. Fingers under 0.6 um (XMND1 at 0.5 um and XMNS at 0.3 um) have no ring. The kit's Via1 on their source and drain came too close to the gate vias (V1.b, M2.b), so each takes its Via1 on a Metal1 stub 0.75 um out, where a ring would cross it. Their neighbours' rings tie the substrate. HV MOS, the MIM and the npn13G2 come from `gen/devices.tcl`, described below.

The device cells stay as subcells, so that the ThickGateOx hints of the HV cells and the read-only npn13G2 reach the GDS. The run writes `build/gds/og_bsdrv_n.gds`, `build/mag/og_bsdrv_n.mag` (the top cell only, because device cells are never saved as .mag), `build/lef/magic/og_bsdrv_n.lef` and `build/mag/og_bsdrv_n.terminals`, which lists every placed terminal with its net and shape for writing the recipe's wires. The LEF is written in the same Magic run, while the device cells are still in memory, because a LEF from the saved .mag would lack them. `gen/lef.tcl` then gives it the project's header and FOREIGN line and leaves the supply pins of a block as Magic wrote them (no SHAPE ABUTMENT, which only row cells' rails get).

### Device cells

The driver's HV MOS devices, its MIM capacitor and its HBTs are drawn by `gen/devices.tcl`, sourced in Magic. Each device of the netlist becomes a cell of its own, and the proc returns the cell's name, its bounds and the shape of every terminal, so that the block generator can place and wire it. LV devices and every other model are refused, as is a device that cannot be drawn as the schematic gives it. A refusal is a Tcl error, and the Magic run exits with status 1.

| Device | Drawn from | What it needed |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | the kit's Magic generator | Refused under L = 0.6 um (NMOS) and 0.5 um (PMOS), and with more than one finger, because the kit generator then labels only some of the source and drain contacts. Each gate contact's Metal2 pad is lengthened to the 0.144 um2 of M2.d. A tap ring (guard 1) ties the PMOS well or the substrate. |
| cap_cmim | the kit's Magic generator, guard 0 | The top plate is TopMetal1 and is the first node, the bottom plate is Metal5. Sides of 2 to 30 um only. |
| npn13G2 | the kit's KLayout PCell (`gen/npn13g2.py`) | Written as `build/gds/ogbus_npn13G2_NX.gds` and read into Magic after `gds readonly true`. Nx of 1 to 10 only. The substrate terminal needs a tap elsewhere in the block. |

Magic has no layer for the thick-oxide marker (ThickGateOx, 44/0). It writes the marker from the HV diffusion types grown by 0.27 um, which covers a device with a tap ring but leaves the gate contact heads of a device without one outside. The kit's deck accepts the heads outside. We tried an NMOS and a PMOS without rings, with and without a marker over their heads, and the deck reported only the latch-up rules for the missing taps. The generator still puts the marker over every shape of the device (a mask hint 0.27 um beyond them), so that no marker edge runs through a device. Magic keeps the hint in the GDS that it writes, not in a saved .mag, so the block must be judged from Magic's GDS. `tests/cases/bsdrv_devices/marker.py` checks in a GDS that the Activ, GatPoly, Cont and Metal1 of every HV device cell lie inside ThickGateOx. Without the hint it finds 0.12 um2 of the NMOS and 0.10 um2 of the PMOS outside.

Magic's own rules flag the read-only npn13G2 (CntB.b, CntB.h1, LU.d) and the TopMetal1 lead where it leaves the capacitor (MIM.e). The kit's KLayout deck passes both, and signoff judges the layout with that deck.

The test cell `tests/cases/bsdrv_devices` holds one device of each kind at the driver's sizes (HV NMOS 4/0.6, HV PMOS 4/0.5 in a well of its own net, a 25 x 25 um cap_cmim and an npn13G2 with Nx = 10), each terminal wired to a port (the plates come down to Metal2 beside the capacitor). `tests/cases/bsdrv_devices/check.sh` draws it and runs `signoff run build/bsdrv_devices/bsdrv_devices.toml --only drc,lvs` on a configuration of this cell alone. Both checks pass, with the four devices and 13 ports matched, and lvs fails when the schematic swaps the capacitor's plates. `tests/bsdrv_devices.test` runs that check and the refusals.

### Sign-off of the layout

`signoff run signoff/ogbus.toml` judges og_bsdrv_n with the row cells. At commit d1f38f6 it passed every drawn check of the driver:

| Check | Result for og_bsdrv_n |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run, as signoff notes) |
| lvs | 35 devices and 5 ports match, ports in the configuration's order |
| pex | 245.8 fF of wiring capacitance, no resistors (parasitics "c") |
| lef | 60 by 64.8 um, 5 pins, no metal outside a PIN or OBS |
| original | differs from all 168 kit cells |

Its logic, liberty and arcs items stay open, because it has no Verilog or Liberty yet. Magic's own DRC reports 65 errors, all of kinds that the device test cell shows too and the kit's deck accepts: CntB.b, CntB.h1 and LU.d inside the read-only npn13G2, and MIM.e where the TopMetal1 lead leaves the capacitor. `tests/cases/bsdrv_devices/marker.py` finds every HV device of the block inside ThickGateOx.

Of the 245.8 fF, 20.3 fF is on na, 14.0 fF on nb and 12.9 fF on g, the extracted coupling to every other net summed.

`tools/bsdrv_layout.sh` draws the driver and runs drc and lvs on a configuration of the driver alone under build/bsdrv_layout. `tests/block.test` (about 25 s, 36 CPU-s) runs it and covers the generator's refusals (an unplaced device, a device the netlist lacks, a device placed twice, a wire onto another net's terminal, a missing pin, a missing recipe, a row cell), the marker check, and an LVS fail on a recipe without the TopMetal1-to-Metal5 via that joins the top plate to na.

### Spec rows on the layout

Once the layout exists, signoff runs the driver's benches on its extracted netlist (`build/signoff/ogbus/spec/BENCH/POINT/cells.spice`). The MOS devices come out as X lines with the kit's models and `ad`, `pd`, `as`, `ps` and `pre_layout=0`, the HBTs as `XQU VDD nb Y VSS npn13g2 nx=10` under their schematic names, and the wiring as C lines between nets. The stress post script skips the C and R lines and refuses one it cannot read. `tests/bsdrv_measure.test` covers both.

The same run at commit d1f38f6 met every row at all three corners, with these worst figures:

| Row | Limit | Worst on the layout | Where | Schematic |
|---|---|---|---|---|
| bsdrv_n_swing | at least 95 % | 99.1543 % | slow_1p08V_125C, 1 pF | 99.4659 % |
| bsdrv_n_boost | at least 0.5 V | 0.7053 V | slow_1p08V_125C, 1 pF | 0.7199 V |
| bsdrv_n_stop_swing | at least 90 % | 99.1407 % | slow_1p08V_125C, 1 pF | 99.4583 % |
| bsdrv_n_lv_stress | at most 1.65 V | 1.457 V | fast_1p32V_m40C, 0.2 pF | 1.534 V |
| bsdrv_n_hv_stress | at most 3.3 V | 2.4382 V | fast_1p32V_m40C, 0.2 pF | 2.5082 V |
| bsdrv_n_veb_reverse | at most 1.0 V | 0.3842 V | fast_1p32V_m40C, 0.2 pF | 0.4942 V |
| bsdrv_n_vce | at most 1.4 V | 1.3527 V | typ_1p20V_25C, 0.2 pF | 1.3598 V |
| bsdrv_n_ic_per_emitter | at most 3.5 mA | 2.1805 mA | fast_1p32V_m40C, 1 pF | 2.4169 mA |
| bsdrv_n_fmax (stretch) | at least 500 MHz | 300 MHz, missed (600 typical, 900 fast) | slow_1p08V_125C, 1 pF | 300 MHz, missed |

As on the schematic, these fmax rates hold only for a clock that has been running, not for the first cycles after a start from rest.

The specification has since given the MIM its own corners, 0.9 times its typical value at the slow corner and 1.1 times at the fast one. `signoff run signoff/ogbus.toml` at commit 3ea6d63, with these corners, still met every row of that table. The worst boost fell to 0.698 V (slow_1p08V_125C, 0.2 pF), the HV stress rose to 2.4517 V and the current to 2.2045 mA per emitter, and no other worst figure moved by more than 0.02 % or 1 mV.

The stress rows are taken at 1.32 V at every corner, as on the schematic. The schematic column repeats the worst figures of the section "Spec rows on the schematic". The least boost is 15 mV (2 %) lower than on the schematic and still 0.2 V over its limit. The stress figures are lower on the layout than on the schematic. We have not traced which device or net makes the difference.

The whole run took 128 s (662 CPU-s) under `taskset -c 2-7`, with the spec benches, and the schematic items no longer appear in its report. `make bsdrv-schematic` still runs the benches on the schematic.

### Bootstrap-contact fault

`tests/faults/bsdrv_n_bootstrap_contact.patch` removes the via that joins the TopMetal1 lead of XCBOOT's top plate to na, so the plate floats. It has two `[[fault]]` entries in `signoff/ogbus.toml`, one on bsdrv_n_swing and one on bsdrv_n_boost, and `rshunt` in `[spice]` lets the patched runs complete. A fault run can probe and preset only the nets labelled in the top cell, so `gen/block.tcl` labels every inner net on a wire of its own. Without those labels the benches' `.ic` lines failed and both entries counted as errors.

`signoff run signoff/ogbus.toml` at commit 36a96b8 caught both entries. The boost entry fails at all six points of its row, with boost_v from -0.31 to -0.25 V. The swing entry fails at the slow corner and 1 pF only, at 89.9 %, and the other eight points stay at up to 99.98 %, as on the schematic copy.

### Left to do

- The Liberty and Verilog of the driver, after which `built` can be turned on in `cells/library.tcl`.
- Area. The block is 3888 um2 against the 900 um2 of the bsdrv_n_area row, 86 times sg13g2_buf_16 (section "og_bsdrv_n" of `reports/area.md`). The MIM takes 686 um2. A tap ring on every LV finger costs most of the LV rows' area, and the space east of XCBOOT above the HV group is partly empty.

### Picture

![og_bsdrv_n layout](og_bsdrv_n_layout.png)

The picture is drawn by KLayout in batch mode from `build/gds/og_bsdrv_n.gds` with the kit's layer properties (`sg13g2.lyp`), at every level of the hierarchy and without text. It was made with these commands, with the recipe as of commit d84f776:

    gen/netlist.sh og_bsdrv_n
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/block.tcl og_bsdrv_n
    make bsdrv-layout-picture

The make target runs `gen/layout_picture.py`, which writes a PNG 900 pixels wide (about 120 kB). The MIM is at the upper left, the two npn13G2 at the upper right with the HV group below them, and the LV rows lie between the VSS rail at the bottom and the VDD rail. Measured from the same GDS, the MIM cell takes 17.7 % of the block's 3888 um2 and the two npn13G2 cells 8.5 % (section "og_bsdrv_n" of "Cell area beside the kit").
