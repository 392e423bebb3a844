# psdm_clkgen

## Design

CLK enters a minimum inverter (clk_b) and a second one (clk_buf). Each phase has its own NOR2 followed by two delaying inverters and two minimum inverters that restore the edge. The NOR2 of P1 takes clk_b and the NOR2 of P2 takes clk_buf, so P1 is high while CLK is high and P2 while CLK is low.

The cross-feedback is taken late in each chain:
- The P1 NOR2 takes p2_int, the node that drives the P2_N driver, so no P1 line starts until P2 and P2_N have both let go.
- The P2 NOR2 takes p1_any, a NAND2 of p1_int_n and p1b_int_n. It stays high until P1 and the gated P1B have both ended, so P2 waits for every line derived from P1.

A delaying inverter has its long device only on the side whose edge sets a gap, and a minimum device on the other. Switched gate area is what the generator's own power pays for, and an edge that ends a phase early costs nothing, so only four edges are slowed:

| Stage | NMOS L, um | PMOS L, um | Edge that it delays |
|---|---|---|---|
| P1 chain, first (M9, M10) | 3 | 2 | P1 start (P2 to P1 gap), and P1 end after P1E falls |
| P1 chain, second (M11, M12) | 0.15 | 2.5 | P1 start |
| P2 chain, first (M21, M22) | 2.2 | 0.15 | P2 start, and P1E's return after P1 |
| P2 chain, second (M23, M24) | 0.15 | 2.2 | P2 start |
| P1B delay, first (M39, M40) | 2 | 2 | P1B start after P1A |
| P1B delay, second (M41, M42) | 1.5 | 0.15 | P1B start |

In each pair the first long device drives the gate of the second, and the second drives a minimum gate. Every width is 0.42 um. The gaps are set for about 2 ns at ff_hot on the extracted cell, and the least gap, 1.85 ns, is at ff, 1.98 V and -40 C. M39 sets no gap, but its gate is part of the ramp detector's load, and the detector's delay is part of P1A, so it keeps L = 2 um.

We tried the current-starved inverter first, on a working copy of the schematic with the previous cell's extracted wire capacitance on each net: a minimum inverter with a long PMOS in series on the supply side and its gate at VSS. The gap did not grow with the series device (0.96 ns at tt with 2.5 um, 0.76 ns with 8 um), because the long channel's charge reaches the output as soon as the minimum switch turns on. A series device on the output side would fill and dump its channel every period, as the ramp does, so we did not pursue it.

P1 is split by a ramp. Two pfet_01v8 (W = 0.42 um, L = 12.2 um) in series with their gates at VSS charge the ramp node. A minimum PMOS on p1_int_n switches them from the supply side, and a minimum NMOS clears the ramp early in P2. An inverter with L = 2 um detects the ramp near mid-supply, and P1A ends on its output. The same output passes through the P1B delay before P1B is allowed to start, which sets the P1A to P1B gap. Both are gated with p1_int in NAND2 gates, so P1A and P1B end with P1 whatever state the ramp is in.

We chose long-L MOS over a poly RC. A 60 ns RC on a 20 fF node needs about 4 MOhm, which is thousands of squares of even the highest-value poly. With MOS current the delay falls with supply and temperature while the detector threshold falls with supply, so P1A spreads by a factor of about 2.8 between ss_cold and ff at 1.98 V and -40 C. The 40 to 120 ns window allows a factor of 3, so the ramp length is set on the extracted cell, where the ramp node carries its wiring. Two measures keep the crowbar current of the slow ramp small:
- The detector has L = 2 um, so its through current stays low while the ramp crosses its threshold.
- The ramp is cleared by a minimum NMOS, so the edge at the start of P2 is fast.

Note that P1A also depends on the P1 chain. The ramp starts as p1_int_n falls and P1A starts one gate later on p1_int, so the shape of that edge moves P1A by up to about 1 ns at the corners. With M9 at 2 um the extracted P1A spread was 2.84 (41.2 to 116.9 ns, against 2.77 for the previous cell), and M9 at 3 um brings it back to 2.78. The ramp length was then set again, from 12.25 to 12.2 um, on the drawn cell.

