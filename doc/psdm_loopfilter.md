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
| MN_IN2, MN_FB2 | nfet_01v8_lvt 4 / 0.3 | carry the plates to v1 up to about 0.84 V at ss_cold, 1.5 V; at 4 um the plates are 0.146 mV from v1 when the shortest P2 (55 % duty) ends, and less channel charge than at 5 um improves input_linearity |
| MP_IN2, MP_FB2 | pfet_01v8_lvt 4 / 1 | take over above 0.84 V at ss_cold, where the NMOS is nearly off; long for 6 nA off at ff, 85 C; at 3.5 um the same reading is 0.143 mV and at 2 um 0.93 mV |
| MN_FB1 | nfet_01v8_lvt 1.5 / 0.3 | passes VSS only; psdm_comparator leaves FB undriven until the decision, so after a late decision at ss_cold the plate has the least time, and at 0.42 / 1 it missed VSS by 0.302 mV at 45 % duty |
| MP_FB1 | pfet_01v8 2 / 0.35 | passes VDD only, 3 pA off; half the first width, because its channel charge reaches the input plate through their 35 fF with the sign of the bit; at 0.8 um the plate misses VDD by 0.67 mV at ss_cold after a late decision |
| MN_R21, MN_R22 | nfet_01v8_lvt 0.42 / 0.3 | minimum width, because the plate is one unit and settles in a few ns, and less injection lands on V2 |
| MP_R21, MP_R22 | pfet_01v8_lvt 0.42 / 1 | as above, low leakage |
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

The figures below are from revision 3d89f88 on the extracted leaves, unless a line says otherwise. `signoff extract signoff/psdm.toml psdm_loopfilter` matched the cell uniquely, and `signoff run signoff/psdm_core.toml --only drc,lvs` passed DRC and LVS on the drawn core, whose area is unchanged.

| Check | Result |
|---|---|
| core DRC (Magic, KLayout deck) | no violation |
| core LVS | match |
| loop filter extraction and netgen match | match |
| area | 21400 um2 |

### Settling at both duties

From `signoff sim signoff/psdm.toml settling --corner C --at duty=0.45,0.55` at each corner, before (e11fdea) and after (3d89f88) the gates were made smaller. Figures are in mV, against 0.3 mV for plate_settling and 0.35 mV for both linearity rows. The P2 share is the larger of the input and feedback plates' distance from v1 just before P2 ends, which plate_settling includes.

| Corner | Duty | plate_settling before | after | P2 share before | after | input_linearity before | after | centred before | after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.45 | 0.0007 | 0.0007 | 0.0002 | 0.0002 | 0.151 | 0.126 | 0.140 | 0.115 |
| tt | 0.55 | 0.0007 | 0.0007 | 0.0003 | 0.0002 | 0.148 | 0.121 | 0.131 | 0.114 |
| ss_cold | 0.45 | 0.154 | 0.157 | 0.0008 | 0.0082 | 0.267 | 0.242 | 0.267 | 0.242 |
| ss_cold | 0.55 | 0.071 | 0.146 | 0.071 | 0.146 | 0.189 | 0.171 | 0.189 | 0.171 |
| ff_hot | 0.45 | 0.097 | 0.098 | 0.0002 | 0.0002 | 0.092 | 0.072 | 0.189 | 0.079 |
| ff_hot | 0.55 | 0.097 | 0.098 | 0.0001 | 0.0002 | 0.124 | 0.186 | 0.092 | 0.142 |
| ff_hot_low | 0.45 | 0.049 | 0.051 | 0.0005 | 0.0006 | 0.112 | 0.085 | 0.112 | 0.085 |
| ff_hot_low | 0.55 | 0.049 | 0.051 | 0.0005 | 0.0006 | 0.087 | 0.066 | 0.087 | 0.066 |

- At 55 % duty and ss_cold the P2 share is the whole of plate_settling. It comes from the level at 0.57 V, where v1 stands at 0.863 V in the first of the two periods read. There the lvt NMOS of a P2 gate has 0.64 V of gate drive, and a 5/0.3 device conducts about 110 kOhm against 69 kOhm for the 4/1 PMOS (DC runs at ss, -40 C, 1.5 V).
- At 45 % duty and ss_cold plate_settling is the input plate at VIN = 0.75 V, which the P1 gate sets and which these changes leave alone.
- The feedback plate's reading at ff_hot (0.098 mV) is the off P2 PMOS's leakage across the feedback gate, not settling.

### Sizing attempts

Each attempt was run on the extracted loop filter of e11fdea with only the changed devices' lines edited (private ngspice runs of the settling deck that signoff wrote, with its own .spiceinit). Figures are the worst over both duties at ss_cold. The attempts on the P2 NMOS and on the feedback gate already have the R2 gates at minimum width, and the P2 PMOS attempts keep the P2 NMOS at 5/0.3.

| Attempt | plate_settling, mV | input_linearity, mV | Result |
|---|---|---|---|
| P2 PMOS at 2/1 | 0.93 (P2 share at 55 %) | 0.27 | fails |
| P2 PMOS at 3.5/1 | 0.143 | 0.19 at 55 % | holds, 7 nW saved |
| P2 PMOS at 3/1 | 0.285 | 0.19 at 55 % | too close |
| P2 NMOS at 4/0.3 | 0.146 | 0.248 | chosen |
| feedback gate 0.42/1 and 0.8/0.35 | 0.67 (feedback plate), 0.39 (input plate) | 0.318 | fails after a late decision |
| feedback NMOS 0.42/1, PMOS 2/0.35 | 0.158 | 0.284 | chosen first, then dropped with FB undriven until the decision (below) |
| feedback NMOS 0.42/1, PMOS 1.5/0.35 | 0.189 | 0.286 | holds, 20 nW saved |
| feedback NMOS 0.42/2 | 1.09 (feedback plate) | 0.326 | fails |

