# psdm_comparator

## Design

psdm_comparator is a StrongARM (memory-sense-amplifier) comparator on V2 against VREF. An NMOS foot clocked by P1B evaluates, and PMOS devices reset both sense outputs and both drains of the input pair to VDD while P1B is low. Every node of the sense amplifier except the tail is therefore reset each period. In both phases there is no static path.

Each sense output drives two inverters in series ahead of a NAND SR latch. The latch holds through the reset phase because both of its inputs are then high. DOUT and DOUTB each have their own inverter on the latch.

The FB driver is not an inverter on the latch. Its NMOS gate is buffer_in, which rises when sense_in falls, and its PMOS gate is clear_n, which falls when sense_ref falls. FB is therefore driven only by the decision in progress, to the level of DOUTB, and both devices are off from the reset until the next decision. The feedback gate of the loop filter opens on the same P1B edge that starts the decision, so with FB on the SR latch the 1.1 pF feedback plate first ran toward the last decision at every change of decision (design review, D1). Now only the FB net's own charge is shared with the plate before the new level arrives. The net carries about 31 fF of extracted wire (9 fF in this cell and 22 fF in the loop filter), so the plate moves by about 3 % of the step toward the old level, against the full run before.

FB floats through the reset phase, P2 and a held clock. This is harmless because the feedback gate is off then, so only the driver's own off current and the wire see FB. Whatever level the wire drifts to, its charge reaches the plate as the 3 % share above when the gate next opens, and the driver then sets FB to the new rail. FB feeds no gate, so a drifted level draws no current. At the falling edge of P1B the driver lets go about when the feedback gate closes, because the reset lifts the low sense node past its buffer's threshold within a nanosecond or so, so part of the gate's own charge can stay on the plate. The model's feedback plate terms, which the settling bench reads on the whole loop, moved by under 0.1 mV with the change (2.10 and -2.12 mV at ff_hot_low at 1.5 V, against 2.00 and -2.09 mV).

| Port | Direction | Description |
|---|---|---|
| V2 | input | loop filter node (C2) |
| VREF | input | mid-supply reference |
| P1B | input | evaluates on the rising edge, resets while low |
| DOUT | output | 1 when V2 > VREF at the rising edge of P1B, held until the next decision |
| DOUTB | output | complement of DOUT |
| FB | output | feedback plate driver, the level of DOUTB while P1B is high after the decision, undriven in reset |
| VDD, VSS | supply | |

| Device | Size (um) | Reason |
|---|---|---|
| M2, M3 input pair | nfet_01v8_lvt 7.2 / 0.9 | gain over the latch's own offset and noise, with half the channel charge of 7.2 / 1.8 |
| M34, M35 dummies | nfet_01v8_lvt 1.8 / 0.9 | end fingers of the pair array, gate at VSS, drain and source on the tail |
| M4, M5 latch NMOS | nfet_01v8 1 / 0.5 | small load on the sense nodes, regeneration still within 13 ns at ss_cold |
| M6, M7 latch PMOS | pfet_01v8 2 / 0.5 | keeps the common-mode dip of the sense nodes near 0.6 VDD, far above the buffer threshold |
| M12, M14 first buffer PMOS | pfet_01v8 0.42 / 1 | low buffer threshold |
| M17, M19 second buffer NMOS | nfet_01v8 0.42 / 1 | high buffer threshold |
| M32, M33 FB driver | pfet 1 / 0.15, nfet 0.5 / 0.15 | under 10 kOhm at ss_cold into the feedback plate |

All other devices are at or near minimum size. The schematic holds no wire-load capacitors, because the extracted layout supplies them.

### Power

The power of the cell's own nodes was cut from 0.516 to 0.357 uW at tt (comparator bench, extracted, decisions held). We split the VDD current by the devices that carry it, in a copy of the bench with one supply source for each group:

| Supply path | Before, uW | Now, uW |
|---|---|---|
| drain resets (M10, M11): pair drains, pair channel and tail | 0.279 | 0.172 |
| sense resets (M8, M9): sense nodes | 0.112 | 0.071 |
| latch PMOS (M6, M7) | 0.069 | 0.048 |
| first buffers | 0.032 | 0.040 |
| SR latch and outputs | 0.024 | 0.026 |
| total | 0.516 | 0.357 |

The largest part was the pair's channel charge, which the drain resets take back from VDD every period when the drains are pulled up and the tail follows. Halving L halves it, keeps the input-referred noise estimate of the model below its old value, because gm doubles, and shortens the decision. In a trial on the old extraction with only the device sizes edited, halving W instead (3.6 / 1.8) saved about as much but took the 1 mV decision to 20.3 ns at ss_cold, over the 20 ns budget. The first buffers take a little more than before, because the smaller latch PMOS lets the common-mode dip reach further down.

