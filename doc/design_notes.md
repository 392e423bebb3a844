# Design notes

Each design failure met while building, with its cause and fix. Runs named "private"
were direct ngspice runs of one block outside signoff; every figure quoted as a result elsewhere
comes from `signoff sim` or `signoff run`.

## Loop filter and core

- **Transmission gates off near mid-supply.** The first cut paired nfet_01v8_lvt with a standard
  pfet_01v8. At ss, 1.5 V and -40 C the body effect lifts the NMOS threshold above the gate drive
  at 0.8 V while the PMOS is not yet on, so a gate of 0.84/0.15 with 1.68/0.15 measured about
  1 MOhm between 0.75 and 0.9 V (private DC sweep, 10 nA test current). We changed the PMOS to
  pfet_01v8_lvt, whose shortest length is 0.35 um, and sized the pair 1.5/0.15 and 3/0.35. The
  worst on-resistance at ss_cold is then 25 kOhm at 0.75 V, inside the 33 kOhm that the input plate
  may have.
- **Off gates leaked a third of the feedback charge at ff, 85 C.** With the pair of the first item on
  every gate, density_corners read 0.16 at ff_hot and ff_hot_low while tt and ss_cold read 0.005.
  Whenever FB was high, V1 rose by 30 mV during P1B: the P2 gate of the feedback plate had its
  lvt PMOS at gate = source = VDD, and a 3/0.35 pfet_01v8_lvt leaks 0.6 uA there (private DC run,
  ff, 85 C, 0.99 V across). The leakage falls to 60 nA at L = 0.5, 6 nA at L = 1 and 3 pA for a
  standard pfet_01v8 at L = 0.35, while an lvt NMOS at L = 0.3 conducts better at mid-supply than
  at 0.15 (2.4 kOhm against 4.2 kOhm at W = 10 and 0.75 V, ss_cold, private DC runs). Each gate is now sized for what it passes: the P2 gates
  5/0.3 lvt NMOS with 4/1 lvt PMOS (50 kOhm worst at ss_cold for a 4/0.3 NMOS, 6 nA off), the FB gate, which passes
  only rails, with a standard 4/0.35 PMOS, the input gate with a 4/0.5 lvt PMOS whose source never
  sits at VDD, and the R2 gates 2/0.3 with 1/1. density_corners then read 0.0031 at worst
  (signoff sim at the four corners, and the whole sign-off run of revision b4cba58).
- **Sense amplifier stayed balanced at the default tolerance.** The first density run at tt gave
  densities of 0.43 for both inputs. The sense outputs of the comparator sat at 0.75 V each
  through P1B and DOUT changed only at reset. With reltol at 1e-3 ngspice holds a node to about
  1 mV, which is the size of the signal on V2, so the latch never saw its input. At 1e-4 the
  density error was 0.0086, at 1e-5 it was 0.0008 (private runs of the same deck at tt). The
  density and settling benches now set reltol to 1e-5, and the comparator bench 3e-5.
- **SR latch balanced at the operating point.** The operating point left the comparator's NAND
  latch at 0.8 V, and DOUT only settled at the first reset. The density and settling benches start
  the latch at zero with .ic, beside the loop capacitors at VREF.
- **Density runs took 17 minutes.** A transient step of 1 ns also set the largest internal step to
  1 ns. A step of 10 ns leaves the step to the truncation error and brought the run to 4 minutes
  at the default tolerance.
- **Power measures failed after the run.** ngspice evaluated `.meas ... param=` lines that combine
  other measures a second time after the control block and failed there (insertnumber). The power
  is now taken with `meas` and `let` inside the control block.

## psdm_comparator

- **Latch state leaked into the decision.** With the sense outputs driving the NAND latch directly, the gate capacitance of the NAND inputs depended on the stored bit. In direct ngspice runs at tt the comparator kept its last decision at +-5 mV. Two inverters now sit between each sense output and the latch, and both are in the same state at every evaluation.
- **Simulator tolerance made false decisions.** In direct ngspice runs at the default reltol, decisions at +-5 mV came out wrong. At 1e-4, the ramps at ff_hot showed 0.8 mV of hysteresis that a 1e-5 reference run did not. The bench sets reltol=3e-5, which agreed with 1e-5 at ff_hot.
- **Ramps too long for CI.** Single ramps over +-40 mV at 0.2 mV per decision came to 800 periods and 25 to 29 s of CPU per run. A 2 mV coarse ramp followed by 0.1 mV fine ramps over +-5 mV takes about 260 periods and 10 to 15 s of CPU, at finer resolution.
- **Offset spread from the latch.** The first cut (pair 1.8 / 1.8, latch devices 0.84 / 0.15) gave an offset sigma of 4.0 mV over 8 samples at ss_cold, -40 C. A latch at L = 0.5 took that to 2.5 mV. Doubling the pair width then gave 1.8 mV, while decisions at 1 mV stayed under 4 ns.
- **DOUT glitched on repeated decisions.** With the wider pair and the longer latch PMOS, both sense outputs fell to about 0.7 V before the latch regenerated. Both buffers then switched, both latch inputs went low, and DOUT dipped to 0.71 V at a 1.5 V supply. The fine ramps took that dip as the trip, and -0.8 mV of hysteresis was read at ff_hot_low. The latch PMOS went to W = 3, and the buffers were skewed with long-L devices (first buffer trips low, second trips high). The bench now counts such edges in `ramp_glitches`. The fix doubled the decision time at 1 mV to 6.8 ns at ss_cold, against the 20 ns budget.
- **A failed decision voided the whole run.** signoff took `resolve_ns = failed` as a failed measure that other lines use, because the name also appears in the branch that prints it, so offset_mv was lost as well. resolve_ns, resolve2_ns, resolve1_ns and fb_settle_ns are now in may_fail.

## psdm_clkgen

- **Ramp jumped in 0.5 ns.** The long PMOS was placed between the switch and the ramp, so its inverted channel sat at VDD and dumped its charge onto the ramp when the switch closed. We moved the switch to the supply side. The channel now fills from the supply, and the ramp rises at the device current. This was seen in a private ngspice run of the delay alone.
- **P1A to P1B gap was negative (-0.06 ns at tt, -0.04 ns at ff_hot).** P1B was delayed from P1A by a single L = 1 um inverter, and the P1A_N driver, one stage behind P1A, used up that margin. P1B is now taken from the detector output through two L = 2 um inverters in series, which gives 2.4 to 9.9 ns in the runs listed under Results. The failure was seen in private runs.
- **Phase gaps of 0.7 to 0.9 ns at ff_hot.** With L = 1 um delaying inverters, the gap met the 0.5 ns row but not the 2 ns design target. We raised L to 2.5 um, which gives 2.7 ns at ff_hot and 2.1 ns at ff, 1.98 V and -40 C, and together with the gap stages this costs about 0.2 uW at tt. This was seen in private runs.
- **A failed crossing still gave a gap.** With one crossing made to fail, min() returned its other argument and gap_ns kept a value. The zero-times-inputs term described under Bench fixes this.
- **P1A of 38.6 ns at ff, 1.98 V and -40 C.** This was with L = 12 um ramp devices, measured with signoff sim on the first cut's schematic. P1A is now set on the extracted cell, see the layout items below.

