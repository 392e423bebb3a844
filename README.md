# tittle: passive SC sigma-delta modulator for SKY130

tittle is a second-order switched-capacitor sigma-delta modulator with no amplifier. Its loop filter
is three transmission-gate SC resistors and two MIM capacitors, and a clocked sense-amplifier
comparator closes the loop. It converts a slow sensor voltage, ratiometric to the 1.5 to 1.98 V
supply, into a 1-bit stream at 1.024 MHz for a battery-powered sensor chip. The design follows
Roy and Baker, "A Low-Power Switched-Capacitor Passive Sigma-Delta Modulator" (Sections II and III),
with the first clock phase split so that a decision reaches the comparator one period later
instead of two.

The whole modulator is drawn in Magic from one Tcl script a cell (layout/psdm_loopfilter.tcl,
psdm_comparator.tcl, psdm_clkgen.tcl and psdm_core.tcl, which layout/psdm.tcl runs in turn), and
every transistor row is signed off on extracted netlists. A real-number SystemVerilog model (model/psdm_model.sv)
takes its parameters from block runs of the extracted leaves at each corner and gives the SNDR, and
a sinc3 decimator (rtl/psdm_sinc3.sv) turns the bitstream into a 19-bit code at 16 kS/s. It is
checked by a self-checking bench around the model in Icarus and taken through the stock OpenROAD
flow on sky130hd. The datasheet is doc/datasheet.md.

## Block diagram

```
                       psdm_loopfilter
 VIN --Rs-- [sc_in, 10 Cu] --+                 +-- [sc_r2, 1 Cu] --+-- V2 --> + psdm_comparator
   bottom plates -- P1E --|  +-- V1 --- C1     |                   C2         - <-- VREF
 FB ------- [sc_fb, 10 Cu] --+                 |                              |
                                  V1 ----------+         DOUT, DOUTB <--------+ SR latch
                                                         FB <----------------- own inverter
 CLK --> psdm_clkgen --> P1, P1A, P1B, P2 and their complements, P1E
```

| Phase | Input plate | Feedback plate | R2 plate | Comparator |
|---|---|---|---|---|
| P1A, first 51 to 116 ns of P1 at 1.024 MHz, 53 to 128 ns at 256 kHz (extracted) | on VIN | | on V2 | reset |
| P1B, rest of P1 | on VIN | on FB | | decides on the rising edge, holds |
| P2 | on V1 | on V1 | on V1 | reset |

The input units are sampled on their bottom plates. P1E holds their bottom plates on VSS through P1
and P2, and releases them a few nanoseconds before the input gate opens at the end of P1.

![The drawn core, 243.9 x 120.0 um](doc/psdm_core.png)

The core is 29275 um2 (0.029 mm2, against 0.03 mm2), of which psdm_loopfilter takes 21400 um2,
psdm_comparator 1854 um2 and psdm_clkgen 764 um2. The loop filter sits on top, with C1 and C2 on
either side of the unit array. The clock generator sits below the array, with nine clock tracks
between them, each true line beside its complement. The comparator is turned over below C2, so
that V2 and FB meet it on the right, where V2 runs between two VSS shields.

## Results

Figures of the extracted and model columns come from the whole sign-off run of `.ci/run` on a
clean clone of revision bde6e38, on this 8-core machine, with an empty HOME. Its circuits are
those of 2bc0d4b, and later revisions change only documents. `signoff/psdm.toml` simulates the three leaves from their own extractions, joined by
spice/psdm_core.spice. `signoff/psdm_core.toml` simulates the whole drawn modulator extracted
flat, and `psdm_comparator.toml` and `psdm_clkgen.toml` each hold their block alone. The schematic
column is `make schematic` on revision 3e1719e, whose circuits are those of 2bc0d4b. Rows
marked own are the project's, beside the specification's.

