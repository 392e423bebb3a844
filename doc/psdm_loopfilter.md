# psdm_loopfilter

## Design

psdm_loopfilter holds the three switched-capacitor resistors and the two loop capacitors. The input resistor (ten units) and the feedback resistor (ten units) sum into C1 on v1, and the R2 resistor (one unit) carries charge from v1 to C2 on V2. A unit is a 6.84 um square of cap_mim_m3_1 (97.7 fF), so ten units at 1.024 MHz make R1 = 1.0 MOhm and one makes R2 = 10 MOhm. C1 and C2 are nine 23.4 um units each, about 10 pF, because the kit's generator draws a MIM of at most 30 um on a side.

The input units are sampled on their bottom plates. Their bottom plates form the net bottom_in, which reaches VSS through MN_BOT. P1E keeps MN_BOT on whenever a plate switch conducts and turns it off a gap before the input gate opens at the end of P1, and turns it on again before P2. The charge across the units is then fixed while the input gate opens. MN_BOT is small because its own channel charge divides between the units and the input gate, whose on-resistance follows VIN. The feedback units swing between two levels only, so their bottom plates stay on VSS.

Bottom-plate sampling alone did not remove the input gate's distortion here, because the charge that reaches v1 in P2 is the charge of the whole top-plate node. The input gate's injection lands on that node's junction capacitance while the bottom plate floats, and it goes back into the units when P1E closes. The input gate is therefore also small, so that less channel charge bends with VIN. Its PMOS has its gate at VDD and VIN at its source while P2 holds the plate on v1, and VIN reaches VDD, so the PMOS is 0.45 um long, where it leaks six times less into v1 at ff and 85 C than at the shortest lvt length. The NMOS is 2.3 um wide to make up the PMOS's lost conduction near 1 V at ss_cold. The design notes list the attempts.

Every MIM has its top plate (c0, metal4) on the switched or loop net (plate_in, plate_fb, plate_r2, v1, V2) and its bottom plate (c1, metal3) on bottom_in for the input units and on VSS for all others.

| Port | Direction | Description |
|---|---|---|
| VIN | input | modulator input, through the source resistance |
| FB | input | feedback level from psdm_comparator |
| V2 | inout | C2, the comparator input |
| P1, P1_N | input | input plate on VIN |
| P1A, P1A_N | input | R2 plate on V2 |
| P1B, P1B_N | input | feedback plate on FB |
| P2, P2_N | input | every plate on v1 |
| P1E | input | input bottom plates on VSS, falls a gap before P1 |
| VDD, VSS | supply | |

| Device | Size (um) | Reason |
|---|---|---|
| MN_IN1, MP_IN1 | nfet_01v8_lvt 2.3 / 0.2, pfet_01v8_lvt 1.35 / 0.45 | little channel charge, so the input charge stays within 0.35 mV of a straight line; the PMOS at 0.45 um for 0.18 nA into v1 at VIN - v1 = 0.525 V at ff, 85 C, 1.5 V; the input plate settles to 0.12 mV at ss_cold |
| MN_IN2, MN_FB2 | nfet_01v8_lvt 5 / 0.3 | carries mid-supply at ss_cold |
| MP_IN2, MP_FB2 | pfet_01v8_lvt 4 / 1 | 6 nA off at ff, 85 C |
| MN_FB1, MP_FB1 | nfet_01v8_lvt 1.5 / 0.3, pfet_01v8 2 / 0.35 | passes rails only, 3 pA off; half the first width, because its channel charge reaches the input plate through their 35 fF with the sign of the bit, which the input charge's straight line reads as 0.39 to 0.55 mV of scatter |
| MN_R21, MN_R22 | nfet_01v8_lvt 2 / 0.3 | moves one unit, and its injection lands on V2 |
| MP_R21, MP_R22 | pfet_01v8_lvt 1 / 1 | as above, low leakage |
| MN_BOT | nfet_01v8 1 / 0.15 | small channel charge |

## Layout

layout/psdm_loopfilter.tcl draws the cell with the kit's generators in 239.7 x 89.3 um (21400 um2). C1 stands at the left edge and C2 at the right edge. Between them the unit array sits over a row of the thirteen transistors, and the phase lines enter that row from the bottom edge only.