## Input gate distortion (design review H1)

Each attempt below was read with the settling bench, which takes the input units' charge (top plate
less bottom plate) 0.3 ns before P2 begins, after P1E has closed again, over seven VIN levels from
0.21 to 1.29 V. The figure is the worst deviation from the best straight line, against the project's
own row of 0.35 mV.

- **Bottom-plate switch alone: 1.00 mV at tt** (signoff sim, schematic, input gate 3/0.3 with 4/0.5).
  While the bottom plate floats, the input gate's injection lands on the junction capacitance of the
  top-plate node, which swings by about 0.45 V and comes back into the units when P1E closes. The
  charge that P2 takes to v1 is that of the whole top-plate node, so bottom-plate sampling with the
  top plate facing v1 removes only part of the VIN dependence.
- **Smaller input gate, 1.5/0.15 with 3/0.35: 0.59 mV at tt** (private ngspice run of the settling
  deck). The PMOS now dominated the slope at high VIN.
- **1.5/0.15 with 1.5/0.35: 0.30 mV at tt; 2/0.15 with 1.2/0.35: 0.22 mV at tt** (private runs), and
  0.17, 0.22 and 0.15 mV at ss_cold, ff_hot and ff_hot_low (signoff sim, schematic).
- **2/0.15 failed DRC when drawn** (met1.2, 0.105 um between the VIN via and the plate strap, whose
  spacing follows L). The NMOS went to 2/0.2, which has the first cut's W/L. The row reads 0.21 mV
  at worst (ff_hot) on the schematic, and the input plate settles to 0.02 mV at ss_cold.

- **2/0.2 with 1.2/0.35 reads 0.365 mV at ff_hot once extracted** (whole sign-off run of revision
  a442a03), against 0.18 to 0.20 mV at the other corners. The drawn top-plate node carries about
  40 fF of wiring to the rails, which holds more of the injection.
- **Two more sizes on the extracted leaves** (signoff sim of the settling bench at the four corners,
  each in a private copy of the project). 1.5/0.2 with 1.2/0.35 gave 0.325 mV at ff_hot but left the
  input plate 0.28 mV short of VIN at ss_cold, against 0.3 mV for plate_settling. 2/0.2 with
  0.9/0.35 gave 0.427 mV at ff_hot. The gate stays at 2/0.2 with 1.2/0.35, and the row stands in
  signoff/pending with its figure. A lasting fix needs the charge to leave through the bottom plate,
  which changes the loop's sign and so the architecture.
- **Met with the leakage gates.** The input gate of the next section, 2.3/0.2 with a 1.35/0.45 lvt
  PMOS, reads 0.32 mV at ss_cold and 0.29 mV at ff_hot once extracted, so the row is met at every
  corner with the same bound. Its figures are in that section's table.

## Leakage at 85 C (design review B2 and B5)

At ff_hot_low the model's DC runs gave 0.55 nA of input-gate leakage into V1 at VIN - V1 = 0.525 V,
4.2 nA at 0.6 V and 25.5 nA at 0.675 V, and the error budget put the leakage term at 0.49 mV rms.
Holding the phase lines in each state apart showed where it flows: at 0.675 V, 50 nA in the P2
state, through MP_IN1, the input gate's 1.2/0.35 lvt PMOS, whose gate is at VDD while VIN sits at
its source, against 5.4 nA in the P1 state through MP_IN2. The block note's reason for that short
PMOS, that its source never sits at VDD, was wrong, because VIN reaches VDD.

- **The model overstated the table's current.** It took the table linearly between 75 mV steps of an
  exponential, 1.6 times too high near the sine's peak. On the logarithm, with the same netlist,
  sndr at ff_hot_low rose from 53.84 to 55.43 dB and tt stayed at 57.02 dB (signoff sim of the model
  bench before and after, private output folders).
- **A clocked check of the table** (`make leakage-check`, records/leakage.toml, on copies of the old
  leaves) gave 0.056, 0.836 and 4.19 nA at 0.8, 0.86 and 0.9 VDD with FB at V1, within 2 % of the DC
  table. The feedback gates' terms came out at 0.81 (FB high, 2.16 against 2.68 nA) and 0.88 (FB
  low) of the table's, because the DC runs count all of P1 as P1B, while in P1A the feedback plate
  floats at V1 and its gates carry nothing. That term is linear in the bit, so it moves the gain,
  not the SNDR. It is listed in signoff/pending.
- **Sizing.** Each attempt below was run on the extracted leaves with the changed devices' lines
  edited in the extracted loop filter (private ngspice runs of the settling deck at the four
  corners and of the DC leakage deck at ff_hot_low). Linearity is input_linearity's figure, the
  worst at the four corners with its corner, and the bound is 0.35 mV. The leakage is the P2-state
  current into V1 at VIN - V1 = 0.525 V at ff_hot_low.

