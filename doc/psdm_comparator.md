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
| M2, M3 input pair | nfet_01v8_lvt 3.6 / 1.8 | matching, and gain over the latch's own offset |
| M4, M5 latch NMOS | nfet_01v8 1 / 0.5 | matching |
| M6, M7 latch PMOS | pfet_01v8 3 / 0.5 | matching, and it keeps the common-mode dip of the sense nodes above the buffer threshold |
| M12, M14 first buffer PMOS | pfet_01v8 0.42 / 1 | low buffer threshold |
| M17, M19 second buffer NMOS | nfet_01v8 0.42 / 1 | high buffer threshold |
| M32, M33 FB driver | pfet 1 / 0.15, nfet 0.5 / 0.15 | under 10 kOhm at ss_cold into the feedback plate |

All other devices are at or near minimum size. Wire-load estimates of 0.5 to 1 fF sit on every internal net.

## Bench

benches/comparator.sp drives V2 through 2 kOhm onto 10 pF and takes VREF from the 100 kOhm / 100 kOhm divider with 10 pF. P1B comes from a pulse with 0.3 ns edges through 1 kOhm. It is high from 80 ns after the rising CLK edge until the falling edge. DOUT and DOUTB carry 20 fF each, and FB carries 1.1 pF.

The bench does three transients in one sample, using alterparam and reset:

- A coarse up ramp covers +-40 mV about VDD/2 in 2 mV decisions.
- Fine up and down ramps cover +-5 mV about the coarse trip point in 0.1 mV decisions. The trip point is the midpoint of the two, and hysteresis is their difference. Because both ramps decide on the same V2 values, the hysteresis reads as a multiple of 0.1 mV, and the -0.0045 mV seen below is only the lag of V2 across the 2 kOhm / 10 pF input.
- Trip point +5, -5, +2, -2, +1 and -1 mV in that order, so every decision follows one of the other sign. Then +5 mV is held for the power and idle current windows.

A decision counts only if DOUT crosses VDD/2 inside its own P1B pulse. Otherwise the figure prints as failed. The names that can fail are listed in may_fail, so a wrong 2 mV decision leaves the 5 mV figure standing. `ramp_glitches` counts extra DOUT edges during the fine ramps, and any value above zero makes the trip point suspect.

Printed figures: `offset_mv`, `hysteresis_mv`, `resolve_ns`, `resolve2_ns`, `resolve1_ns` (same at 1 mV), `kickback_mv` (V2 peak to peak within 20 ns of the edge), `fb_settle_ns` (FB within 1 % of the rail), `power_uw` (VDD pin with decisions held, so FB and the output loads are quiet), `idle_reset_na` and `idle_hold_na`.

## Results

Schematic with wire loads, nominal devices, from `signoff sim -j 2 signoff/psdm.toml comparator --corner CORNER --samples 0` (add `--at temp=85` for the second row):

| Corner | offset_mv | hysteresis_mv | resolve_ns | resolve2_ns | resolve1_ns | kickback_mv | fb_settle_ns | power_uw | idle_reset_na | idle_hold_na |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold, -40 C | -0.008 | -0.005 | 5.12 | 5.86 | 6.78 | 1.22 | 43.2 | 0.135 | 2.48 | 0.02 |
| ss_cold, 85 C | 0.011 | -0.005 | 5.09 | 5.69 | 6.21 | 1.48 | 36.4 | 0.155 | 4.30 | 1.08 |
| tt | 0.002 | -0.005 | 2.65 | 2.90 | 3.08 | 2.07 | 23.6 | 0.229 | 3.19 | 0.44 |
| ff_hot | -0.034 | -0.005 | 2.00 | 2.12 | 2.21 | 2.67 | 18.7 | 0.440 | 66.5 | 78.1 |
| ff_hot_low | -0.026 | -0.005 | 3.68 | 4.13 | 4.49 | 1.69 | 27.0 | 0.203 | 31.3 | 37.5 |

ramp_glitches was 0 in every run. Each run took 10 to 15 s of CPU.

Mismatch from `signoff sim -j 2 signoff/psdm.toml comparator --corner ss_cold --samples 4`, which covers -40 C and 85 C:

| Temperature | offset_mv | offset sigma | hysteresis_mv | resolve_ns | resolve2_ns | resolve1_ns |
|---|---|---|---|---|---|---|
| -40 C | -3.61 to 0.99 | 2.02 | -0.005 | 5.01 to 5.16 | 5.75 to 5.92 | 6.67 to 6.88 |
| 85 C | -3.89 to 1.21 | 2.25 | -0.005 | 5.01 to 5.14 | 5.62 to 5.74 | 6.16 to 6.30 |

The failure path was tested on scratch copies of the deck, which are not kept. With the sign of the 5 mV overdrive reversed, `--samples 2 --at temp=-40` reported resolve_ns with no value while offset_mv still had one. With the 2 mV sign reversed, resolve_ns kept its value (5.01 to 5.10 ns) and resolve2_ns had none.

The rows themselves, 30 samples at ss_cold at each of -40 C and 85 C, ran in the whole sign-off of `.ci/run` on revision b4cba58. The slower decision at 5 mV was 4.92 to 5.32 ns, at 2 mV 5.51 to 6.06 ns, and the offset sigma was 3.66 mV at -40 C and 4.27 mV at 85 C. The four-sample sigma above, about 2 mV, underestimated it.

Not run yet: a .noise estimate of the input-referred noise, and power with decisions alternating (the feedback plate's charge is budgeted apart). In the loop the comparator, clock generator and feedback charge together draw 2.72 uW at tt (density bench).