The 21 units sit in a 5 x 5 common-centroid map (A input, B feedback, C R2, D dummy) inside a ring of dummies, 49 units in all. Every dummy has both plates on VSS.

```
D A B A D
B A B A B
A B C B A
B A B A B
D A B A D
```

- Each row of the map has a channel below it. A unit reaches the channel with a metal4 tab from its top plate, onto a metal3 island, and from there onto a metal2 track. The plate_in and plate_fb tracks run the whole width of the array and leave on opposite sides to their own trunks, so the two plates see mirror-image wiring. The transistor row is mirrored about the array centre as well, except for the gates' own sizes (2.3/0.2 for the input NMOS against 1.5/0.3 for the feedback NMOS).
- Bottom plates drop onto metal2 tracks under each row, VSS low and bottom_in high, beside the MIM.
- Units keep 1.2 um of metal3 between them and from every island, because the kit wants 1.34 um from a MIM to any other metal3. This sets the pitch of 9.9 x 11.04 um.
- The C unit taps its top plate above the channel tracks and runs down to MP_R21 on a metal1 line under the centre column, whose units have their bottom plates at VSS. Two metal1 lines at VSS run beside it. No phase line enters the array.
- V2 leaves R22 on the highest metal2 level, reaches C2 through a metal3 column, and meets the edge at the top of C2, away from every phase line. FB runs under C2 on the lowest level.
- P2 and P2_N reach their three gates each through adjacent metal2 buses below the row. Every other phase line is a straight metal1 stub beside its complement.

Ports are labelled on metal at the edges: VIN on the left (metal2), V2 (metal3) high and FB (metal2) low on the right with a VSS label on the C2 bottom plate between them, and the phase lines (metal1), VDD and VSS (metal2) on the bottom edge. The inner nets v1, plate_in, plate_fb, plate_r2 and bottom_in are labelled. Every transistor carries its schematic name, the units of the map are C_IN, C_FB, C_R20 and C_DUM, and C1 and C2 are one generator array each.

## Results

From `signoff extract` and `signoff run --only drc,lvs` on a configuration of kind analog that lists this cell alone, with its layout from the script, before the input gate was made smaller. The drawn core with the final gate passes DRC and LVS in signoff/psdm_core.toml, whose figures the README gives.

| Check | Result |
|---|---|
| Magic full DRC, KLayout deck | no violation |
| LVS | 52 devices and 14 ports match |
| area | 21400 um2 |

Coupling of plate_r2 to the phase lines in the extracted netlist, from the same extraction. Each femtofarad of Cc (X_P1A - X_P2) / VDD moves the ones density by 0.02 (design review, L1). The row r2_plate_coupling holds the sum over every coupled net under 0.1 fF, and it takes the input plate at VIN = 0.3 and 0.7 of VDD, which is the larger part (below).

| Line X | Cc (fF) | (X_P1A - X_P2) / VDD |
|---|---|---|
| P1A | 0.050 | +1 |
| P1A_N | 0.059 | -1 |
| P2 | 0.051 | -1 |
| P2_N | 0.059 | +1 |
| P1, P1_N, P1B, P1B_N, P1E | none extracted | |
| sum | -0.0003 | |

All four sit at the R2 transistors, where each gate contact lies next to a plate_r2 strip, and they cancel in pairs.

Other figures of the same extraction:

- plate_in and plate_fb carry 92.9 and 91.5 fF to fixed nets (VSS, VDD, bottom_in), a ratio error of 0.15 %. Of plate_in's share, 54 fF is to bottom_in, the input units' own bottom plates.
- plate_in and plate_fb couple to each other by 35 fF, and their tracks run side by side in every channel. Both plates sit on v1 in P2, so this charge returns to them, not to v1.
- plate_r2 couples to plate_in by 0.43 fF and to plate_fb by 0.53 fF, where its metal1 line crosses the channel tracks. plate_in stands at VIN in P1A and at v1 in P2, so by the argument of L1 this moves the density by 2 Cc (VIN - v1) / (Cr2 VDD), about 0.0018 at 0.3 and at 0.7 of VDD, a gain error. It adds 0.0856 fF to the row's sum at 0.3 VDD, and the model carries it as Cc_in (VIN - v1) into V2 each period. plate_fb stands at v1 in both phases.
- C1 and C2 each gain 0.48 pF of wiring to VSS, about 5 %.
- V2 couples to FB by 0.20 fF.