| Row | Specification | Schematic | Extracted leaves | Extracted core or block | Corner of the worst figure |
|---|---|---|---|---|---|
| density_typical, distance of the ones density from VIN/VDD | at most 0.02 | 0.0031 | 0.0031 | 0.0031 | tt, both inputs |
| density_corners, the same at every corner | at most 0.04 | 0.0070 | 0.0047 | | ff_hot, 0.7 VDD |
| density_rails (own), the same at 0.1 and 0.9 of VDD | at most 0.04 | 0.0016 | 0.0023 | | ff_hot_low alone, both inputs |
| power, VDD pin | at most 6 uW | 2.15 uW | 3.07 uW | 3.26 uW | tt, 0.3 VDD, the lower of the two inputs run |
| power_lean (own), the same | at most 3.0 uW | | 3.07 uW, missed (signoff/pending) | | tt, 0.3 VDD, the lower of the two inputs run |
| comparator_resolution, slower decision at 5 mV either side of the trip point, 60 mismatch samples | at most 488 ns | 3.42 ns | 8.50 ns | 8.50 ns | ss_cold |
| comparator_resolution_2mv (stretch) | at most 488 ns | 3.81 ns | 10.23 ns | | ss_cold |
| comparator_offset, untrimmed sigma of 30 samples (reported) | none | 2.28 / 2.60 mV | 3.45 / 3.53 mV | | ss_cold, -40 / 85 C |
| nonoverlap, least gap between clock lines that meet at a plate | at least 0.5 ns | 1.31 ns | 2.22 ns | 2.22 ns | ff_hot |
| plate_settling (own), plate error before its gate opens, 45 and 55 % duty | at most 0.3 mV | 0.079 mV | 0.097 mV | | schematic ff_hot 45 %, extracted ff_hot 55 % |
| input_linearity (own), input charge after the gates open against a straight line, 0.21 to 1.29 V, 45 and 55 % duty | at most 0.35 mV | 0.348 mV | 0.232 mV | | schematic ff_hot 55 %, extracted ss_cold 45 % |
| input_linearity_centred (own), the same over VDD/2 +- 0.54 V | at most 0.35 mV | 0.239 mV | 0.232 mV | | schematic tt 45 %, extracted ss_cold 45 % |
| r2_plate_coupling (own), sum of Cc(plate_r2, X)(X_P1A - X_P2)/VDD over every coupled net | at most 0.1 fF | 0 (no wiring) | 0.0858 fF | | tt, 0.3 VDD |
| p1e_return (own), P1E rises after P1 and P1_N end | at least 0.5 ns | 0.68 ns | 1.18 ns | | ff_hot |
| sndr, model at 1.5 V, worst of four dead-zone fractions | at least 52 dB | | 56.88 dB (model) | | ff_hot and ff_hot_low; 57.27 at tt, 57.77 at ss_cold |
| sndr_margin (own), the same | at least 55.5 dB | | 56.88 dB (model) | | ff_hot and ff_hot_low |
| sndr_stretch (stretch) | at least 58 dB | | 56.88 dB, missed (model) | | ff_hot and ff_hot_low |
| sndr_own_supply (own), the same at each corner's own supply | at least 52 dB | | 56.88 dB (model) | | ff_hot_low; 58.25 at tt (1.8 V), 58.59 at ff_hot (1.98 V) |
| sndr_quarter (own), 100 Hz in 750 Hz at 256 kHz, 1.5 V | at least 52 dB | | 55.80 dB (model) | | ff_hot and ff_hot_low; 57.20 at tt, 57.80 at ss_cold |
| density_quarter (own), density at 0.3 and 0.7 VDD at 256 kHz | at most 0.04 | | 0.0047 | | ff_hot_low alone, 0.3 VDD |
| power_quarter (own), VDD pin at 256 kHz | at most 1.2 uW | | 0.763 uW | | tt, 0.3 VDD, the lower of the two inputs run |
| nonoverlap_quarter and p1e_return_quarter (own), at 256 kHz | at least 0.5 ns | | 2.22 and 1.18 ns | | ff_hot |
| standby_power (own), VDD pin with CLK held low | at most 6 uW | | 0.129 uW (71 nA) | | ff_hot; 0.0007 uW at tt |
| model_agreement, model against the extracted leaves | at most 0.01 | | 0.0078 | | ff_hot, 0.7 VDD |
| decimator_bench, wrong, missing or early codes in Icarus around the model | 0 | | 0 of 600 | | tt |
| decimator_reset, unknown outputs after reset | 0 | | 0 | | tt |
| decimator_routing, violations after detailed routing | 0 | | 0 (stock flow) | | |
| decimator_setup, 5 % derate | at least 0 ns | | 471.7 ns (routed) | | ss, -40 C, 1.44 V |
| decimator_hold, 5 % derate | at least 0 ns | | 0.259 ns (routed) | | ff, -40 C, 1.95 V |