The noise of a StrongARM goes as one over the square root of the charge on its integrating nodes, so those nodes were held to a shrink of at most 1.9 times. Their capacitance at the start of evaluation (P1B high, the four nodes held at VDD by inductors for the operating point, an AC current into each, ff_hot_low at 1.5 V, extracted) is:

| Node | Before, fF | Now, fF | Ratio |
|---|---|---|---|
| sense_in, the other side free | 29.8 | 20.3 | 1.47 |
| sense nodes, common mode, each | 25.0 | 16.7 | 1.49 |
| drain_in, the other side free | 11.7 | 11.2 | 1.04 |
| pair drains, common mode, each | 10.9 | 9.8 | 1.11 |
| all four, common mode | 71.8 | 53.0 | 1.35 |

The untrimmed offset sigma rose from 2.3 to 3.5 mV with the halved pair area and latch. An offset Vos moves the ones density by 2 Vos/VDD, so three sigma stand for 0.014 of the density at 1.5 V. The offset is reported and not bound. In the loop the density under mismatch did not spread further: `signoff sim records/mismatch.toml density --samples 10 -j 3` on revision b292299 (10 samples at each input, tt, extracted leaves) gave a worst distance from VIN/VDD of 0.0109 and a standard deviation of 0.0045 at 0.3 VDD and 0.0046 at 0.7 VDD, against 0.0109, 0.0041 and 0.0051 on the previous cell.

## Layout

layout/psdm_comparator.tcl draws the cell with the PDK's device generators. Every device has its own guard ring, with gate contacts on one edge only, so that gate and source or drain straps leave on opposite sides. Straps are metal1 and run to horizontal metal2 tracks in the channels between the rows. Vertical metal3 risers join the channels.

- The input pair is one array of ten lvt fingers of 1.8 / 0.9: a dummy, A A B B B B A A and a dummy, with A on V2 and B on VREF. Both devices share one centroid on the axis x = 0.
- The foot and the latch NMOS form the next row, and the latch PMOS with the four resets the row above, mirrored about the pair's axis. The latch NMOS stand at x = -3.175 and 3.175, so that their pair-side straps fall on the pair's outer drain strips and clear its tail straps.
- The buffers, the SR latch and the output inverters stand to the right in eleven columns of one NMOS under one PMOS. The FB driver is the fifth column, next to the buffers that drive it, and its two gates take separate straps: the NMOS to buffer_in on a track of its own, the PMOS to the clear_n track.
- Each latch net and its mirror (sense_in and sense_ref, drain_in and drain_ref) run on tracks of equal length with the same neighbours. Supply tracks separate the sense tracks from P1B.
- V2 runs along the bottom channel between the VSS rail and a VSS shield track. FB runs below the VSS rail, and only VSS crosses V2. DOUT, DOUTB, q and qb stay in the logic columns. The DOUT and DOUTB tracks run past the points 3.1 and 1.9 um in from the right edge, where psdm_core drops its metal3 straps onto them.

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

The outline and the ports are as before, so psdm_core is unchanged. The cell is 64.5 x 28.75 um (1854 um2). q and qb are labelled on metal2. On revision b292299, `signoff run signoff/psdm_comparator.toml --only drc,lvs` gave no violation and an LVS match of 35 devices and 8 ports, and `signoff run signoff/psdm_core.toml --only drc,lvs` passed both checks on the core that `make layout` built.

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

All figures below are from revision b292299. Nominal devices, from `signoff sim signoff/psdm.toml comparator --corner C --samples 0 -j 1` at tt, ff_hot and ff_hot_low, with `--corner ss_cold --at temp=-40,85` for ss_cold, and with `--schematic --corner tt,ss_cold,ff_hot,ff_hot_low` for the schematic rows. The extracted rows simulate the layout's extraction.

| Corner | View | offset_mv | hysteresis_mv | memory_mv | resolve_ns | resolve2_ns | resolve1_ns | kickback_mv | fb_settle_ns | power_uw |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold, -40 C | schematic | 0.007 | -0.047 | 0.000 | 3.28 | 3.68 | 4.17 | 1.42 | 41.1 | 0.132 |
| ss_cold, -40 C | extracted | -0.194 | -0.048 | 0.000 | 8.25 | 9.94 | 12.19 | 1.35 | 48.4 | 0.216 |
| ss_cold, 85 C | extracted | -0.419 | -0.047 | 0.000 | 7.69 | 8.63 | 9.43 | 1.67 | 41.0 | 0.244 |
| tt | schematic | -0.006 | -0.050 | 0.000 | 1.79 | 1.98 | 2.12 | 2.33 | 22.7 | 0.227 |
| tt | extracted | -0.557 | 0.051 | 0.000 | 4.01 | 4.36 | 4.63 | 2.27 | 27.3 | 0.357 |
| ff_hot | schematic | -0.023 | 0.048 | 0.000 | 1.38 | 1.48 | 1.55 | 2.99 | 17.9 | 0.436 |
| ff_hot | extracted | -0.723 | 0.048 | 0.000 | 2.96 | 3.15 | 3.30 | 2.88 | 21.8 | 0.607 |
| ff_hot_low | schematic | 0.020 | -0.049 | 0.000 | 2.39 | 2.70 | 2.96 | 1.93 | 25.6 | 0.204 |
| ff_hot_low | extracted | -0.483 | -0.049 | 0.000 | 5.40 | 6.03 | 6.54 | 1.91 | 30.9 | 0.295 |