| Attempt | MN_IN1, MP_IN1 (um) | P2 gates' PMOS | Linearity, mV | Input plate at ss_cold, mV | Leakage, nA |
|---|---|---|---|---|---|
| drawn before | 2/0.2, lvt 1.2/0.35 | lvt 4/1 | 0.365 ff_hot | 0.109 | 1.09 |
| standard PMOS on the P2 gates | 2/0.2, lvt 1.2/0.35 | pfet_01v8 4/1 | 0.362 ff_hot | 0.109, but 7.4 mV left between the plates and V1 | 1.09 |
| standard PMOS everywhere | 2/0.2, pfet_01v8 1.2/0.35 and 2/0.35 | pfet_01v8 4/1 | 152 ss_cold | 248, the input gate is open near 1 V | under 0.01 |
| longer lvt PMOS | 2/0.2, lvt 1.2/0.5 | pfet_01v8 4/1 | 0.520 ss_cold | 0.303 | 0.090 |
| | 2/0.2, lvt 1.6/0.5 | lvt 4/1 | 0.452 ss_cold | 0.249 | 0.106 |
| | 2/0.2, lvt 2/0.5 | lvt 4/1 | 0.505 ss_cold | 0.235 | 0.126 |
| | 2.5/0.2, lvt 1.5/0.5 | lvt 4/1 | 0.390 ss_cold | 0.103 | 0.101 |
| | 2/0.2, lvt 1.2/0.45 | lvt 4/1 | 0.355 ss_cold | 0.228 | 0.160 |
| | 2/0.2, lvt 1.0/0.4 | lvt 4/1 | 0.384 ff_hot | 0.193 | 0.296 |
| | 2/0.2, lvt 1.2/0.4 | lvt 4/1 | 0.338 ff_hot | 0.178 | 0.362 |
| | 2/0.2, lvt 1.35/0.4 | lvt 4/1 | 0.304 ff_hot | 0.168 | 0.410 |
| | 2/0.2, lvt 1.5/0.4 | lvt 4/1 | 0.305 ss_cold | 0.158 | 0.459 |
| | 2.3/0.2, lvt 1.2/0.4 | lvt 4/1 | 0.361 ff_hot | 0.102 | 0.362 |
| | 2/0.2, lvt 1.35/0.45 | lvt 4/1 | 0.351 ss_cold | 0.221 | 0.178 |
| chosen | 2.3/0.2, lvt 1.35/0.45 | lvt 4/1 | 0.319 ss_cold | 0.123 | 0.178 |
| | 2.3/0.2, lvt 1.6/0.45 | lvt 4/1 | 0.339 ss_cold | 0.117 | 0.208 |
| | 2.2/0.2, lvt 1.2/0.45 | lvt 4/1 | 0.339 ss_cold | 0.154 | 0.160 |

- The P2 gates keep their lvt PMOS. Their NMOS has VDD/2 at its source and too little drive at
  ss_cold, and with a standard PMOS the plates were still 7.4 mV from V1 when P2 ended. MP_IN2 and
  MP_FB2 stay at 4/1 and were not tried longer, because MP_IN2 leaks only 0.005 nA at 0.525 V in P1
  (0.7 nA at 0.675 V), and MP_FB2's 2.7 nA with FB high only moves the gain.
- The input gate needs its lvt PMOS near 1 V at ss_cold, where the lvt NMOS is nearly off, so its
  PMOS was made longer, from 0.35 to 0.45 um, which cuts the short-channel leakage sixfold. A longer
  PMOS holds more channel charge and conducts less, which hurt input_linearity at ss_cold (the
  reading at 0.93 V, where both devices conduct weakly as the gate opens). A wider NMOS, 2.3 um,
  restored the conduction there. The input plate settles to 0.123 mV at ss_cold against 0.3 mV.
- The drawn gate (2.3/0.2 with 1.35/0.45), extracted, gave the same figures as its edited netlist:
  input_linearity 0.295, 0.319, 0.216 and 0.227 mV at ff_hot, ss_cold, ff_hot_low and tt, and sndr
  55.97 dB at ff_hot_low (signoff sim, private tree). An earlier drawn step, 2/0.2 with 1.35/0.4,
  gave 55.85 dB with the model of that time.
- The clocked check after the change (`make leakage-check` on the drawn gate) gave 0.0029, 0.145
  and 0.806 nA at 0.8, 0.86 and 0.9 VDD, 19, 5.8 and 5.2 times less than before, and within 3 % of
  the DC table. The feedback terms did not change.
- **The schematic misses input_linearity at ff_hot.** `make schematic` on revision cdc0782 read
  0.357 mV at ff_hot on the schematic of the loop filter, against 0.35 mV, where the drawn and
  extracted cell reads 0.295 mV. With the gate before it the order was the other way round, 0.21 mV
  on the schematic and 0.365 mV extracted. The schematic carries no wire loads, so the two differ
  only by the extracted wiring, and the product is the drawn cell, which meets the row at every
  corner and crossing. The schematic's figure is listed in signoff/pending.
- **Against the targets.** sndr_margin reads 55.97 dB at ff_hot_low and ff_hot at 1.5 V, 56.20 dB
  at tt and 57.05 dB at ss_cold (signoff sim of the model bench at the four corners, private output
  folder), against 55.5 dB. The error budget's leakage term was 0.49 mV rms before, 0.35 mV with
  the logarithmic table, 0.24 mV with a 1.35/0.4 input PMOS (three seeds each) and 0.18 mV with the
  drawn gate (eight seeds), against the 0.15 mV aimed at. The same difference of squares reads
  0.12 mV at tt, where the leakage is far below 0.1 nA, so that much of it is the spread between
  seeds, which three seeds left at about 0.15 mV. The budget now takes eight seeds, and the target
  stood in signoff/pending with its best figure until the budget of revision 7bcfd36, where the
  measured dead zone and the plate fit's step with FB leave it at 0.093 mV at ff_hot_low (the
  model's transistor sine section below).


## Layout

- **Loop filter drawn twice the size.** Magic's `box` takes plain numbers in lambda (0.01 um) unless
  `snap internal` is set, so the first draw came out 467 x 156 um. Every coordinate of the loop filter
  now carries a `um` suffix, and the other cells set `snap internal`.
- **547 capm.11 errors in the unit array.** The kit wants 1.34 um from a MIM to any other metal3, and
  the first unit gaps, islands and trunks were 0.3 to 0.8 um. Gaps of 1.2 um and a 9.9 x 11.04 um
  pitch fixed them. Via2 under a MIM (capm.8), metal3 next to wide metal3 (met3.3d) and 0.8 um
  between MIMs (capm.2a) were fixed with the same move.
- **plate_r2 coupled 0.8 fF to plate_in and plate_fb.** The centre unit's island spanned both channel
  tracks. It was moved above them, which gave 0.43 and 0.53 fF.
- **Comparator offset of -12.9 mV once extracted** (0.03 mV on the schematic, tt). sense_ref ran
  beside P1B (1.68 fF against 0.54 fF on sense_in), and the tail beside drain_in. Mirrored tracks of
  equal length with the same neighbours, and VDD shields between P1B and the sense tracks, brought it
  to -0.29 mV.
- **Comparator foot with nf = 2 failed met1.2.** The kit's generator alternates gate contacts and
  widens the pitch for two fingers at L = 0.15. The foot is one finger of 1/0.15.
- **Extraction doubles the comparator's decision time** (5 mV at ss_cold, 4.5 to 9.5 ns), still far
  inside the 488 ns row, and 1 mV stays inside the 20 ns budget.