The sign-off verdicts are SIGNOFF PASS for psdm_core, psdm_comparator and psdm_clkgen, and
SIGNOFF OPEN for psdm, whose one failed row is the project's own power_lean: 3.07 uW at tt and
0.3 of VDD against 3.0 uW, after three recorded attempts, listed in signoff/pending. Every row of
the specification passes, with zero DRC errors in Magic's full rules and the kit's KLayout deck, an
LVS match for each drawn block, and the lef check of the core's LEF passed. Only SIGNOFF PASS is
signed off, so psdm stays open until power_lean is met. signoff/pending also lists plate_settling
at one crossing (ss_passives_low, a record outside CI), the
model's misses against the transistor sine record by its three-phase median, and the stretch SNDR.

The power work of this revision took the modulator from 3.65 to 3.07 uW at tt and 0.3 of VDD
(datasheet, Power). psdm_comparator now drives FB only from the decision in progress, its sense
amplifier is leaner, the clock generator's delay stages are long on one side only, and the loop
filter's R2 and P2 gates are lighter. The settling rows run at 45 and 55 % duty. The power rows
run at 0.3 and 0.7 of VDD only, and a lower input draws more, because the FB driver's share grows
with the fraction of periods in which DOUT is low.

The sndr rows are the model's. On the circuits before the power work the model was also held against the extracted leaves on the sndr
row's own sine, noiseless (`make sine`, `make sine-model`, the datasheet's SNDR section): by the
median of three phases it is within 0.19 dB at tt at 1.5 V and misses by 1.08 dB at ff_hot_low and
3.54 dB at tt at 1.8 V, each inside those phases' own range; over twelve phases it reads 0.64 to
0.75 dB under the transistors at all three points. The comparator's dead zone now resolves to
0.01 mV, the resolution of its ladder, at every corner.

The schematic, which carries no wire loads, now meets input_linearity at 0.348 mV (ff_hot, 55 %
duty) against 0.35 mV, where it read 0.355 mV before the loop filter's lighter gates, so that item
left signoff/pending. Its P1A at ff, 1.98 V and -40 C was not run again.

The whole of `.ci/run` took 1619 s on a clean clone of bde6e38 (188 CPU minutes): the spec check
of psdm.toml took 1326 s and its four faults 272 s, while the other three configurations shared
the cores at nice 3. The settling rows at both duties added four settling runs. On 7bcfd36 it had
taken 1644 s. On 01cac7a it had taken 1961 s, because the finer comparator runs of the
model's block runs cost about 13 s each and the agreement bench ran the density deck again at
every corner and input. The agreement bench now takes the density bench's finished run of the same
cells and corner in the same sign-off run, and runs the deck itself when there is none (design
notes). Every figure of psdm.toml and psdm_core.toml was the same in both runs.

More figures, from the whole sign-off run of revision cdc0782 and the records that name their revision, before the feedback gate went to half width, except where an item names bde6e38:

- The densities of the extracted leaves were 0.3008 and 0.6992 at tt, 0.3047 and 0.6992 at
  ss_cold, 0.2969 and 0.6992 at ff_hot, 0.2969 and 0.7031 at ff_hot_low, and 0.1016 and 0.9023 at
  ff_hot_low for density_rails. Those of the extracted core at tt were 0.3008 and 0.6992, with
  4.02 and 3.24 uW.