P1E drives the bottom-plate switch of the input units (an nfet_01v8 of 1/0.15 um with its source at VSS). It is a minimum NAND2 of clk_b and p2_delay_n, so it is high while CLK is high and again once the P2 chain has passed its first delaying stage. At the end of P1 it falls two gate delays after CLK, while P1 and P1_N still wait for the NOR2, the long PMOS of the first P1 stage and three more gates. It rises after the long NMOS of the first P2 stage, after P1 and P1_N have ended, and one long PMOS stage before P2 starts. At the rising CLK edge clk_b falls before p2_delay_n rises, so P1E stays high from P2 into P1. Only the true line exists because the switch is a lone NMOS.

Every other line and its complement has its own minimum inverter. The true line is driven from the active-low node and the complement from the active-high node one stage later. The schematic holds no wire loads, because the drawn cell's extraction replaces them.

| Port | Direction | High during | Drives in the loop |
|---|---|---|---|
| CLK | input | | |
| P1, P1_N | output | CLK high | input plate to VIN |
| P1A, P1A_N | output | first 42 to 116 ns of P1 at 1.024 MHz, 44 to 129 ns at 256 kHz (extracted) | R2 plate to V2 |
| P1B, P1B_N | output | rest of P1, after the gap | feedback plate to FB, comparator foot and reset |
| P2, P2_N | output | CLK low | input, feedback and R2 plates to V1 |
| P1E | output | all of P1 and P2, low from the falling CLK edge until after P1 and P1_N end | bottom-plate switch of the input units |
| VDD, VSS | supply | | |

## Layout

The cell is drawn by the kit's device generators in one row, NMOS along the VSS rail at the bottom and PMOS along the VDD rail above them, with substrate and well taps under both rails. Each gate is a column whose PMOS and NMOS share a metal1 gate link. A delaying inverter's column is as wide as its longer device, and the shorter one sits at its centre. In a NAND2 or NOR2 the series node crosses below the NMOS or above the PMOS, and the output leaves from between the two columns. Adjacent stages are joined on metal1, or on metal2 from a two-input gate. Nets that reach further run on five metal3 tracks over the row, with metal2 drops to the gate links. The two L = 12.2 um PMOS of the ramp sit end to end with the clearing NMOS under the output end, so the ramp node stays short.

The line drivers sit beside the chains that feed them, so each true line leaves next to its complement. The P2 chain is drawn first, followed by the input inverters, the p1_any NAND2 and the P1 chain, so that the cross-coupled nets stay short. With the NAND2 there, p1_any and p1_int_n no longer run the length of the cell, and p1b_int_n does instead.

The row starts 3.6 um from the cell's left edge. psdm_core places the cell where its risers clear the loop filter's, and puts its own VSS strap 8.15 um right of the cell's left edge, on the loop filter's VSS feed. Without the margin the strap landed on the loop filter's VDD riser and LVS of psdm_core found VDD and VSS shorted.

| Port | Layer | Edge | Centre x, um | Width, um |
|---|---|---|---|---|
| CLK | metal2 | bottom | 21.405 | 0.28 |
| P2_N, P2 | metal2 | top | 16.750, 18.180 | 0.28 |
| P1E | metal2 | top | 19.675 | 0.28 |
| P1_N, P1 | metal2 | top | 40.530, 41.960 | 0.28 |
| P1A_N, P1A | metal2 | top | 80.930, 82.360 | 0.28 |
| P1B_N, P1B | metal2 | top | 95.090, 96.520 | 0.28 |
| VDD | metal1 rail | full width | y 4.32 to 4.80 | 0.48 |
| VSS | metal1 rail | full width | y 0 to 0.48 | 0.48 |

The cell measures 97.25 x 8.05 um (783 um2). In psdm_core its left edge is at x = 71.55 um, and its risers sit 0.1 to 3.0 um right of where the 2.5 um design put them. The ramp node is labelled (ramp). The kit's KLayout deck and Magic's full rules both report zero errors, and the extraction matches the schematic (`signoff run` with `--only drc,lvs`), for the cell and for psdm_core.

## Bench