- **P1A of 133 to 136 ns at ss_cold once drawn.** The clearing NMOS of the ramp sat at the far end of
  a 28 um bar on the ramp node. Moved under the output end it gave 116 to 119 ns. The ramp PMOS went
  from L = 12.5 to 12.25 um, which gives 113.8 to 116.3 ns at ss_cold and 41.8 ns at ff, 1.98 V and
  -40 C on the extracted cell. The schematic, which has no wire load now, gives 37.3 ns at that
  crossing (see doc/crossings.md).
- **Clock generator power of 1.9 uW at tt once drawn.** Long metal3 tracks from drivers grouped at
  one end coupled about 6 fF to each other. Each driver now sits beside its chain, which gave 1.6 uW.
- **Metal1 notch and n-tap overlap in the clock generator** (met1.2, diff/tap.10). A jog now runs
  down to the wide gate pad, and the well tap is inset from the row ends.
- **Core clock tracks 0.06 um short of metal3 spacing** (met3.2 at the lowest track). The via pads
  were wider than the 0.4 um tracks and left notches between two close risers. The tracks are now
  as wide as the pads.
- **Two stray leaves in the first drawn core.** The core script sized the comparator and the clock
  generator by placing each once far below the core and deleting it, and the delete did not take,
  so psdm_core held a second, unconnected comparator and clock generator 200 and 400 um below. The
  script now reads each leaf's size and pins from the leaf cell itself and places every leaf once.
  A read of the core's bounding box with KLayout showed it. The sign-off run of revision a442a03
  did not: its LVS of psdm_core passed with the two stray leaves in it, which was not looked into
  further.

- **The comparator's flipped devices turned back on a second layout run.** `make layout` drew each
  leaf over the cell that Magic loaded from the .mag file that the last run left in build/layout.
  The comparator's pair and logic PMOS are placed flipped, so a second run in the same folder
  flipped them back, which failed DRC on metal1 width and spacing and shorted DOUT, DOUTB, FB and
  VDD in LVS (`signoff run --only drc,lvs` on that GDS). A clean clone never showed it, because its
  folder starts empty, and it was found when the script was split into one file a cell and the GDS
  before and after were compared by a KLayout XOR. The layout rule now removes the old .mag and
  GDS files before Magic runs, and two runs in a row then XOR clean against a run in a fresh folder.
- **One drawing script a cell.** layout/psdm.tcl was split into psdm_loopfilter.tcl,
  psdm_comparator.tcl, psdm_clkgen.tcl and psdm_core.tcl, which layout/psdm.tcl sources in turn.
  No procedure is used by two cells, so there is no file of shared procedures. A KLayout XOR of the
  four GDS drawn by the old script and by the split one, each in a fresh folder, found no differing
  shape, text or instance on any layer, and DRC and LVS of psdm_core, psdm_comparator and
  psdm_clkgen passed again (`signoff run --only drc,lvs`). The two layout fault patches apply to the
  new files and draw the same faulted layout as before.

## Real-number model

Each entry below was met while the model was built, on the extracted leaves. The runs are
`signoff sim` of the model or agreement bench in a private output folder, named by the revision
whose model they ran.

- **SNDR 52.5 dB at ff_hot at 1.5 V with a cubic for the input gates' leakage.** At 85 C the PMOS
  of the input gate that is off nears its threshold as VIN nears VDD, and its leakage rises from
  8 pA to 4 nA over the last 0.15 V. A cubic through five points over 0.8 VDD put 0.7 nA at the
  middle of the range, where the sweep read none. The leakage is now a table of 19 points over
  0.9 VDD, read by the model and taken linearly between points, which gave 55.3 dB on the same
  parameters otherwise.
- **The model's V1 stepped 3.4 % further than the transistors' each period** (agreement bench at tt
  and 0.3 VDD, 20 periods traced). The plate capacitances were read with one node driven and every
  other held, so the 35 fF between plate_in and plate_fb was counted on both plates. That charge
  cancels when the plates join V1, so the AC run now drives each group of nodes that shares charge
  (V1 with the three plates, and V2 with the R2 plate) together, and reads each node's capacitance
  to the nets outside it. c_in fell from 1118 to 1080 fF at tt.
- **A V2 step applied every period moved the density by -0.0095.** The settling bench reads V2
  across the opening of the P1A gate, and the first model added that step to C2 each period. A
  gate takes its channel from the nodes that it joins when it turns on and returns it when it
  turns off, so only the split of that charge between the nodes stays. The model now takes the
  sum of the steps from the shared node before it adds each node's step, for the P1A gate and for
  the P2 gates, whose steps the settling bench now also prints.
- **VREF sits 0.6 to 1.3 mV above VDD/2 at a decision.** The input pair's kick into VREF's 50 kOhm
  and 10 pF does not settle within a period, so the reference is pumped away from mid-supply. The
  comparator's ramps read VREF at their decisions, and the model adds that shift to its threshold
  from the second decision on. With it, the model followed the transistors' decisions for 11
  periods at tt and 0.3 VDD, against 5 before.
- **The comparator's first evaluation takes about 1.8 fC from V2.** The loop starts with the
  comparator's inner nodes at their operating point, and the first evaluation leaves the pair's
  tail where later resets leave it, which moves V2 by about -0.2 mV once. A short run of the
  comparator with V2 held by a source reads the charge of the first period against that of the
  fourth, and the model takes it from C2 after its first decision.

- **Leakage interpolated on a straight line** (design review B5). See the leakage section: the
  table is now taken on its logarithm between points of one sign, and linearly across a sign change.