- The input gate is 2.3/0.2 with a 1.35/0.45 lvt PMOS. In the clocked check of the extracted
  leaves at ff_hot_low (`make leakage-check` on the circuit of revision 5f6ca74) it leaks 0.0029,
  0.145 and 0.806 nA into V1 at 0.8, 0.86 and 0.9 of VDD, 19, 5.8 and 5.2 times less than the
  gate before it, and within 3 % of the DC table that the model takes (design notes).
- Near the rails (`make rails`, revision 8c21796, every corner, extracted leaves) the density was
  within 0.0083 of VIN/VDD from 0.02 to 0.98 of VDD, so the ports promise that span (datasheet).
- The R2 plate steps by -8.1, -7.6, -3.4 and -4.0 mV at tt, ss_cold, ff_hot and ff_hot_low when
  its P1A gate opens (settling bench, extracted leaves).
- With 1 fF added from P1 to plate_r2 in the schematic (`make coupling-probe`, tt, revision
  7c4947f), the density moved by 4 and 6 of 256 at 0.3 and 0.7 VDD, where the design review expects
  about 5. With 1 fF added from DOUT to V2 in the extracted comparator, memory_mv read 0.162 mV with
  the ramps through 1 MOhm and 0.000 mV through 2 kOhm, at tt (doc/psdm_comparator.md).
- The planted faults were all caught in the run of bde6e38: feedback_from_dout failed
  density_typical (0.70), p1a_beside_r2_plate failed r2_plate_coupling (0.84 fF) while LVS still
  matched, integrators_18_bits failed decimator_bench (312), and short_input_pmos failed
  sndr_margin at 53.41 dB at ff_hot and ff_hot_low.
- The agreement bench, in the run of bde6e38, printed a gap of 0 at seven of the eight points and
  0.0078 at ff_hot and 0.7 VDD, and the triangular weighting 0 to 0.0006. The model followed the
  transistors' first 20 to 50 decisions except at ss_cold 0.3 VDD (5) and ff_hot 0.7 VDD (2).

## Mismatch and crossings

The density under mismatch ran at tt on the extracted leaves, 10 fixed-seed samples at each input
(`make mismatch`, records/mismatch.toml). With the leaner comparator (revision b292299, the other
leaves of e11fdea) the worst distance was 0.0109 and the standard deviation 0.0045 and 0.0046. On
the circuits of revision cdc0782 the worst distance
from VIN/VDD was 0.0109 (0.7 VDD, sample 2), against 0.02, and the density's standard deviation was
0.0041 at 0.3 VDD and 0.0051 at 0.7 VDD. With the input gate before it (revision a442a03) the same
record gave 0.0086, 0.0037 and 0.0032. An offset Vos moves the density by 2 Vos/VDD, so the
comparator's extracted offset sigma, 2.3 mV then and 3.5 mV now, stands for about 0.0026 and 0.0039 of it at 1.8 V, and the rest of the
spread is the window's end term of up to about 0.007.

Each block's shortest bench also ran at the crossings of the specified ranges, on the schematics
and on the extracted leaves (doc/crossings.md). On the leaves of 2bc0d4b (`make crossings-extracted`)
every figure met its bound except plate_settling at ss_passives_low and 45 % duty, 0.626 mV against
0.3 mV, after a decision of 146 ns that the noiseless loop made with V2 almost on the trip point
(signoff/pending). P1A was 41.4 to 117.3 ns. The schematic of psdm_clkgen, which has no wire loads,
gave P1A 37.3 ns at ff, 1.98 V and -40 C before the power work, and was not run at the crossings
again.

## Ports of psdm_core

| Port | Direction | Description |
|---|---|---|
| VIN | input | 0.02 to 0.98 of VDD, where the density holds within 0.04 at every corner (`make rails`), source resistance up to 10 kOhm |
| VREF | input | VDD/2, 50 kOhm Thevenin, decoupled with 10 pF |
| CLK | input | 1.024 MHz, duty 45 to 55 % |
| DOUT | output | bitstream, ones density VIN/VDD, changes only inside P1B |
| DOUTB | output | complement of DOUT |
| VDD, VSS | supply | 1.5 to 1.98 V, -40 to 85 C |