ramp_glitches was 0 in every run. The idle current in reset was 2.7 to 65 nA on the schematic and 3.1 to 66 nA extracted, the most at ff_hot. The cell with 7.2 / 1.8 in the pair, 6 / 0.5 and 2 / 0.5 in the latch and FB on the SR latch gave 0.516 uW, 13.49 ns for resolve1_ns and 2.31 mV of kickback at ss_cold, -40 C, extracted. FB still falls after the decision that raises DOUT and rises after the one that lowers it, as fb_settle_ns reads it, so its level is that of DOUTB.

Mismatch, 30 samples at ss_cold at each temperature, extracted, from `signoff sim signoff/psdm.toml comparator --corner ss_cold --samples 30 --at temp=T -j 1`:

| Temperature | offset sigma (mV) | offset mean (mV) | resolve_ns | resolve2_ns | resolve1_ns | kickback_mv | fb_settle_ns | ramp_glitches |
|---|---|---|---|---|---|---|---|---|
| -40 C | 3.45 | 0.04 | 8.03 to 8.50 | 9.73 to 10.23 | 11.87 to 12.87 | 1.33 to 1.36 | 45.1 to 50.9 | 0 |
| 85 C | 3.53 | -0.42 | 7.55 to 7.87 | 8.50 to 8.83 | 9.27 to 9.67 | 1.65 to 1.69 | 39.3 to 42.2 | 0 |

memory_mv stayed within -0.0005 to 0 mV and hysteresis_mv within +-0.053 mV in every sample. The previous cell gave a sigma of 2.30 mV at -40 C and 2.38 mV at 85 C on the same bench.

The model's block runs and SNDR at 1.5 V, from `signoff sim signoff/psdm.toml model --corner C --at vdd=1.5 -j 1`:

| Corner | sndr_db | noise estimate (mV rms) | decision at 1 mV (ns) | decision at 0.01 mV (ns) | dead zone (mV) | trip (mV) | VREF kick (mV) |
|---|---|---|---|---|---|---|---|
| tt | 57.63 | 0.098 | 8.90 | 20.45 | 0.01 | -0.352 | 0.40 |
| ss_cold | 58.15 | 0.076 | 12.38 | 91.13 | 0.01 | -0.203 | 0.33 |
| ff_hot, ff_hot_low | 56.68 | 0.130 | 6.59 | 10.13 | 0.01 | -0.486 | 0.46 |

The previous cell gave 56.92, 57.02 and 56.20 dB, and at ff_hot_low a noise estimate of 0.173 mV and a VREF kick of 0.87 mV. The dead zone stays at the ladder's resolution at every corner. The quarter-rate SNDR of the same runs is 56.72 dB at tt, 58.17 dB at ss_cold and 55.69 dB at ff_hot_low.

The coupling check with 1 fF added from DOUT to V2 was made on the previous cell and was not repeated.

## Dead zone for the model

The model's block runs (model/comparator_runs.py) find the comparator's trip points and dead zone
apart from the bench above. After the coarse and fine ramps of benches/comparator_ramps.sp, finest
ramps run 0.06 mV beyond each fine trip point in 10 uV steps, with reltol 1e-6 and vntol 0.1 uV.
V2 is driven through 2 kOhm in the reset phase alone and floats on 10 pF while P1B is high, as it
floats on C2 in the loop. benches/comparator_ladder.sp then takes overdrives of 2, 1, 0.5, 0.2,
0.1, 0.05, 0.02 and 0.01 mV with alternating sign, each above the up trip after a low decision or
below the down trip after a high one, and the dead zone is the smallest that resolves within 300 ns
on both sides with every larger one. At every corner at 1.5 V (the model runs of revision b292299
above) every step resolves, so the dead zone stays at 0.01 mV, the resolution, and the hysteresis
reads -0.0006 mV, under the 10 uV step. The decision at 0.01 mV takes 20.4 ns at tt, 91.1 ns at
ss_cold and 10.1 ns at ff_hot_low.