benches/clockgen.sp drives CLK from a 2 ns pulse through 1 kOhm at 1.024 MHz. The generator's supply (VDUT) is kept apart from the supply that feeds the loads, so that power_uw is the VDD pin alone. The loads on each line are listed below:
- every line has the transistors of the psdm_loopfilter gates that it drives, at their own sizes, with source and drain on a node held at VDD/2
- P1B also drives the foot NMOS (1/0.15) and the four reset PMOS (0.42/0.15) of psdm_comparator
- P1E drives the bottom-plate switch, an nfet_01v8 of 1/0.15 um with drain and source at VSS as in the loop
- line wires are estimated as in psdm_core, 6 fF, or 8 fF on P1B, P2 and P2_N

Two periods are allowed for start-up, and every figure is taken in the third period. A gap runs from the end of one line's conduction to the start of the other's. A line conducts while its true line is above VDD/2 or its complementary line is below VDD/2. The bench prints each pair under its own name, gap_ns as the least of them, p1a_ns and power_uw. The gap from P1E falling to the first of P1 and P1_N ending (gap_p1e_p1) is part of gap_ns. The bench also prints how P1E returns: p1e_after_p1_ns from the later of P1 and P1_N ending to P1E rising, p1e_before_p2_ns from P1E rising to the first of P2 and P2_N starting, and p1e_low_v, the lowest P1E from just before the rising CLK edge to the falling one. The duty is a .param and is changed with `--at duty=0.45,0.55`, and so is the clock period, tclk, which the quarter-rate rows set to 3.90625 us.

ngspice can return the other argument of min() or max() when one of its measures has failed. Every expression therefore adds zero times the sum of its inputs, so a missing crossing leaves gap_ns failed instead of carrying a value. We checked this by pointing one crossing at a net that never switches, in a private copy of the deck, for a true line, a complementary line and a P1A edge, and again for the P1E edge.

The generator's own power, without its loads, is read from a copy of this deck with the line loads, the comparator clock, the P1E switch and the line wires taken out. The length of P1B (from P1B rising to P1B falling, on the true line) is read from a second copy that keeps the loads and adds that one measure. Both copies are working files and are not kept in the project.

## Results

The figures come from `signoff sim` of the clockgen bench on a working configuration that has the corners of the psdm_clkgen limits, the six crossings of the crossing record and the cell's layout key, at duty 0.45, 0.5 and 0.55 with `-j 2`. The cell is that of revision a543138, whose netlist and layout are unchanged since. The schematic runs add `--schematic`, and the extracted runs simulate the netlist of `signoff extract`. P1E's gap is included in gap_ns, and it is listed again on its own. P1E's return (p1e_after_p1_ns) is the p1e_return row.

| Corner | Duty | gap_ns, schematic | gap_ns, extracted | P1E gap, extracted | P1E return, schematic | P1E return, extracted | p1a_ns, schematic | p1a_ns, extracted | power_uw, schematic | power_uw, extracted |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.45 | 1.78 | 2.99 | 3.47 | 0.78 | 1.78 | 58.7 | 63.7 | 0.99 | 1.40 |
| tt | 0.50 | 1.78 | 2.99 | 3.47 | 0.78 | 1.78 | 57.6 | 63.4 | 0.98 | 1.40 |
| tt | 0.55 | 1.78 | 2.99 | 3.47 | 0.78 | 1.78 | 57.6 | 62.5 | 0.98 | 1.39 |
| ss_cold | 0.45 | 3.55 | 5.96 | 8.29 | 1.56 | 3.45 | 102.6 | 116.2 | 0.58 | 0.87 |
| ss_cold | 0.50 | 3.55 | 5.96 | 8.29 | 1.56 | 3.45 | 102.0 | 114.8 | 0.58 | 0.87 |
| ss_cold | 0.55 | 3.55 | 5.96 | 8.29 | 1.56 | 3.45 | 99.6 | 113.4 | 0.58 | 0.87 |
| ff_hot | 0.45 | 1.38 | 2.23 | 2.64 | 0.65 | 1.18 | 44.9 | 50.4 | 1.53 | 2.26 |
| ff_hot | 0.50 | 1.32 | 2.23 | 2.64 | 0.68 | 1.18 | 44.9 | 49.6 | 1.54 | 2.27 |
| ff_hot | 0.55 | 1.32 | 2.23 | 2.64 | 0.68 | 1.18 | 44.9 | 49.6 | 1.55 | 2.25 |
| ff_hot_low | 0.45 | 2.22 | 3.83 | 5.17 | 0.91 | 1.63 | 78.8 | 89.7 | 0.75 | 1.07 |
| ff_hot_low | 0.50 | 2.22 | 3.83 | 5.17 | 0.91 | 1.63 | 77.7 | 88.6 | 0.74 | 1.06 |
| ff_hot_low | 0.55 | 2.22 | 3.83 | 5.17 | 0.91 | 1.63 | 76.2 | 87.7 | 0.74 | 1.06 |

