# tittle datasheet

tittle is a second-order passive switched-capacitor sigma-delta modulator for SKY130, with a sinc3
decimator. Its loop filter holds no amplifier: three transmission-gate switched-capacitor resistors
and two MIM capacitors, closed by a clocked sense-amplifier comparator. It turns a slow sensor
voltage into a 1-bit stream at 1.024 MHz and a 19-bit code at 16 kS/s, ratiometric to its 1.5 to
1.98 V supply, at about 4 uW. It is meant for battery-powered sensor chips whose front end keeps
converting as the cell sags.

Every figure below names its source: the real-number model (psdm_model), the schematic, the
extracted leaves (each leaf from its own extraction, joined by spice/psdm_core.spice), or the
extracted whole modulator (psdm_core, drawn and extracted flat). Unless a figure names another
run, it comes from the whole sign-off run of `.ci/run` on a clean clone of revision fbb000f.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| VIN | psdm_core | input | 0 to VDD, single-ended, source resistance up to 10 kOhm |
| VREF | psdm_core | input | VDD/2 from the chip, 50 kOhm Thevenin, decoupled with 10 pF |
| CLK | psdm_core, psdm_sinc3 | input | 1.024 MHz, duty 45 to 55 %, rail to rail |
| DOUT | psdm_core | output | bitstream, ones density VIN/VDD; changes only inside P1B, about 55 to 130 ns after the rising CLK edge (extracted) |
| DOUTB | psdm_core | output | complement of DOUT |
| VDD, VSS | psdm_core | supply | 1.5 to 1.98 V |
| reset | psdm_sinc3 | input | synchronous, active high |
| dout | psdm_sinc3 | input | DOUT, captured on the rising CLK edge |
| code[18:0] | psdm_sinc3 | output | unsigned, full scale 2^18 (VIN = VDD), droop not corrected |
| valid | psdm_sinc3 | output | one CLK period wide, once every 64 periods |

The chip's DSP corrects the sinc3 droop. DOUT and DOUTB may each carry 20 fF.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.5 to 1.98 V |
| Temperature | -40 to 85 C |
| Process | tt, ss and ff of the SKY130 models, with the resistor and capacitor corners |
| Clock | 1.024 MHz, 45 to 55 % duty, 2 ns edges through 1 kOhm in the benches |
| Input | 0 to VDD through up to 10 kOhm |
| Signal band | DC to 3 kHz |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, resistors and capacitors high),
ff_hot (1.98 V, 85 C, low) and ff_hot_low (1.5 V, 85 C, low).

## Performance

| Row | Specification | Figure | Worst corner | Source |
|---|---|---|---|---|
| density_typical, ones density less VIN/VDD at 0.3 and 0.7 VDD | at most 0.02 | 0.0008 | tt, both inputs | extracted leaves |
| density_typical on the drawn modulator | at most 0.02 | 0.0047 | tt, 0.3 VDD | extracted whole modulator |
| density_corners, the same at every corner | at most 0.04 | 0.0047 | ss_cold, 0.3 VDD | extracted leaves |
| power, VDD pin, decimator excluded | at most 6 uW | 3.83 uW | tt, 0.3 VDD | extracted leaves |
| power on the drawn modulator | at most 6 uW | 4.02 uW | tt, 0.3 VDD | extracted whole modulator |
| comparator_resolution, 5 mV either side of each sample's trip point, 30 samples at each temperature | at most 488 ns | 9.64 ns | ss_cold, -40 C | extracted leaves and extracted comparator |
| comparator_resolution_2mv (stretch) | at most 488 ns | 11.43 ns | ss_cold, -40 C | extracted leaves |
| comparator_offset, untrimmed sigma (reported) | none | 2.30 mV at -40 C, 2.38 mV at 85 C | ss_cold | extracted leaves |
| nonoverlap, least gap between lines that meet at a plate | at least 0.5 ns | 3.08 ns | ff_hot | extracted leaves and extracted clock generator |
| sndr, 0.54 V at 400 Hz in 3 kHz, 1.5 V | at least 52 dB | 53.84 dB (57.02 at tt, 56.95 at ss_cold) | ff_hot and ff_hot_low | model, parameters from the extracted leaves |
| sndr_stretch (stretch) | at least 58 dB | 53.84 dB, missed | ff_hot and ff_hot_low | model |
| model_agreement, model against transistors at 0.3 and 0.7 VDD | at most 0.01 | 0.0078 | tt 0.7 VDD and ff_hot_low 0.7 VDD | model and extracted leaves |
| decimator_bench, wrong, missing or extra codes | 0 | 0 of 600 codes | tt | Icarus around the model |
| decimator_reset, unknown outputs after reset | 0 | 0 | tt | Icarus |
| decimator_routing | 0 | 0 | | stock flow, sky130hd |
| decimator_setup, 5 % derate | at least 0 ns | 471.5 ns | ss, -40 C, 1.44 V | OpenSTA on the routed block |
| decimator_hold, 5 % derate | at least 0 ns | 0.258 ns | ff, -40 C, 1.95 V | OpenSTA on the routed block |
| plate_settling (own row) | at most 0.3 mV | 0.109 mV | ss_cold | extracted leaves |
| input_linearity (own row) | at most 0.35 mV | 0.365 mV, missed | ff_hot | extracted leaves |
| r2_plate_coupling (own row) | at most 0.1 fF | 0.0003 fF | tt | extracted loop filter |
| p1e_return (own row) | at least 0.5 ns | 2.02 ns | ff_hot | extracted leaves |

