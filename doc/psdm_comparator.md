# psdm_comparator

## Design

psdm_comparator is a StrongARM (memory-sense-amplifier) comparator on V2 against VREF. An NMOS foot clocked by P1B evaluates, and PMOS devices reset both sense outputs and both drains of the input pair to VDD while P1B is low. Every node of the sense amplifier except the tail is therefore reset each period. In both phases there is no static path.

Each sense output drives two inverters in series ahead of a NAND SR latch. The latch holds through the reset phase because both of its inputs are then high. DOUT, DOUTB and FB each have their own inverter.

| Port | Direction | Description |
|---|---|---|
| V2 | input | loop filter node (C2) |
| VREF | input | mid-supply reference |
| P1B | input | evaluates on the rising edge, resets while low |
| DOUT | output | 1 when V2 > VREF at the rising edge of P1B, held until the next decision |
| DOUTB | output | complement of DOUT |
| FB | output | feedback plate driver, same level as DOUTB |
| VDD, VSS | supply | |

| Device | Size (um) | Reason |
|---|---|---|
| M2, M3 input pair | nfet_01v8_lvt 7.2 / 1.8 | matching (offset sigma near 2 mV), and gain over the latch's own offset |
| M34, M35 dummies | nfet_01v8_lvt 1.8 / 1.8 | end fingers of the pair array, gate at VSS, drain and source on the tail |
| M4, M5 latch NMOS | nfet_01v8 2 / 0.5 | matching |
| M6, M7 latch PMOS | pfet_01v8 6 / 0.5 | matching, and it keeps the common-mode dip of the sense nodes above the buffer threshold |
| M12, M14 first buffer PMOS | pfet_01v8 0.42 / 1 | low buffer threshold |
| M17, M19 second buffer NMOS | nfet_01v8 0.42 / 1 | high buffer threshold |
| M32, M33 FB driver | pfet 1 / 0.15, nfet 0.5 / 0.15 | under 10 kOhm at ss_cold into the feedback plate |

All other devices are at or near minimum size. The schematic holds no wire-load capacitors, because the extracted layout supplies them.

The pair was doubled in width and the latch devices in area to bring the untrimmed offset from about 4 mV sigma to about 2 mV. An offset Vos moves the ones density by 2 Vos/VDD, so this takes the 3-sigma density error at 1.8 V from about 0.013 to about 0.008. It costs a slower decision (1 mV in at most 13.8 ns at ss_cold, extracted, against the 20 ns budget), about twice the kickback on V2, and 0.15 uW more at tt on the schematic.

## Layout

layout/psdm_comparator.tcl draws the cell with the PDK's device generators. Every device has its own guard ring, with gate contacts on one edge only, so that gate and source or drain straps leave on opposite sides. Straps are metal1 and run to horizontal metal2 tracks in the channels between the rows. Vertical metal3 risers join the channels.

- The input pair is one array of ten lvt fingers of 1.8 / 1.8: a dummy, A A B B B B A A and a dummy, with A on V2 and B on VREF. Both devices share one centroid on the axis x = 0.
- The foot and the latch NMOS form the next row, and the latch PMOS with the four resets the row above, mirrored about the pair's axis.
- The buffers, the SR latch and the output inverters stand to the right in eleven columns of one NMOS under one PMOS.
- Each latch net and its mirror (sense_in and sense_ref, drain_in and drain_ref) run on tracks of equal length with the same neighbours. Supply tracks separate the sense tracks from P1B.
- V2 runs along the bottom channel between the VSS rail and a VSS shield track. FB runs below the VSS rail, and only VSS crosses V2. DOUT, DOUTB, q and qb stay in the logic columns.

| Port | Layer | Edge | Centre x, y (um) | Width (um) |
|---|---|---|---|---|
| V2 | metal2 | left | -13.0, 2.5 | 0.30 |
| VREF | metal2 | left | -13.0, 3.9 | 0.30 |
| FB | metal2 | left | -13.0, 0.6 | 0.30 |
| P1B | metal3 | bottom | 12.5, 0.0 | 0.42 |
| DOUT | metal2 | right | 51.5, 19.3 | 0.30 |
| DOUTB | metal2 | right | 51.5, 18.6 | 0.30 |
| VDD | metal2 rail | top | y 28.35 | 0.80 |
| VSS | metal2 rail | bottom | y 1.5 | 0.80 |

