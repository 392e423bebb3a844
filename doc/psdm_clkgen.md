# psdm_clkgen

## Design

CLK enters a minimum inverter (clk_b) and a second one (clk_buf). Each phase has its own NOR2 followed by two delaying inverters with L = 2.5 um and two minimum inverters that restore the edge. The NOR2 of P1 takes clk_b and the NOR2 of P2 takes clk_buf, so P1 is high while CLK is high and P2 while CLK is low.

The cross-feedback is taken late in each chain:
- The P1 NOR2 takes p2_int, the node that drives the P2_N driver, so no P1 line starts until P2 and P2_N have both let go.
- The P2 NOR2 takes p1_any, a NAND2 of p1_int_n and p1b_int_n. It stays high until P1 and the gated P1B have both ended, so P2 waits for every line derived from P1.

The gap between phases is then the NOR2 and the two L = 2.5 um stages.

P1 is split by a ramp. Two pfet_01v8 (W = 0.42 um, L = 12.25 um) in series with their gates at VSS charge the ramp node. A minimum PMOS on p1_int_n switches them from the supply side, and a minimum NMOS clears the ramp early in P2. An inverter with L = 2 um detects the ramp near mid-supply, and P1A ends on its output. The same output passes through two more L = 2 um inverters before P1B is allowed to start, which sets the P1A to P1B gap. Both are gated with p1_int in NAND2 gates, so P1A and P1B end with P1 whatever state the ramp is in.

We chose long-L MOS over a poly RC. A 60 ns RC on a 20 fF node needs about 4 MOhm, which is thousands of squares of even the highest-value poly. With MOS current the delay falls with supply and temperature while the detector threshold falls with supply, so P1A spreads by a factor of about 2.8 between ss_cold and ff at 1.98 V and -40 C. The 40 to 120 ns window allows a factor of 3, so the ramp length is set on the extracted cell, where the ramp node carries its wiring. Two measures keep the crowbar current of the slow ramp small:
- The detector has L = 2 um, so its through current stays low while the ramp crosses its threshold.
- The ramp is cleared by a minimum NMOS, so the edge at the start of P2 is fast.

P1E drives the bottom-plate switch of the input units (an nfet_01v8 of 1/0.15 um with its source at VSS). It is a minimum NAND2 of clk_b and p2_delay_n, so it is high while CLK is high and again once the P2 chain has passed its first L = 2.5 um stage. At the end of P1 it falls two gate delays after CLK, while P1 and P1_N still wait for the NOR2, both L = 2.5 um stages and two more gates. It rises one L = 2.5 um stage before P2 starts, after P1 and P1_N have ended. At the rising CLK edge clk_b falls before p2_delay_n rises, so P1E stays high from P2 into P1. Only the true line exists because the switch is a lone NMOS.

Every other line and its complement has its own minimum inverter. The true line is driven from the active-low node and the complement from the active-high node one stage later. The schematic holds no wire loads, because the drawn cell's extraction replaces them.

| Port | Direction | High during | Drives in the loop |
|---|---|---|---|
| CLK | input | | |
| P1, P1_N | output | CLK high | input plate to VIN |
| P1A, P1A_N | output | first 51 to 116 ns of P1 at 1.024 MHz, 53 to 128 ns at 256 kHz (extracted) | R2 plate to V2 |
| P1B, P1B_N | output | rest of P1, after the gap | feedback plate to FB, comparator foot and reset |
| P2, P2_N | output | CLK low | input, feedback and R2 plates to V1 |
| P1E | output | all of P1 and P2, low from the falling CLK edge until after P1 and P1_N end | bottom-plate switch of the input units |
| VDD, VSS | supply | | |

## Layout

The cell is drawn by the kit's device generators in one row, NMOS along the VSS rail at the bottom and PMOS along the VDD rail above them, with substrate and well taps under both rails. Each gate is a column whose PMOS and NMOS share a metal1 gate link. In a NAND2 or NOR2 the series node crosses below the NMOS or above the PMOS, and the output leaves from between the two columns. Adjacent stages are joined on metal1, or on metal2 from a two-input gate. Nets that reach further run on five metal3 tracks over the row, with metal2 drops to the gate links. The two L = 12.25 um PMOS of the ramp sit end to end with the clearing NMOS under the output end, so the ramp node stays short.

The line drivers sit beside the chains that feed them, so each true line leaves next to its complement. The P2 chain is drawn first, followed by the input inverters and the P1 chain, so that the cross-coupled nets stay short.

| Port | Layer | Edge | Centre x, um | Width, um |
|---|---|---|---|---|
| CLK | metal2 | bottom | 19.005 | 0.28 |
| P2_N, P2 | metal2 | top | 14.350, 15.780 | 0.28 |
| P1E | metal2 | top | 17.275 | 0.28 |
| P1_N, P1 | metal2 | top | 35.250, 36.680 | 0.28 |
| P1A_N, P1A | metal2 | top | 75.750, 77.180 | 0.28 |
| P1B_N, P1B | metal2 | top | 90.410, 91.840 | 0.28 |
| VDD | metal1 rail | full width | y 4.32 to 4.80 | 0.48 |
| VSS | metal1 rail | full width | y 0 to 0.48 | 0.48 |

The cell measures 94.95 x 8.05 um (764 um2). The ramp node is labelled (ramp). The kit's KLayout deck and Magic's full rules both report zero errors, and the extraction matches the schematic (`signoff run` with `--only drc,lvs`).

## Bench