- **Input plate coupled to the R2 plate** (B4). The 0.43 fF between plate_in and plate_r2 carries
  Cc (VIN - V1) into V2 each period, which P2 does not take back. The model now adds it, and
  r2_plate_coupling counts it at 0.3 and 0.7 of VDD (0.0856 fF of the row's 0.0859 fF). In twelve
  model runs (three seeds, four dead-zone fractions) with and without it, the mean SNDR fell by
  0.23 dB at tt and 0.33 dB at ss_cold, against a spread of about 1 dB between seeds.
- **A locked-up comparator stopped the model bench** (B3). The comparator's ramps now widen to
  VDD/4 either side when the coarse ramp finds no trip, and report a lockup when DOUT never moves
  after its first decision. The model bench then prints the reason and sndr_db = 0, the SNDR of a
  bitstream that holds no tone, instead of stopping. On a copy of the extracted comparator with the
  sense_ref reset removed, the bench printed that DOUT stayed low and sndr_db = 0.00. The sense_in
  variant of that slip still toggles under ramps of several hundred millivolts, finds no trip
  within 40 mV, and stops the bench as an error.
- **Comparator noise from the whole circuit.** The estimate used the input pair's drain currents
  alone. The sense nodes are now held at VDD through large inductors, which fix the operating point
  and leave them free in the noise run, so every device adds its noise at the sense outputs. The
  estimate rose by 4 %, from 0.128 to 0.133 mV at tt.

## The model against a transistor sine (design review T1)

These entries were met while holding the model against the extracted leaves on the sndr row's sine.
The comparator runs are model/comparator_runs.py on the header and netlist of a `signoff sim` of
the model bench at tt and 1.5 V in a private output folder, on the working tree that followed
revision 537aba4.

- **The dead zone was the ladder's smallest step.** The ladder's overdrives stopped at 0.1 mV and
  every corner resolved it, so the model's four fractions scaled a bound. The ladder now goes on to
  0.05, 0.02 and 0.01 mV with reltol 1e-6 (0.75 uV on V2) and vntol 0.1 uV. Taken about the fine
  ramps' trip point, which those ramps place only within 0.05 mV in their 0.1 mV steps, the 0.05 mV
  decision below the trip failed at tt and every later one with it, so the dead zone still read
  0.1 mV, now from the trip point's error rather than from the comparator.
- **Finer ramps through 1 MOhm started stuck.** A third pass of ramps in 10 uV steps about the fine
  trip point found no trip: the operating point left DOUT high, and the held outputs' charge, which
  stays on V2 through 1 MOhm, held V2 1.4 to 2 mV above its source, so a ramp of 0.13 mV either side
  never brought it down. Ramping the source over the two source levels at which the fine ramps
  tripped (1.8 mV apart) worked, and gave trip points 5 uV apart (trip -0.2432 mV), but took 56 s
  for the comparator's ramps against 14 s.
- **Driven through 2 kOhm, the trip point moved by 0.05 mV.** Finest ramps through 2 kOhm read the
  trip at -0.2937 mV against -0.2432 mV through 1 MOhm: the pair's charge into V2 during the
  evaluation drains through 2 kOhm within the decision, while on C2 in the loop it stays. The
  finest ramps and the ladder now drive V2 through 2 kOhm in the reset phase alone and let it float
  on 10 pF while P1B is high. The finest ramps then read -0.2447 mV, within 2 uV of the 1 MOhm
  ramps, in 22 s, and with every overdrive taken from the trip point that holds after the decision
  before it, the ladder resolved down to its smallest step, 0.01 mV, at tt, ff_hot_low and tt at
  1.8 V. The dead zone therefore stays at the resolution, 0.01 mV, and the model bench prints
  dead_zone_at_resolution = 1. The hysteresis reads -0.0006 mV, also under the 10 uV step. Against
  the 0.1 mV bound, the sndr row's noisy figure at ff_hot and 1.5 V moved from 56.05 to 55.94 dB,
  inside the spread between its four fractions (55.94 to 56.88 dB).
- **The plate fit took the feedback gate's step into its curvature.** The settling run's input
  charge at each of its seven levels carries a step with the sign of FB in that period: the
  feedback gate's charge as it opens reaches the input plate through the 35 fF between the plates.
  A cubic alone left residuals that followed FB, up to 0.085 mV at tt and at ff_hot_low at 1.5 V,
  and bent its square term from 0.56 to 0.79 mV/V2 at tt. The fit now takes a fifth term, a step
  of +-in_error_fb with FB (0.062 mV at tt, 0.063 mV at ff_hot_low, 0.088 mV at tt at 1.8 V), and
  its residuals fell to 0.016, 0.019 and 0.0013 mV. In twelve noisy model runs (three seeds, four
  dead-zone fractions) the mean SNDR moved from 56.69 to 56.96 dB at ff_hot_low and stayed at
  57.28 dB at tt, and the agreement bench at 0.7 of VDD read 0.0039 at ff_hot and ff_hot_low
  (0.0078 in the whole sign-off run of 1734179). The model runs took the block runs of a first make
  sine-model on the working tree before 3f10dba, refitted with the step, and the agreement bench ran
  (signoff sim) on the tree that became 3f10dba.
- **The transistor sine record against the model.** make sine ran the extracted leaves, noiseless,
  for 7744 periods at tt and ff_hot_low at 1.5 V and at tt at 1.8 V (about 1 h 50 min of CPU each,
  side by side), and make sine-model ran the model on the same record (the transistor sine record,
  doc/sine_record.md). The transistors read 62.06, 61.42 and 61.26 dB, with HD3 at -65.30, -66.51
  and -66.89 dBc. Neither record holds a second harmonic over its floor: the transistors' HD2 reads
  -75.6, -77.5 and -70.2 dBc against floors of -71.3, -69.2 and -69.5 dBc. By the median of three
  phases the model is held at tt at 1.5 V (+0.19 dB) and misses by -1.08 dB at ff_hot_low and by
  +3.54 dB at tt at 1.8 V, where the three phases themselves read 60.89, 64.80 and 64.83 dB.
- **No term makes that difference.** At ff_hot_low and at tt at 1.8 V the model ran again on the
  same three phases with each group of terms of the error budget taken out in turn, and then with
  each plate term alone taken out (the bit step, the square and cubic terms, the feedback levels,
  the steps as the gates open). Every one of them moved the three-phase median by up to 2 dB, up
  or down, and the noise without harmonics and HD3 stayed within about 1 dB of the transistors' at
  ff_hot_low. The difference moves with whatever the idle pattern does, so no term was mended, and
  the two misses stand in signoff/pending. Over twelve phases 30 degrees apart, which hold the three,
  the model's median reads 0.71, 0.75 and 0.64 dB under the transistors, and its HD3 within 0.67,
  0.66 and 1.93 dB, so the model is a little pessimistic at every point. The first noiseless run of the model, before
  the bit step, read 62.23, 60.90 and 62.06 dB at the three points by the same three phases. make sine-model now runs the
  twelve and prints both medians; the record judges the three-phase one, as it was set. The private
  runs of these studies used the block runs of make sine-model on revision 3f10dba.
- **CI rose to 1961 s.** The whole `.ci/run` on a clean clone of 01cac7a took 32 min 41 s and 232
  CPU minutes, against 1807 s for 7b3b173: the spec check of psdm.toml took 1663 s and its faults
  274 s. The finer comparator runs add about 13 s to each of the twenty model and agreement block
  runs (the ramps 22 s against 14 s, the ladder 6.5 s against 2.8 s), and the first eight density
  runs, which share the machine with the other three configurations, took 448 to 488 s against
  337 to 370 s. Three cuts were tried. The settling deck with trtol 40, as the density deck has,
  moved input_linearity by up to 0.01 mV (0.0919 to 0.0819 mV at ff_hot) and plate_settling at tt
  from 0.0007 to 0.0107 mV, so it was dropped. The density deck with a 20 ns step gave the same
  decisions and power within 0.002 % at tt, but took only 4 % less time, so it was dropped too.
  The agreement bench ran the density deck again at each corner and input, the very run that the
  density rows make in the same sign-off run, eight runs of 350 to 490 s. It now takes the density
  bench's run when that run has ended, printed no error and holds the same cells and corner header
  line for line, and runs the deck itself otherwise, and says which it took. At ff_hot_low both
  ways gave the same window terms and density_gap (0 and 0.0039) (signoff sim of the density and
  agreement benches on 7bcfd36).
- **make plots stopped on the quarter-rate runs.** It looked for the two density runs at tt by
  name, and the quarter-rate runs at tt, added with the modes, matched as well, so it found four and
  stopped. It now takes only the names of the full-rate runs.

## Model fault

The second circuit fault must move a figure of the model and fail sndr by its value, with every
block run complete. Each slip below was tried in a private copy of the project on the extracted
leaves (`signoff sim` of the model bench).

- **The reset of one sense node left out** (sense_ref, then sense_in). The comparator locks at zero:
  after a one the node floats above VDD, after a zero it is recharged only to about 0.9 V through the
  latch NMOS, and once at zero it never returns, even with V2 at VDD. The comparator's ramps then find
  no trip point within 40 mV and the bench stops, which is no catch. The block runs would have to
  report such a lock and the SNDR measurement accept a record with no tone. This stands in
  signoff/pending as model-lockup.
- **The reset of the pair drain on the V2 side left out.** It adds an offset (-28 to -35 mV), not a
  memory, and the noise estimate stops because the pair's currents at the trip point are then 20 and
  27 uA. A -35 mV trip alone gave 51.95 dB at ff_hot in the model, too close to the row to rely on.
- **The input gate's PMOS at 0.15 um instead of 0.35 um:** 54.7 dB at ff_hot, not caught.
- **C2 generated as one unit instead of nine.** The single unit sat away from the top-plate straps,
  so C2 was left out altogether (38 fF on V2), and the settling run ended with FB at one rail at every
  level, which stops the bench.
- **The PMOS of the input units' P2 gate at 0.15 um instead of 1 um** lets about three times the
  drawn gate's leakage into V1 at ff, 85 C and 1.5 V once VIN is 0.45 V or more above V1 (72 nA
  against 26 nA at 0.675 V), and gave 49.5 dB at ff_hot and ff_hot_low (57.2 dB at tt, 57.7 dB at
  ss_cold). It is planted as tests/faults/short_input_pmos.patch. Its build removes build/layout
  first, because the layout script draws over cells that Magic loads from an earlier run, so a
  resized device would otherwise be drawn on top of the old one.