The sndr row takes the worst of four runs at 1, 0.5, 0.25 and 0 of the comparator's measured dead
zone, from 64000 periods after 2000 with a Hann window and fixed seeds. At 1.5 V ff_hot and
ff_hot_low are the same corner. input_linearity is missed at ff_hot after seven recorded attempts
and stands in `signoff/pending`. The 58 dB stretch figure is missed at every corner (53.8 to
57.0 dB), mainly through the open gates' leakage at 85 C and the loop's own quantisation noise.

The agreement bench prints more than its row. The model followed the transistors' first 10 to 26
decisions at tt, ss_cold and ff_hot, but differed from the first decision at ff_hot_low, where the
comparator's trip is within 0.1 mV of V2 at the start. The triangular weighting of the same 256
decisions gave gaps of 0.0002 to 0.0044, and where the plain count differed by 2 of 256 (tt and
ff_hot_low at 0.7 VDD), the change of C1's charge across the window differed by 0.0068 and 0.0052
between model and transistors, so those gaps come from the window's ends (design review, L3).

## Error budget

The in-band error of the model at 1.5 V, 0.54 V at 400 Hz, split by term. Each term is switched on
alone over the ideal loop, which has the nominal capacitor ratios, the kT/C noise of every sampling
event and no other effect, and its error is the root of the difference of squares against that
loop's. Without the noise the ideal loop falls into idle tones, and any term that dithers it then
seems to cost more than its own power. kT/C itself is worked out from the input and feedback
units' capacitance, as white noise over half the clock. Each figure is the mean power of three
seeds. The table is written by doc/budget.py from the parameters of the sndr runs of the whole
sign-off run of revision fbb000f. The comparator's dead zone runs at its measured value here, while
the sndr row takes the worst of four fractions of it.

| Term, mV rms at the input (dB for the term alone) | ff_hot_low, ff_hot | ss_cold | tt |
|---|---|---|---|
| quantisation of the ideal loop with kT/C noise | 0.506 (57.6) | 0.427 (59.0) | 0.480 (58.0) |
| kT/C of the input and feedback units, worked out | 0.008 (93.8) | 0.006 (96.7) | 0.007 (95.1) |
| comparator dead zone, hysteresis, trip and VREF | 0.236 (64.2) | 0.425 (59.1) | 0.314 (61.7) |
| comparator noise (estimate) | 0.128 (69.5) | 0.197 (65.8) | 0.103 (71.4) |
| leakage | 0.492 (57.8) | 0.000 (inf) | 0.153 (67.9) |
| capacitor ratio | 0.078 (73.7) | 0.154 (67.9) | 0.000 (inf) |
| plates after their gates open | 0.207 (65.3) | 0.157 (67.7) | 0.000 (inf) |
| coupled charge (L1, L2) | 0.000 (inf) | 0.000 (inf) | 0.000 (inf) |
| root sum of squares | 0.787 (53.7) | 0.671 (55.1) | 0.603 (56.0) |
| whole model, mean of three seeds | 0.658 (55.3) | 0.532 (57.1) | 0.558 (56.7) |