The cell is 64.5 x 28.75 um (1854 um2). q and qb are labelled on metal2. `signoff run` with `--only drc,lvs` on a private configuration of kind analog gave no violation in Magic's full deck or the PDK's KLayout deck, and an LVS match of 35 devices and 8 ports.

## Bench

benches/comparator.sp takes VREF from the 100 kOhm / 100 kOhm divider with 10 pF. P1B comes from a pulse with 0.3 ns edges through 1 kOhm. It is high from 80 ns after the rising CLK edge until the falling edge. DOUT and DOUTB carry 20 fF each, and FB carries 1.1 pF. V2 sits on 10 pF.

The bench does three transients in one sample, using alterparam and reset:

- A coarse up ramp covers +-40 mV about VDD/2 in 2 mV decisions, through 2 kOhm. It only locates the trip point.
- Fine up and down ramps cover +-5 mV about the coarse trip point in 0.1 mV decisions, through 1 MOhm (about ten periods). As in the loop, charge that the decision couples into V2 then stays there until the next decision. The trip point is the midpoint of the two ramps, read on V2 itself, and hysteresis is their difference.
- Trip point +5, -5, +2, -2, +1 and -1 mV in that order, through 2 kOhm, so every decision follows one of the other sign. Then +5 mV is held for the power and idle current windows.

Because the trip is read on V2, charge that a change of decision leaves on V2 does not show in `hysteresis_mv`. It shows in `memory_mv` instead, the extra step of V2 at the decision after each change of DOUT, beyond the ramp's own step (the mean of the up and down ramps, signed so that a positive value acts as hysteresis in the loop). V2 lags the fine ramps by about 1 mV, so their decisions no longer fall on one grid, and hysteresis reads to about +-0.07 mV.

A decision counts only if DOUT crosses VDD/2 inside its own P1B pulse. Otherwise the figure prints as failed. The names that can fail are listed in may_fail, so a wrong 2 mV decision leaves the 5 mV figure standing. `ramp_glitches` counts extra DOUT edges during the fine ramps, and any value above zero makes the trip point suspect.

Printed figures: `offset_mv`, `hysteresis_mv`, `memory_mv`, `resolve_ns`, `resolve2_ns`, `resolve1_ns` (the slower decision at 5, 2 and 1 mV), `kickback_mv` (V2 peak to peak within 20 ns of the edge), `fb_settle_ns` (FB within 1 % of the rail), `power_uw` (VDD pin with decisions held, so FB and the output loads are quiet), `idle_reset_na` and `idle_hold_na`.

## Results

Nominal devices, from `signoff sim CONFIG comparator --corner tt,ss_cold,ff_hot,ff_hot_low --samples 0 -j 2` and again with `--corner ss_cold --at temp=85`. The schematic rows used a private configuration on build/xschem/psdm_comparator.spice, and the extracted rows one with the layout key, which simulates build/extracted/psdm_comparator.spice.

| Corner | View | offset_mv | hysteresis_mv | memory_mv | resolve_ns | resolve2_ns | resolve1_ns | kickback_mv | fb_settle_ns | power_uw |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold, -40 C | schematic | 0.027 | 0.043 | 0.000 | 4.52 | 5.17 | 5.93 | 2.50 | 42.6 | 0.224 |
| ss_cold, -40 C | extracted | -0.136 | -0.058 | 0.000 | 9.50 | 11.30 | 13.49 | 2.31 | 51.0 | 0.304 |
| ss_cold, 85 C | schematic | 0.011 | -0.060 | 0.000 | 4.63 | 5.17 | 5.62 | 2.96 | 35.9 | 0.259 |
| ss_cold, 85 C | extracted | -0.250 | 0.039 | -0.001 | 8.81 | 9.68 | 10.37 | 2.80 | 43.3 | 0.348 |
| tt | schematic | -0.025 | 0.034 | 0.000 | 2.43 | 2.66 | 2.83 | 4.20 | 23.4 | 0.383 |
| tt | extracted | -0.290 | -0.070 | -0.001 | 4.56 | 4.88 | 5.11 | 3.96 | 28.4 | 0.516 |
| ff_hot | schematic | 0.021 | 0.025 | 0.000 | 1.86 | 1.97 | 2.05 | 5.39 | 18.6 | 0.648 |
| ff_hot | extracted | 0.160 | -0.075 | -0.001 | 3.36 | 3.53 | 3.65 | 5.16 | 22.7 | 0.822 |
| ff_hot_low | schematic | -0.021 | -0.061 | 0.000 | 3.39 | 3.81 | 4.13 | 3.36 | 26.8 | 0.308 |
| ff_hot_low | extracted | -0.080 | 0.037 | 0.000 | 6.25 | 6.85 | 7.33 | 3.23 | 32.6 | 0.404 |

