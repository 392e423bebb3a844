# tittle: passive SC sigma-delta modulator for SKY130

tittle is a second-order switched-capacitor sigma-delta modulator with no amplifier. Its loop filter
is three transmission-gate SC resistors and two MIM capacitors, and a clocked sense-amplifier
comparator closes the loop. It converts a slow sensor voltage, ratiometric to the 1.5 to 1.98 V
supply, into a 1-bit stream at 1.024 MHz for a battery-powered sensor chip. The design follows
Roy and Baker, "A Low-Power Switched-Capacitor Passive Sigma-Delta Modulator" (Sections II and III),
with the first clock phase split so that a decision reaches the comparator one period later
instead of two.

This is the first cut: every block is transistors from the schematic, with estimated wire loads.
The sinc3 decimator, the real-number model, the layout and the datasheet are not built yet, and
stand in `signoff/pending`.

## Block diagram

```
                       psdm_loopfilter
 VIN --Rs-- [sc_in, 10 Cu] --+                 +-- [sc_r2, 1 Cu] --+-- V2 --> + psdm_comparator
                             +-- V1 --- C1     |                   C2         - <-- VREF
 FB ------- [sc_fb, 10 Cu] --+                 |                              |
                                  V1 ----------+         DOUT, DOUTB <--------+ SR latch
                                                         FB <----------------- own inverter
 CLK --> psdm_clkgen --> P1, P1A, P1B, P2 and their complements
```

| Phase | Input plate | Feedback plate | R2 plate | Comparator |
|---|---|---|---|---|
| P1A, first 50 to 113 ns of P1 | on VIN | | on V2 | reset |
| P1B, rest of P1 | on VIN | on FB | | decides on the rising edge, holds |
| P2 | on V1 | on V1 | on V1 | reset |

## Results

Every figure below is from the schematic, with estimated wire loads, and none from an extracted
layout. Each comes from the whole sign-off run of `.ci/run` (`signoff run signoff/psdm.toml`) on
a clean clone of revision b4cba58, run on this machine (8 cores).

| Row | Specification | Figure | Corner |
|---|---|---|---|
| density_typical, worst distance of the ones density from VIN/VDD at 0.3 and 0.7 of VDD | at most 0.02 | 0.0031 | tt |
| density_corners, the same at every corner | at most 0.04 | 0.0031 | worst of tt, ss_cold, ff_hot_low (0.0008 at ff_hot) |
| power, VDD pin, worse of the two inputs | at most 6 uW | 2.72 uW | tt |
| comparator_resolution, slower decision at 5 mV either side of the trip point | at most 488 ns | 5.32 ns | ss_cold, worst of 30 samples at -40 C and 30 at 85 C |
| comparator_resolution_2mv (stretch) | at most 488 ns | 6.06 ns | the same samples |
| comparator_offset (reported, not bound) | none | 3.66 mV sigma at -40 C, 4.27 mV at 85 C | ss_cold, 30 samples each |
| nonoverlap, least gap between clock lines that meet at a plate | at least 0.5 ns | 2.30 ns | ff_hot |
| plate_settling (own row), worst plate error before its switch opens, VIN 0.21 to 1.29 V, 45 % duty | at most 0.3 mV | 0.079 mV | ff_hot |
| sndr, sndr_stretch, model_agreement | | not measured | the model is not built yet |
| decimator_bench, decimator_reset, decimator_routing, decimator_setup, decimator_hold | | not measured | the decimator is not built yet |

Both loops of the density bench start alike, so their V2 are equal at decision 0. The
inputs' charge enters V1 in P2 of period 0 and reaches V2 in P1A of period 1, and V2 at 0.7 VDD
stands 0.64 mV above V2 at 0.3 VDD at decision 1 at tt (0.52 to 0.69 mV at the other corners).
This is the one-period loop delay. By the phase sequence (not simulated), the two-phase timing
of the reference design would show the difference only at decision 2.

The densities of that run were 0.3008 and 0.7031 at tt, 0.2969 and 0.7031 at ss_cold, 0.3008
and 0.6992 at ff_hot, and 0.2969 and 0.6992 at ff_hot_low. The supply power was 2.06 uW at
ss_cold, 3.74 uW at ff_hot and 1.88 uW at ff_hot_low, where no row binds it.

The sign-off verdict is SIGNOFF OPEN: every row that has a bench is met, and every miss is a
row whose part is not built yet, listed in `signoff/pending`. Only SIGNOFF PASS is signed off.

Note that the density rows run without mismatch. The comparator's untrimmed offset has a sigma of
about 4 mV at ss_cold, and an offset Vos moves the density by 2 Vos/VDD, 0.0011 for each
millivolt at 1.8 V. By that estimate a 3-sigma sample would use about 0.013 of the 0.02 at tt.
No density run with mismatch has been made.

## Ports of psdm_core

| Port | Direction | Description |
|---|---|---|
| VIN | input | 0 to VDD, source resistance up to 10 kOhm |
| VREF | input | VDD/2, 50 kOhm Thevenin, decoupled with 10 pF |
| CLK | input | 1.024 MHz, duty 45 to 55 % |
| DOUT | output | bitstream, ones density VIN/VDD, changes only inside P1B |
| DOUTB | output | complement of DOUT |
| VDD, VSS | supply | 1.5 to 1.98 V, -40 to 85 C |

## Running it

The project needs the machine's own tools: `signoff` (the sign-off command), ngspice, xschem and
the SKY130 PDK under PDK_ROOT. Python 3 with numpy and pytest is installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the density bench at tt, printing densities and power |
| `make test` | the project's tests and the whole sign-off, as CI runs them |
| `make sim BENCH=comparator CORNER=ss_cold` | one bench at one corner while designing |
| `bash .ci/run` | CI: installs what it uses, then `make test`, and prints `signoff/pending` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which CI accepts and prints.
The whole of `.ci/run` took 1444 s (24 minutes) for revision b4cba58 on this 8-core machine, with
about 104 CPU minutes of simulation. Most of it is the density bench, 10 minutes for each corner at
the tolerance it needs, run once for the rows and once more for the planted fault. A 2-core
machine would need roughly an hour.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells psdm_loopfilter, psdm_comparator and psdm_clkgen |
| `spice/psdm_core.spice` | the three leaves with wire loads between them |
| `benches/` | density (with its Python post-processing), comparator, clockgen and settling decks |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/` | tests of the density measurement, and the planted fault |
| `doc/design_review.rst` | the review of the plan, each case with the run that covers it |
| `doc/design_notes.md` | each design failure met while building, with cause and fix |
| `doc/psdm_comparator.md`, `doc/psdm_clkgen.md` | block notes with their own bench results |

The planted fault (`tests/faults/feedback_from_dout.patch`) connects the feedback plate to DOUT
instead of FB. signoff applies it to a copy and requires density_corners to fail, which it did in
the run above.