The least extracted gap is P1B to P2 at tt, ss_cold and ff_hot_low, and P1 to P2 at ff_hot. On the schematic the least is P2 to P1A at tt and P1 to P2 elsewhere. P1E rises 1.2 to 3.5 ns after P1 and P1_N have both ended and 1.05 to 3.2 ns before P2 starts on the extraction, and 0.65 to 1.6 ns after and 0.65 to 2.0 ns before on the schematic. It stays at or above 99 % of VDD from P2 into P1.

At ss_cold and 0.45 duty the extracted P1B line lasts 317 ns, more than the 270 ns in which the feedback plate settles to 9 time constants with the feedback starting up to 20 ns into P1B (304 ns for the previous cell).

The six crossings of the crossing record, extracted, at all three duties:

| Crossing | gap_ns | P1E return, ns | p1a_ns |
|---|---|---|---|
| ss_cold_high (ss, 1.98 V, -40 C) | 2.10 | 1.67 | 52.0 to 53.1 |
| ss_hot_low (ss, 1.5 V, 85 C) | 5.91 | 3.40 | 113.0 to 115.9 |
| ff_cold_high (ff, 1.98 V, -40 C) | 1.85 | 1.07 | 41.8 |
| ff_cold_low (ff, 1.5 V, -40 C) | 3.94 | 1.94 | 89.7 to 91.7 |
| ss_passives_low | 5.96 | 3.45 | 113.4 to 116.2 |
| ff_passives_high | 2.23 | 1.18 | 49.6 to 50.4 |

The extraction is inside 40 to 120 ns at every corner and crossing, with 4.5 % to spare at ff, 1.98 V and -40 C and 3.2 % at ss_cold. On the schematic, which carries no wiring of the ramp node, P1A at ff, 1.98 V and -40 C is 36.6 to 37.5 ns and its gap 1.04 ns. Note that p1a_ns can step by 1 ns between runs that differ only in duty, because the deck's largest time step is 1 ns while the ramp is slow.

At 256 kHz (`--at tclk=3.90625e-6`, extracted) the least gap is 1.85 ns and P1E's return 1.07 ns, both at ff, 1.98 V and -40 C, and P1A lasts 43.6 to 129.2 ns over the corners and crossings. power_uw there is 0.354 uW at tt.

Power at tt, 1.8 V and 0.5 duty, against the cell before this revision (e11fdea):

| Figure | Before | After |
|---|---|---|
| power_uw with the bench's line loads, extracted | 1.563 | 1.400 |
| own nodes, extracted | 1.203 | 1.053 |
| own nodes, schematic | 0.693 | 0.634 |
| extracted wiring of the cell | 125.8 fF | 122.9 fF |

The long devices now switch 9.0 um2 of gate, the detector's included, against 13.4 um2. The extracted own figure is about 0.42 uW over the schematic one, and that is the cell's wiring: the p1_int_n, p1_int and p1b_int_n tracks run past the ramp, 10 to 12 fF each, and every net on a track carries 4 to 5 fF of drops and vias. The ramp, about 0.17 uW, is unchanged. The own nodes therefore stay well over the 0.5 uW aimed at. Getting there needs those tracks shortened, for example by a floor plan in two rows, which this revision does not attempt.

In the loop the saving is 0.07 uW at 0.3 of VDD and 0.15 uW at 0.7, against 0.16 uW on the clock bench. `signoff sim signoff/psdm.toml density --corner tt --at input_fraction=0.3,0.7` on the extracted leaves gives the modulator's power as 3.575 uW at 0.3 and 2.875 uW at 0.7 of VDD with this cell, against 3.646 and 3.021 uW for e11fdea in the same run on the same machine. At 256 kHz the same runs give 0.895 and 0.726 uW, against 0.940 and 0.756 uW.