- **After the leakage work the planted slip was remade.** With the input gate's PMOS at 0.45 um and
  the leakage table on its logarithm, MP_IN2 at 0.35 um, the shortest lvt length, drawn and
  netlisted alike so that LVS matches, gave 52.62 dB at ff_hot_low against 55.97 dB for the design
  (signoff sim of the model bench on a patched copy). That misses the project's sndr_margin row by
  2.9 dB, while it keeps the specification's 52 dB, so the fault now names sndr_margin. The earlier
  patch wrote 0.15 um into the schematic and the layout's table, which the kit's generator drew at
  0.35 um, so LVS of the loop filter reported the difference as well.

## Decimator

- **First codes after a reset were partial and flagged valid** (design review B1 and M2). psdm_sinc3
  raised `valid` on the first strobe after reset, while its combs still held zeros, so the first
  three codes were sums over fewer than 190 decisions. The bench missed it, because its reference
  also counted every decision before reset as zero. The bench now keeps the model running through
  two resets, builds each reference from the true last 190 decisions, and counts any strobe with
  `valid` high before the first whole code as a failure. Against the unchanged RTL it printed
  failures = 6 (`signoff sim signoff/psdm.toml decimator`), the first three strobes after each
  reset, with codes of 25587, 142379 and 182645 against whole sums of 162082, 172880 and 182646.
  The newest bit of a code is three edges old, so the taps of the third code still reach the last
  edge that samples reset high, and the first whole code is the fourth. psdm_sinc3 now holds
  `valid` low for three strobes after reset, and the same bench printed 0 failures in 600 codes.


## Modes, supply range and views

These entries were met while adding the quarter-rate mode, standby and the rows at each corner's
own supply. The runs are `signoff sim` of one bench in a private output folder on the extracted
leaves, unless an entry says otherwise.

- **The model's files moved beside the model.** Its Python and testbench went from benches/ to
  model/, and the decimator's benches to rtl/. The model bench at tt and 1.5 V printed every
  parameter and figure alike on revision 0502c47 and on the moved files of revision e8f5f86 (sndr_db
  56.20 dB in both).
- **input_linearity_centred read 0.385 mV at ff_hot** against 0.35 mV, once the settling bench also
  swept VDD/2 +- 0.54 V at 1.98 V (0.45 to 1.53 V). The residuals from the straight line followed the
  rail that FB held in each level's last period, not VIN. With a step in the bit fitted beside the
  line, the step came out at 0.39 to 0.55 mV and the rest at 0.057 mV. The feedback gate leaves
  -8.2 mV on its plate at FB low and +7.0 mV at FB high, and the 35 fF between plate_fb and plate_in
  carries about 0.5 mV of that onto the input plate. It is linear in the bit, so the loop sees it as
  a feedback level, but the row reads it as bending, and the model's plate fit took it in too. Two
  changes were tried on the extracted loop filter with only the changed devices' lines edited
  (private runs of the settling deck):

  | Attempt | input_linearity_centred at ff_hot | input_linearity at ss_cold | plate_settling at ss_cold |
  |---|---|---|---|
  | as built, feedback gate 3/0.3 and 4/0.35 | 0.385 mV | 0.3185 mV | 0.123 mV |
  | feedback gate at half width, 1.5/0.3 and 2/0.35 | 0.195 mV | 0.269 mV | 0.155 mV |
  | as built, with half-size complementary dummies on plate_fb | 0.127 mV | 0.248 mV | 0.124 mV |

  Both hold. The half-width gate was drawn, because it needs no new devices and halves the charge
  that P1B and P1B_N switch. On its private runs input_linearity was 0.156 mV at tt (0.227 before)
  and 0.112 mV at ff_hot_low (0.213 before).