ramp_glitches was 0 in every run. The idle current in reset was 5.0 to 70 nA on the schematic and 5.6 to 70 nA extracted, the most at ff_hot.

Mismatch, 30 samples at ss_cold at each temperature, from `signoff sim CONFIG comparator --corner ss_cold --samples 30 --at temp=T -j 1`:

| Temperature | View | offset sigma (mV) | offset mean (mV) | resolve_ns | resolve2_ns | resolve1_ns | ramp_glitches |
|---|---|---|---|---|---|---|---|
| -40 C | schematic | 1.65 | -0.25 | 4.40 to 4.69 | 5.08 to 5.36 | 5.85 to 6.19 | 0 |
| -40 C | extracted | 2.30 | 0.08 | 9.28 to 9.64 | 11.02 to 11.43 | 13.21 to 13.78 | 0 |
| 85 C | schematic | 1.92 | -0.31 | 4.54 to 4.75 | 5.09 to 5.30 | 5.55 to 5.77 | 0 |
| 85 C | extracted | 2.38 | 0.08 | 8.64 to 8.93 | 9.51 to 9.79 | 10.19 to 10.49 | 0 |

The same bench on the previous sizes (pair 3.6 / 1.8, latch 1 / 0.5 and 3 / 0.5, with wire-load estimates) gave a sigma of 3.66 mV at -40 C, as the sign-off run had with the 2 kOhm ramps.

Coupling into V2 was checked on the extracted cell with 1 fF added from DOUT to V2 in a copy of the deck, with the fine ramps at 1 MOhm and at 2 kOhm (nominal devices):

| Corner | Fine ramps | hysteresis_mv | memory_mv |
|---|---|---|---|
| tt | 1 MOhm, no added capacitor | -0.070 | -0.001 |
| tt | 1 MOhm, 1 fF DOUT to V2 | -0.070 | 0.162 |
| tt | 2 kOhm, 1 fF DOUT to V2 | -0.005 | 0.000 |
| ff_hot | 1 MOhm, 1 fF DOUT to V2 | -0.075 | 0.178 |
| ff_hot | 2 kOhm, 1 fF DOUT to V2 | -0.005 | 0.000 |
| ss_cold | 1 MOhm, 1 fF DOUT to V2 | 0.042 | 0.136 |
| ss_cold | 2 kOhm, 1 fF DOUT to V2 | -0.005 | 0.000 |

The 1 fF leaves VDD x 1 fF / 10 pF on V2 at each change of DOUT, 0.18 mV at 1.8 V, and memory_mv reads 0.16 mV of it at tt. The drawn cell alone gives under 0.001 mV. The 2 kOhm ramps erase the term within 20 ns, as the design review expected.

Not run yet: a .noise estimate of the input-referred noise, and power with decisions alternating (the feedback plate's charge is budgeted apart).

## Dead zone for the model

The model's block runs (model/comparator_runs.py) find the comparator's trip points and dead zone
apart from the bench above. After the coarse and fine ramps of benches/comparator_ramps.sp, finest
ramps run 0.06 mV beyond each fine trip point in 10 uV steps, with reltol 1e-6 and vntol 0.1 uV.
V2 is driven through 2 kOhm in the reset phase alone and floats on 10 pF while P1B is high, as it
floats on C2 in the loop. benches/comparator_ladder.sp then takes overdrives of 2, 1, 0.5, 0.2,
0.1, 0.05, 0.02 and 0.01 mV with alternating sign, each above the up trip after a low decision or
below the down trip after a high one, and the dead zone is the smallest that resolves within 300 ns
on both sides with every larger one. At tt and ff_hot_low at 1.5 V and tt at 1.8 V (make sine-model
on revision c105c41) every step resolves, so the dead zone stays at 0.01 mV, the resolution, and the
hysteresis reads -0.0006 mV, under the 10 uV step. The decision at 0.01 mV takes 20.4 ns at tt at 1.5 V,
12.2 ns at ff_hot_low and 6.8 ns at tt at 1.8 V.