The terms do not add exactly, because each changes the loop's idle pattern as well as adding its
own power, and a term under about 0.1 mV is within the scatter of three records (the table prints 0
where its difference of squares came out negative). kT/C is small because ten units sample the input
and the feedback, well inside the 0.05 mV that we budgeted for it. Leakage is the largest term at
85 C, and the comparator's static terms at ss_cold.

## Untrimmed DC offset

The comparator's offset under mismatch is the comparator_offset figure: a sigma of 2.30 mV at -40 C and 2.38 mV at 85 C over 30
fixed-seed samples at ss_cold, -40 and 85 C, extracted. An offset Vos moves the ones density by
2 Vos/VDD, so at 1.5 V one sigma stands for 0.0032 of the density (4.8 mV referred to
the input), and three sigma for 0.0095, within the 0.02 of density_typical.

The density run with mismatch (`make mismatch`, records/mismatch.toml, 10 samples at each input, tt,
extracted leaves, revision a442a03, whose leaves are unchanged since) gave a worst distance from
VIN/VDD of 0.0086 and a standard deviation of 0.0037 at 0.3 VDD and 0.0032 at 0.7 VDD. That spread
also holds the window's end term of up to about 0.007, so it is wider than the offset alone gives.

## Curves

![Model output spectrum](model_spectrum.png)

The output of the model at the worst corner, ff_hot_low at 1.5 V, for the sndr row's sine, at the dead-zone fraction that gave the lowest SNDR. The shaped noise rises above the 3 kHz band (dashed) to a peak near 150 kHz. The bins run from DC to half the clock, 16 Hz apart, on a Hann window.

![SNDR against input amplitude](model_sndr_amplitude.png)

SNDR against the sine's amplitude at the same corner, 0 dB being 0.54 V. It peaks at -3 dB (0.38 V, 56.5 dB) and falls fast above 0.54 V, where the loop nears its overload at about 0.6 VDD peak to peak.

![Density error against VIN](model_density.png)

Ones density over the specification's window (64 periods discarded, 256 counted) against VIN, from the noiseless model at tt and 1.8 V, with the parameters of the agreement run at tt and 0.3 VDD, and the two density runs of the extracted leaves at tt. The scatter of about 0.005 is the window's end term.

![The drawn modulator core](psdm_core.png)

The drawn core is 243.9 x 120.0 um (29275 um2). The plots are drawn by doc/plots.py (`make plots`)
from the runs of the whole sign-off run of revision fbb000f, and the layout picture by layout/picture.py (`make picture`).

## Decimator

psdm_sinc3 is a third-order CIC with R = 64 and 19-bit registers that wrap, so its combs recover
the exact sum. A code is the sum of 190 captured decisions weighted by the sinc3 response, whose
weights add up to 2^18, and comes with a one-period `valid` pulse once every 64 periods. The
decimator bench checks each code against that sum, worked out in the bench from the same bits.

| Figure | Result | Source |
|---|---|---|
| decimator_bench, codes against the bench's own sum over the same bits | 0 failures in 600 codes | Icarus around psdm_model, tt |
| decimator_reset, unknown outputs after reset from an unknown state | 0 | Icarus, tt |
| decimator_routing, violations after detailed routing | 0 | stock flow, sky130hd |
| decimator_setup, setup slack at ss, -40 C, 1.44 V, 5 % derate | 471.5 ns | OpenSTA on the routed block |
| decimator_hold, hold slack at ff, -40 C, 1.95 V, 5 % derate | 0.258 ns | OpenSTA on the routed block |

Synthesis gives 837 cells, and the routed block holds 9547 um2 of cells at 47 % utilisation
(the flow bench's reports in the same run).