- **The DC leakage runs counted all of P1 as P1B.** In P1A the feedback plate floats at V1 and its
  gates carry nothing, so the model's feedback terms were 1.14 to 1.24 times the clocked check's.
  The block runs now read P1A's length from the clock bench on the extracted clock generator at the
  corner and clock, and weight the P1A, P1B and P2 states by their shares of the period. The model
  also takes that P1A length for its decision time (87.7 ns at ff_hot_low, where it had 60 ns at
  every corner). `make leakage-check` then gave 0.957 (FB low) and 0.983 (FB high) of the table
  for the feedback terms, and 1.00 to 1.03 for the input gates (records/leakage.toml, output folder
  build/sim/lead-leakage).
- **A longer step for the 256 kHz clock.** The density deck's step bounds ngspice's largest step. At
  tt, 0.3 VDD and 256 kHz, 40 ns and 100 ns gave the same 320 decisions as 10 ns, in 4 min 26 s and
  4 min 23 s of CPU against 5 min 50 s. The quarter-rate rows take 40 ns, which costs about what a
  full-rate run does.
- **P1A is longer at 256 kHz:** 69.9 ns at tt, 128.0 ns at ss_cold, 53.3 ns at ff_hot and 95.7 ns at
  ff_hot_low, against 64.8, 115.1, 51.3 and 87.7 ns at 1.024 MHz (clock bench on the extracted clock
  generator). The ramp is held at VSS through P2, and its stack's inner nodes discharge further in
  the longer P2 (private probe on the schematic). At 256 kHz P1B still has about 1.8 us, so the
  upper end of P1A's 40 to 120 ns window, which is there for P1B at 1.024 MHz, does not bind.
- **The model at 256 kHz.** VREF recovers between the comparator's kicks, so vref_shift falls from
  0.87 to 0.085 mV at ff_hot_low, and the first evaluation's charge from 1.39 to 0.90 fC. In four
  seeds at two dead-zone fractions at ff_hot_low and 1.5 V, on the circuit before the feedback gate
  was halved, leakage cost 0.37 dB at 1.024 MHz and
  0.31 dB at 256 kHz, against a spread between seeds of 0.8 to 1.7 dB, because most of it is the
  feedback gates' nearly constant term, which the loop returns through its feedback.
- **The standby current was still falling after CLK stopped**: 0.406 nA over 20 to 60 us against
  0.381 nA over 100 to 200 us at tt. The bench averages 100 to 200 us after the last falling edge,
  and prints the difference between the two halves of that window (0.002 nA at tt, 0.0003 nA at
  ff_hot). The held decision sets the current, about twice as much with DOUT high as low, and a
  sweep of VIN over 0.1 to 0.9 of VDD gave one value for each held decision, so the row takes 0.3 and
  0.7 of VDD, whose runs hold opposite decisions at tt and ff_hot. Nothing forces them to, and the
  bench prints the held decision beside the figure.
- **Only VIN and VREF of the LEF reached the block's edge.** CLK, DOUT, DOUTB, VDD and VSS were
  labels on the leaves' pins inside the core, and the obstructions over them left a router no way
  in, although signoff's lef check passed. VDD was a 0.52 um square of metal3. Each now escapes
  straight down to the bottom edge on a strap that carries its label, CLK on metal2 under the clock
  generator, DOUT and DOUTB on metal3 at the comparator's left end, away from V2, VDD on metal3 and
  VSS on metal4, because metal3 under its rail is taken. The corridors were checked clear in the
  GDS first, and DRC, LVS and the lef check of psdm_core passed (`signoff run
  signoff/psdm_core.toml --only drawn`).
- **A sweep where several parameters were meant.** `signoff sim ... --at input_fraction=0.3,tclk=3.90625e-6`
  reads as a sweep of input_fraction over three values and starts as many simulations at once.
  Each parameter needs its own `--at`.
- **The resume bench keeps the 10 ns step through the 1 ms stop.** The run is 8 min 50 s of CPU for
  640 clocked periods and the stop, so no longer step was needed, and none had to be shown to give
  the same decisions.

## Power (design review D1 to D3)

The power split is a record outside CI (`make power-split`, records/power_split.toml). It runs the
density bench's deck at tt, 1.8 V on the extracted leaves with each leaf on its own supply source,
and moves the PMOS of the FB driver and of the nine phase-line drivers to sources of their own, so
the comparator and clock generator rows are their own nodes alone. It also reads how far the
feedback plate first runs away from its new level at each change of decision. The sum of the five
sources equals the density bench's power_uw of the same cells (3.6458 uW in both at 0.3 of VDD on
the circuits of e11fdea).

| Part, uW at 0.3 / 0.7 of VDD unless marked | Before (circuits of e11fdea) | After (revision 2bc0d4b) |
|---|---|---|
| FB driver, which charges the feedback plate | 1.609 / 0.969 | 1.369 / 0.596 |
| psdm_comparator without its FB driver | 0.570 / 0.586 | 0.419 / 0.423 |
| psdm_clkgen's own nodes | 1.074 / 1.074 | 0.923 / 0.922 |
| the nine phase-line drivers | 0.392 / 0.392 | 0.357 / 0.358 |
| psdm_loopfilter's VDD pin (wells only) | under 0.001 | under 0.001 |
| total | 3.646 / 3.021 | 3.068 / 2.298 |
| feedback plate's run the wrong way at a change of decision, mean, mV | 378 / 407 | 16 / 17 |
| the same, largest, mV | 621 / 661 | 19 / 20 |
| changes of decision in the 256 counted periods | 82 / 110 | 107 / 114 |

- **The plan's split was off.** The plan put about 0.75 uW in the phase lines and 0.73 uW in the
  clock generator's own nodes. The split measured 0.39 uW in the lines and 1.07 uW in the
  generator. A switch gate whose channel sits near mid-supply takes only about 3 fF/um2 of its
  swing, so the 18 um2 of gate on the lines carry less than a third of what was estimated, and the
  generator's own extracted wiring (about 123 fF) adds about 0.42 uW over its schematic.