## Modes

| Mode | CLK | Band | Code | Power at tt, 1.8 V, 0.3 of VDD | SNDR, worst corner at 1.5 V | Run |
|---|---|---|---|---|---|---|
| full rate | 1.024 MHz | 3 kHz | 16 kS/s | 3.07 uW (extracted leaves) | 56.88 dB (model) | sign-off run of bde6e38 |
| quarter rate | 256 kHz | 750 Hz | 4 kS/s | 0.76 uW (extracted leaves) | 55.80 dB (model) | sign-off run of bde6e38 |
| standby | held low | | | 0.0007 uW (extracted leaves) | | sign-off run of bde6e38 |

The specification's rows, 52 dB among them, are the full-rate mode's. The quarter-rate and standby
rows are the project's own. After a stop the chip must reset psdm_sinc3 (Integration below).

## Integration

psdm_core is a block of 243.9 x 120.03 um. `make layout` writes its LEF abstract,
build/layout/psdm_core.lef (CLASS BLOCK, obstructions over everything but the pins, wells tied
inside), and a blackbox module with its power pins, build/layout/psdm_core_blackbox.v, both from
the drawn core. Neither is committed. signoff's lef check runs on the LEF in psdm_core.toml. The
pins below are those of the LEF of revision bde6e38. The redrawn clock generator moved VDD, VSS, CLK
and VREF by 0.1 to 2.3 um from where they stood before the power work.

| Pin | Direction | Layer | Where, um from the lower left corner | Edge |
|---|---|---|---|---|
| VIN | input | met2 | x 0 to 94.18, y 43.15 to 43.65 | west |
| VREF | input | met2 | x 228.62 to 243.9, y 24.70 to 25.00 | east |
| CLK | input | met2 | x 92.81 to 93.09, y 0 to 14.72 | south |
| DOUT | output | met3 | x 178.15 to 178.45, y 0 to 9.25 | south |
| DOUTB | output | met3 | x 176.95 to 177.25, y 0 to 9.95 | south |
| VDD | power | met3 | x 68.29 to 68.81, y 0 to 28.95 | south |
| VSS | ground | met4 | x 79.40 to 80.00, y 0 to 30.05 | south |

- The supply is 1.5 to 1.98 V, and VDD and VSS carry a few microamperes. The modulator is
  ratiometric, so VIN should come from a bridge or divider on the same VDD, through at most
  10 kOhm. The density holds for a steady or slowly sagging supply, not through a fast droop
  (datasheet, Operating conditions).
- VREF must be VDD/2 from a source of at most 50 kOhm Thevenin, decoupled with 10 pF to VSS.
- CLK is rail to rail at 1.024 MHz or 256 kHz, with a duty of 45 to 55 %. DOUT changes only
  inside P1B, so psdm_sinc3 captures it on the rising CLK edge.
- CLK may be held low for standby. psdm_sinc3 must then be held in reset while CLK is stopped and
  through at least the first rising edge after it resumes, and its first valid code, 256 edges
  after the last edge that samples reset high, holds only decisions taken after the resume.
- C1, C2 and the units need no reset at power-up. The density settles within 371 periods of empty
  capacitors (datasheet).

## Running it