benches/clockgen.sp drives CLK from a 2 ns pulse through 1 kOhm at 1.024 MHz. The generator's supply (VDUT) is kept apart from the supply that feeds the loads, so that power_uw is the VDD pin alone. The loads on each line are listed below:
- every line has the transistors of the psdm_loopfilter gates that it drives, at their own sizes, with source and drain on a node held at VDD/2
- P1B also drives the foot NMOS (1/0.15) and the four reset PMOS (0.42/0.15) of psdm_comparator
- P1E drives the bottom-plate switch, an nfet_01v8 of 1/0.15 um with drain and source at VSS as in the loop
- line wires are estimated as in psdm_core, 6 fF, or 8 fF on P1B, P2 and P2_N

Two periods are allowed for start-up, and every figure is taken in the third period. A gap runs from the end of one line's conduction to the start of the other's. A line conducts while its true line is above VDD/2 or its complementary line is below VDD/2. The bench prints each pair under its own name, gap_ns as the least of them, p1a_ns and power_uw. The gap from P1E falling to the first of P1 and P1_N ending (gap_p1e_p1) is part of gap_ns. The bench also prints how P1E returns: p1e_after_p1_ns from the later of P1 and P1_N ending to P1E rising, p1e_before_p2_ns from P1E rising to the first of P2 and P2_N starting, and p1e_low_v, the lowest P1E from just before the rising CLK edge to the falling one. The duty is a .param and is changed with `--at duty=0.45,0.55`, and so is the clock period, tclk, which the quarter-rate rows set to 3.90625 us.

ngspice can return the other argument of min() or max() when one of its measures has failed. Every expression therefore adds zero times the sum of its inputs, so a missing crossing leaves gap_ns failed instead of carrying a value. We checked this by pointing one crossing at a net that never switches, in a private copy of the deck, for a true line, a complementary line and a P1A edge, and again for the P1E edge.

## Results

The figures come from `signoff sim` of the clockgen bench at the four corners and duty 0.45, 0.5 and 0.55, with `-j 2` on a working configuration that has the corners of the psdm_clkgen limits and the cell's layout key. The schematic runs add `--schematic`, and the extracted runs simulate the netlist of `signoff extract`. P1E's gap is included in gap_ns, and it is listed again on its own.

| Corner | Duty | gap_ns, schematic | gap_ns, extracted | P1E gap, schematic | P1E gap, extracted | p1a_ns, schematic | p1a_ns, extracted | power_uw, schematic | power_uw, extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.45 | 2.51 | 3.97 | 4.94 | 6.44 | 59.1 | 65.6 | 1.10 | 1.61 |
| tt | 0.50 | 2.51 | 3.97 | 4.94 | 6.44 | 58.3 | 64.5 | 1.10 | 1.60 |
| tt | 0.55 | 2.51 | 3.97 | 4.94 | 6.44 | 57.4 | 64.5 | 1.09 | 1.59 |
| ss_cold | 0.45 | 5.00 | 7.31 | 10.47 | 13.00 | 103.6 | 116.3 | 0.65 | 0.98 |
| ss_cold | 0.50 | 5.00 | 7.39 | 10.47 | 13.00 | 101.6 | 115.9 | 0.65 | 0.98 |
| ss_cold | 0.55 | 4.87 | 7.31 | 10.47 | 13.00 | 100.6 | 113.8 | 0.65 | 0.98 |
| ff_hot | 0.45 | 2.30 | 3.08 | 3.40 | 4.73 | 45.2 | 51.4 | 1.71 | 2.44 |
| ff_hot | 0.50 | 2.30 | 3.08 | 3.40 | 4.73 | 45.2 | 51.4 | 1.71 | 2.47 |
| ff_hot | 0.55 | 2.30 | 3.09 | 3.40 | 4.73 | 45.2 | 50.6 | 1.74 | 2.47 |
| ff_hot_low | 0.45 | 3.88 | 5.07 | 6.86 | 9.19 | 80.5 | 88.8 | 0.83 | 1.21 |
| ff_hot_low | 0.50 | 3.88 | 5.07 | 6.87 | 9.19 | 79.5 | 87.8 | 0.82 | 1.20 |
| ff_hot_low | 0.55 | 3.88 | 5.07 | 6.86 | 9.19 | 78.5 | 86.8 | 0.82 | 1.20 |

The least gap is P2 to P1A at ff_hot, on both netlists. P1E rises 1.5 to 2.7 ns after P1 and P1_N have both ended and 1.1 to 2.8 ns before P2 starts on the schematic, and 2.0 to 5.0 ns after and 1.6 to 4.4 ns before on the extraction. It stays at or above 99 % of VDD from P2 into P1.

At ss_cold and 0.45 duty the extracted P1 line lasts 430 ns and P1B 304 ns. That is more than the 270 ns in which the feedback plate settles to 9 time constants, but less than the 310 ns that the timing budget expects once P1A is under 120 ns, because the extracted phase gaps are longer.

Two crossings outside the corners were run the same way with `--at temp=-40,85` on ff_hot and ss_cold:

| Crossing | gap_ns, schematic | gap_ns, extracted | p1a_ns, schematic | p1a_ns, extracted |
|---|---|---|---|---|
| ff, 1.98 V, -40 C | 1.50 | 2.15 | 38.2 | 41.8 |
| ss, 1.5 V, 85 C | 5.65 | 7.70 | 102.6 | 114.2 |

P1A on the schematic at ff, 1.98 V and -40 C is under 40 ns, because the schematic no longer carries the wiring of the ramp node. The extraction is inside 40 to 120 ns at every corner and crossing that we ran, with about 3 % to spare at ss_cold and 4 % at ff, 1.98 V and -40 C.

The extracted generator draws 1.6 uW at tt, above its 1.5 uW share of the power budget. Most of the rise over the schematic is the wiring of the long nets on metal3. The power row is specified at tt alone, for the whole modulator.