- **The feedback plate ran the wrong way (D1).** Before the change the plate first ran 0.38 V on
  average, 0.62 V at most, toward the last decision at each of the 82 changes of decision in the
  256 counted periods at 0.3 of VDD. FB is now driven only by the decision in progress (the
  comparator's note), and the run is 16 mV on average, 20 mV at most, the share of the FB net's own
  31 fF of wire. The FB driver's supply fell from 1.61 to 1.37 uW against the plate's own floor
  of 1.28 uW.
- **The feedback gate's NMOS at 0.42/1 failed plate_settling once FB waited for the decision.**
  The loop filter's lighter gates were sized while FB still followed the last decision from the start
  of P1B, and a slow feedback NMOS then cut the wrong-way run. With the new comparator FB is undriven
  until the decision, and the merged leaves (revision 8416227) read plate_settling 0.302 mV at ss_cold
  and 45 % duty: the feedback plate at VIN = 0.57 V, FB low after a late decision. The NMOS went back
  to 1.5/0.3, which has about the same gate area, and the row reads 0.061 mV (revision 2bc0d4b,
  `signoff sim signoff/psdm.toml settling --corner ss_cold --at duty=0.45,0.55`).
- **The comparator's first redraw shorted its tail to drain_in.** The narrower pair fingers of
  0.9 um length moved the strip pitch under the latch NMOS straps. The latch NMOS moved to x = +-3.175
  um. The move also took the DOUTB track off the strap that psdm_core drops 1.9 um in from the
  cell's edge, and the core's LVS failed until the track was extended.
- **A current-starved inverter gave no delay.** In the clock generator a minimum inverter with a
  long series PMOS (2.5 to 8 um) gave less gap, 0.96 down to 0.76 ns at tt, because the long
  channel's charge reaches the output as soon as the switch opens. The delay stages instead have
  their long device on the one side whose edge sets a gap, and 9.0 um2 of long gate switch where 13.4
  did.
- **P1A's spread over the corners widened to 2.84 to 2.89** with the one-sided stages, because P1A
  depends on the shape of the P1 chain's edge that starts the ramp. The stage that starts P1 went to
  an NMOS of 3 um and the ramp to 12.2 um, which gives 2.78 and P1A of 41.8 to 116.2 ns.
- **The core's LVS found VDD shorted to VSS** after the clock generator's risers moved. psdm_core
  places its VSS strap 8.15 um from the generator's left edge, and it landed on the loop filter's VDD
  riser. The generator's row now starts 3.6 um in, which puts the strap back on the VSS feed. The
  strap's place still depends on that margin.
- **Private settling runs disagreed with signoff's.** signoff runs ngspice with its own .spiceinit
  (ngbehavior=hsa). Private runs copy it, and then agree exactly.
- **Smaller switch gates saved little.** The P2 gates' PMOS at 3.5/1 saved 7 nW and took half the
  margin of plate_settling at 55 % duty, at 3/1 it read 0.285 mV and at 2/1 0.93 mV, so they stay at
  4/1. The R2 gates went to minimum width and the P2 NMOS to 4/0.3.

- **A late decision at a crossing leaves the input plate short of VIN.** At ss_passives_low and 45 %
  duty (`make crossings-extracted` on 2bc0d4b) plate_settling read 0.626 mV. A private rerun of that
  deck with the waveforms saved showed one decision at VIN = 0.75 V taking 146 ns, the noiseless
  loop having put V2 almost on the trip point. FB, which now waits for the decision, then swung the
  feedback plate late, and the 35 fF between the plates kicked the input plate by about 10 mV, which
  was still 0.57 mV from VIN when P1 ended. Before, the plate swung late only at a change of
  decision. Not yet mended: a faster input gate or less coupling between the plates are the ways open, and
  the item stands in signoff/pending.
- **The schematic met input_linearity again.** With the loop filter's lighter gates the schematic
  reads 0.348 mV at ff_hot and 55 % duty, against 0.355 mV before and 0.35 mV allowed (`make
  schematic` on revision 3e1719e), so the item left signoff/pending.

### Attempts at 3.0 uW

The project's own row power_lean holds the power at tt at 3.0 uW. Three attempts are recorded, each
with the power split record on the extracted leaves at 0.3 of VDD:

| Attempt | Total, uW | Run |
|---|---|---|
| the comparator with FB driven only after the decision, its pair at 7.2/0.9 and its latch at 1/0.5 and 2/0.5 | 3.242 | the comparator of revision b292299 on e11fdea's other leaves |
| with the clock generator's one-sided delay stages and the loop filter's lighter gates | 3.068 | revision 2bc0d4b, signed off |
| with the clock generator's long tracks planned on metal3 and metal4 and its ramp at 12.0 um | 3.033 | revision c4c3443, not merged |

- The third attempt took the generator's own nodes from 0.923 to 0.902 uW. The rest of its 0.035 uW
  was a different sequence of decisions in the comparator and feedback rows, and P1A at ff, 1.98 V,
  -40 C went from 41.8 to 41.1 ns. It was not merged, and the row stays in signoff/pending.
- Moving a track's capacitance only shifts it between nets. A 1.4 um track pitch saved 0.015 uW,
  and the p1_any NAND next to the ramp raised the power. The generator's own wiring, about 0.4 uW
  over its schematic, is what is left, by a floor plan that shortens the three tracks past the ramp.

### Settling at both duties (D3)

`signoff sim signoff/psdm.toml settling --corner C --at duty=0.45,0.55` on the extracted leaves, in
mV. At 55 % duty and ss_cold plate_settling is all the P2 share, as the review found.

| Corner | Duty | plate_settling, e11fdea | plate_settling, bde6e38 | input_linearity, e11fdea | input_linearity, bde6e38 | centred, e11fdea | centred, bde6e38 |
|---|---|---|---|---|---|---|---|
| tt | 0.45 | 0.0007 | 0.0006 | 0.151 | 0.135 | 0.140 | 0.122 |
| tt | 0.55 | 0.0007 | 0.0006 | 0.148 | 0.107 | 0.131 | 0.105 |
| ss_cold | 0.45 | 0.154 | 0.061 | 0.267 | 0.232 | 0.267 | 0.232 |
| ss_cold | 0.55 | 0.071 | 0.049 | 0.189 | 0.201 | 0.189 | 0.201 |
| ff_hot | 0.45 | 0.097 | 0.097 | 0.092 | 0.173 | 0.189 | 0.163 |
| ff_hot | 0.55 | 0.097 | 0.097 | 0.124 | 0.223 | 0.092 | 0.095 |
| ff_hot_low | 0.45 | 0.049 | 0.049 | 0.112 | 0.117 | 0.112 | 0.117 |
| ff_hot_low | 0.55 | 0.049 | 0.049 | 0.087 | 0.100 | 0.087 | 0.100 |

The e11fdea columns are the circuits before the power work, and the bde6e38 columns come from the
whole sign-off run of that revision, whose leaves are those of 2bc0d4b. At ss_cold and 55 % duty the
P2 share was 0.071 mV before, all of plate_settling there. The feedback plate's reading at ff_hot
(0.097 mV) is the off P2 PMOS's leakage across the feedback gate, not settling. The row at
ss_passives_low, a crossing, is missed (signoff/pending).
