# psdm_clkgen

## Design

CLK enters a minimum inverter (clk_b) and a second one (clk_buf). Each phase has its own NOR2 followed by two delaying inverters with L = 2.5 um and two minimum inverters that restore the edge. The NOR2 of P1 takes clk_b and the NOR2 of P2 takes clk_buf, so P1 is high while CLK is high and P2 while CLK is low.

The cross-feedback is taken late in each chain:
- The P1 NOR2 takes p2_int, the node that drives the P2_N driver, so no P1 line starts until P2 and P2_N have both let go.
- The P2 NOR2 takes p1_any, a NAND2 of p1_int_n and p1b_int_n. It stays high until P1 and the gated P1B have both ended, so P2 waits for every line derived from P1.

The gap between phases is then the NOR2 and the two L = 2.5 um stages, 2.3 ns at ff_hot and 5.3 ns at ss_cold in the runs under Results.

P1 is split by a ramp. Two pfet_01v8 (W = 0.42 um, L = 12.5 um) in series with their gates at VSS charge the ramp node with about 0.43 uA at tt (at 0.9 V, from an operating point in a private run). A minimum PMOS on p1_int_n switches them from the supply side, and a minimum NMOS clears the ramp early in P2. An inverter with L = 2 um detects the ramp near mid-supply, and P1A ends on its output. The same output passes through two more L = 2 um inverters before P1B is allowed to start, which sets the P1A to P1B gap. Both are gated with p1_int in NAND2 gates, so P1A and P1B end with P1 whatever state the ramp is in.

We chose long-L MOS over a poly RC. A 60 ns RC on a 20 fF node needs about 4 MOhm, which is thousands of squares of even the highest-value poly. With MOS current the delay falls with supply and temperature while the detector threshold falls with supply, and P1A spreads only from 49.3 to 112.7 ns over the four corners (Results). Two measures keep the crowbar current of the slow ramp small:
- The detector has L = 2 um, so its through current stays low while the ramp crosses its threshold.
- The ramp is cleared by a minimum NMOS, so the edge at the start of P2 is fast.

Every line and its complement has its own minimum inverter. The true line is driven from the active-low node and the complement from the active-high node one stage later. Internal nets carry 1 fF wire load estimates.

| Line | High during | Drives in the loop |
|---|---|---|
| P1, P1_N | CLK high | input plate to VIN |
| P1A, P1A_N | first 50 to 113 ns of P1 | R2 plate to V2 |
| P1B, P1B_N | rest of P1, after the gap | feedback plate to FB, comparator foot and reset |
| P2, P2_N | CLK low | input, feedback and R2 plates to V1 |

## Bench

benches/clockgen.sp drives CLK from a 2 ns pulse through 1 kOhm at 1.024 MHz. The generator's supply (VDUT) is kept apart from the supply that feeds the loads, so that power_uw is the VDD pin alone. The loads on each line are listed below:
- every line has the transistors of the psdm_loopfilter gates that it drives, at their own sizes, with source and drain on a node held at VDD/2
- P1B also drives the foot NMOS (1/0.15) and the four reset PMOS (0.42/0.15) of psdm_comparator
- line wires are estimated as in psdm_core, 6 fF, or 8 fF on P1B, P2 and P2_N

Two periods are allowed for start-up, and every figure is taken in the third period. A gap runs from the end of one line's conduction to the start of the other's. A line conducts while its true line is above VDD/2 or its complementary line is below VDD/2. The bench prints each pair under its own name, gap_ns as the least of them, p1a_ns and power_uw. The duty is a .param and is changed with `--at duty=0.45,0.55`.

ngspice can return the other argument of min() or max() when one of its measures has failed. Every expression therefore adds zero times the sum of its inputs, so a missing crossing leaves gap_ns failed instead of carrying a value. We checked this by pointing one crossing at a net that never switches, in a private copy of the deck, for a true line, a complementary line and a P1A edge.

## Results

All figures are for the schematic (not extracted), with every line loaded by the transistors of the psdm_loopfilter gates it drives and the clock devices of psdm_comparator. They come from one run, `signoff sim -j 2 signoff/psdm.toml clockgen --corner tt,ss_cold,ff_hot,ff_hot_low --at duty=0.45,0.5,0.55`.

| Corner | Duty | gap_ns | p1a_ns | power_uw |
|---|---|---|---|---|
| tt | 0.45 | 3.13 | 63.5 | 1.14 |
| tt | 0.50 | 3.13 | 63.2 | 1.15 |
| tt | 0.55 | 3.13 | 62.3 | 1.15 |
| ss_cold | 0.45 | 5.30 | 112.7 | 0.69 |
| ss_cold | 0.50 | 5.30 | 110.7 | 0.69 |
| ss_cold | 0.55 | 5.30 | 109.7 | 0.69 |
| ff_hot | 0.45 | 2.30 | 50.1 | 1.77 |
| ff_hot | 0.50 | 2.30 | 49.3 | 1.79 |
| ff_hot | 0.55 | 2.30 | 49.3 | 1.81 |
| ff_hot_low | 0.45 | 4.32 | 85.4 | 0.86 |
| ff_hot_low | 0.50 | 4.32 | 84.3 | 0.86 |
| ff_hot_low | 0.55 | 4.32 | 83.4 | 0.86 |

The least gap is P2 to P1A, with P2 to P1 within 0.01 ns of it, because both follow the same slow edge of p1_int_n. An earlier run with lighter switch loads (nfet 1/0.15, pfet_01v8 2/0.15) also covered two crossings outside the corners: ff at 1.98 V and -40 C gave a gap of 2.14 ns and P1A of 40.6 ns, and ss_cold at 85 C gave 6.64 ns and 109.8 ns. Those crossings have not been rerun with the final loads. At ss_cold and 0.45 duty P1B lasts about 314 ns of the 439 ns P1.

The generator draws 1.8 uW at ff_hot, above its 1.5 uW share of the power budget at tt. The power row is specified at tt alone.