At ss_cold a decision near the trip point can take 60 ns, so the feedback plate has about 230 ns of P1B left, and the input plate, which couples to it by 35 fF, must settle again after it. That limits how slow the feedback gate can be. We kept the 3.5 um P2 PMOS out, because it halves the margin at 55 % duty for 7 nW.

The 0.42/1 feedback NMOS was chosen while psdm_comparator still drove FB with the last decision from the start of P1B. Once FB was left undriven until the decision, the merged leaves (revision 8416227) read plate_settling 0.302 mV at ss_cold and 45 % duty, the feedback plate at VIN = 0.57 V with FB low after a late decision (`signoff sim signoff/psdm.toml settling --corner ss_cold --at duty=0.45,0.55`). The NMOS went back to 1.5/0.3, whose gate area is about the same, so P1B carries the same charge.

### Power

The charge that each phase line takes from psdm_clkgen was read in a private ngspice run of the three extracted leaves at tt, 1.8 V, 0.3 of VDD, with a zero-volt source in each line and the FB inverter of psdm_comparator on its own supply. It integrates each line's current over its rising edges for 16 periods, and the FB inverter's current over 60 periods with the number of decision changes counted.

| Part | e11fdea, uW | R2 gates at minimum, feedback NMOS 0.42/1, uW |
|---|---|---|
| P2 and P2_N lines | 0.081 and 0.098 | 0.074 and 0.094 |
| all loop filter phase lines | 0.247 | 0.225 |
| psdm_clkgen supply | 1.464 | 1.441 |
| FB inverter supply | 1.746 (28 changes in 60 periods) | 1.544 (27 changes) |

The second column is an edited netlist without the P2 NMOS change. The gates on the phase lines take about a third of the 0.75 uW that the plan's power section gives for the lines, so smaller gates alone save at most a few tens of nW. The slow feedback NMOS saves more, because at a rising decision the plate runs less far toward the old FB level before FB changes (design review, D1), on the comparator of 3d89f88, which still drove FB with the last decision when P1B opened the gate. With psdm_comparator's FB now undriven until the decision, that saving is taken by the comparator instead. That figure depends on how many decisions change, which the counts above show, and a half-width feedback gate (0.75/0.3 and 1/0.35) gave 1.692 uW at 30 changes in the same run.

The supply power from `signoff sim signoff/psdm.toml density --corner tt --at input_fraction=0.3,0.7` on 3d89f88 is 3.609 uW at 0.3 and 2.812 uW at 0.7 of VDD, against 3.65 and 3.02 uW before. density_typical reads 0.0031 at both inputs. The same run gave power_quarter 0.884 and 0.711 uW.

### Coupling and leakage

Coupling of plate_r2 to the phase lines in the extracted netlist. Each femtofarad of Cc (X_P1A - X_P2) / VDD moves the ones density by 0.02 (design review, L1). The row r2_plate_coupling holds the sum over every coupled net under 0.1 fF, and it takes the input plate at VIN = 0.3 and 0.7 of VDD, which is the larger part. `signoff sim signoff/psdm.toml coupling` gives 0.0858 fF (0.086 fF before).

| Line X | Cc (fF) | (X_P1A - X_P2) / VDD |
|---|---|---|
| P1A | 0.012 | +1 |
| P1A_N | 0.027 | -1 |
| P2 | 0.013 | -1 |
| P2_N | 0.028 | +1 |
| P1, P1_N, P1B, P1B_N, P1E | none extracted | |
| sum | -0.0002 | |

All four sit at the R2 transistors, where each gate contact lies next to a plate_r2 strip, and they cancel in pairs. The minimum-width R2 gates carry about a quarter of the earlier coupling.

Other figures of the same extraction:

- plate_in and plate_fb carry 92.6 and 91.0 fF to fixed nets (VSS, VDD, bottom_in), a ratio error of 0.15 %. Of plate_in's share, 54 fF is to bottom_in, the input units' own bottom plates.
- plate_in and plate_fb couple to each other by 35 fF, and their tracks run side by side in every channel. Both plates sit on v1 in P2, so this charge returns to them, not to v1.
- plate_r2 couples to plate_in by 0.43 fF and to plate_fb by 0.53 fF, where its metal1 line crosses the channel tracks. plate_in stands at VIN in P1A and at v1 in P2, so by the argument of L1 this moves the density by 2 Cc (VIN - v1) / (Cr2 VDD), about 0.0018 at 0.3 and at 0.7 of VDD, a gain error. It adds 0.0856 fF to the row's sum at 0.3 VDD, and the model carries it as Cc_in (VIN - v1) into V2 each period. plate_fb stands at v1 in both phases.
- C1 and C2 each gain 0.48 pF of wiring to VSS, about 5 %.
- V2 couples to FB by 0.19 fF.

`signoff sim signoff/psdm.toml model --corner ff_hot_low --at vdd=1.5` on 3d89f88 gives sndr_margin 56.68 dB (56.20 dB before) and sndr_quarter 56.18 dB. The model's leakage table reads leak_in_high_pa = 5758 pA and leak_fb_high_pa = 2198 pA, with every other entry under 60 pA. The planted fault short_input_pmos (MP_IN2 at 0.35 um), applied to a copy of 3d89f88 and built with `make netlists layout`, gives leak_in_high_pa = 52525 pA and sndr_margin 53.15 dB, so it still fails the row. The clocked leakage record (records/leakage.toml) was not run on this revision.