The project needs the machine's own tools: `signoff` (the sign-off command), ngspice, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and
the SKY130 PDK under PDK_ROOT. numpy, scipy and pytest go into build/venv, which `make` and
`.ci/run` make when it is missing, and `make plots` adds matplotlib.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the layout and runs the density bench at tt at both inputs |
| `make test` | the project's tests and the four sign-off configurations side by side, as CI runs them |
| `make sim BENCH=comparator CORNER=ss_cold` | one bench at one corner while designing |
| `make layout`, `make picture` | the layout, the core's LEF and its blackbox module into build/layout, and doc/psdm_core.png from the layout |
| `make schematic` | the benches of psdm.toml on the schematics, for the schematic column |
| `make crossings`, `make crossings-extracted`, `make mismatch`, `make rails`, `make quarter-rate`, `make power-split`, `make resume`, `make startup`, `make leakage-check`, `make coupling-probe` | the records outside CI |
| `make sine`, `make sine-model SINE_NAME=...` | the extracted leaves, noiseless, on the sndr row's sine at tt and ff_hot_low at 1.5 V and at tt at 1.8 V (about two CPU-hours each, side by side), then the model on the same record and doc/sine_record.md, the table of both |
| `make plots RUNS=... RUN_NAME=...` | the datasheet's plots and error budget from the spec folder of a whole run of psdm.toml |
| `bash .ci/run` | CI: installs what it uses, then `make test`, and prints `signoff/pending` |

The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which CI accepts and prints.
## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells psdm_loopfilter, psdm_comparator and psdm_clkgen, edited in xschem (first placed with a one-off script that is not kept) |
| `spice/psdm_core.spice` | the three leaves joined, the schematic of the drawn core |
| `layout/psdm.tcl` | the Magic script that runs the four cell scripts and writes the GDS |
| `layout/psdm_loopfilter.tcl`, `psdm_comparator.tcl`, `psdm_clkgen.tcl`, `psdm_core.tcl` | one drawing script a cell, each with its own helpers |
| `layout/picture.py` | renders doc/psdm_core.png from the core's GDS |
| `layout/psdm_core_lef.tcl`, `layout/blackbox.py` | the Magic script that writes the core's LEF, and the script that writes the blackbox module from the LEF's pins |
| `benches/` | the ngspice decks (density with its Python post-processing and a deck for the flat core, comparator with the decks of the model's comparator runs, clockgen, settling, standby, and the resume, start-up and transistor sine records with their post-processing and the Icarus bench that plays the resume's decisions into psdm_sinc3) and the coupling sum; the clocked leakage check (leakage.py); the power split (power_split.py) |
| `model/` | the real-number model (psdm_model.sv) with its testbench, the block runs that make its parameters (blocks.py, comparator_runs.py), the model and agreement benches, the SNDR measurement (spectrum.py), and the model's run on the transistor sine record with the script that writes doc/sine_record.md (sine_model.py, sine_compare.py) |
| `rtl/` | the decimator (psdm_sinc3.sv) with its two benches and the script that runs them |
| `flow/` | the stock OpenROAD flow's configuration and the script that runs it and times the routed block |
| `signoff/` | the locked limits, the four sign-off configurations and the pending list |
| `records/` | the configurations of the crossings, mismatch, rails, quarter-rate, resume, start-up, leakage, coupling, transistor sine and power split records, outside CI |
| `tests/` | tests of the measurements (density, coupling, spectrum, comparator runs, model benches, leakage check, decimator bench), their made-up inputs in tests/cases/, and the planted faults |
| `doc/datasheet.md` | the datasheet, with doc/plots.py and doc/budget.py, which draw its plots and write doc/error_budget.md and doc/sndr_amplitude.md |
| `doc/design_review.rst` | the reviews of the plan, the first cut and the built design, each case with the run that covers it |
| `doc/design_notes.md` | each design failure met while building, with cause and fix |
| `doc/crossings.md` | the crossing runs |
| `doc/psdm_loopfilter.md`, `doc/psdm_comparator.md`, `doc/psdm_clkgen.md` | block notes |

The planted faults are patches that signoff applies to a copy. feedback_from_dout connects the
feedback plate to DOUT instead of FB and must fail density_typical. p1a_beside_r2_plate draws a
second P1A strap of the R2 dump switch under the R2 plate's track, which LVS cannot see, and must
fail r2_plate_coupling. short_input_pmos draws and netlists the PMOS of the input units' P2 gate at
0.35 um instead of 1 um, whose leakage the block runs carry into the model, and must fail
sndr_margin.
integrators_18_bits declares the decimator's integrators one bit short and must fail
decimator_bench.
