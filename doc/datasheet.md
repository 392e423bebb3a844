# tittle datasheet

tittle is a second-order passive switched-capacitor sigma-delta modulator for SKY130, with a sinc3
decimator. Its loop filter holds no amplifier: three transmission-gate switched-capacitor resistors
and two MIM capacitors, closed by a clocked sense-amplifier comparator. It turns a slow sensor
voltage into a 1-bit stream at 1.024 MHz and a 19-bit code at 16 kS/s, ratiometric to its 1.5 to
1.98 V supply, at about 3 uW with VIN at 0.3 of VDD. It is meant for battery-powered sensor chips
whose front end keeps converting as the cell slowly sags.

Every figure below names its source: the real-number model (psdm_model), the schematic, the
extracted leaves (each leaf from its own extraction, joined by spice/psdm_core.spice), or the
extracted whole modulator (psdm_core, drawn and extracted flat). Unless a figure names another
run, it comes from the whole sign-off run of `.ci/run` on a clean clone of revision bde6e38, whose
circuits are those of 2bc0d4b, and later revisions change only documents. The error budget, the plots and the amplitude table come
from the model runs of the same sign-off run (`make plots`). The
rails and the mismatch record come from runs of revision cdc0782, before the feedback gate went to
half width, and say so.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| VIN | psdm_core | input | 0.02 to 0.98 of VDD with the ones density within 0.04 of VIN/VDD at every corner (make rails), single-ended, source resistance up to 10 kOhm |
| VREF | psdm_core | input | VDD/2 from the chip, 50 kOhm Thevenin, decoupled with 10 pF |
| CLK | psdm_core, psdm_sinc3 | input | 1.024 MHz or 256 kHz, duty 45 to 55 %, rail to rail, may be held low (Modes) |
| DOUT | psdm_core | output | bitstream, ones density VIN/VDD; changes only inside P1B, after P1A ends and before the falling CLK edge |
| DOUTB | psdm_core | output | complement of DOUT |
| VDD, VSS | psdm_core | supply | 1.5 to 1.98 V |
| reset | psdm_sinc3 | input | synchronous, active high; held while CLK is stopped and through the first rising edge after it resumes |
| dout | psdm_sinc3 | input | DOUT, captured on the rising CLK edge |
| code[18:0] | psdm_sinc3 | output | unsigned, full scale 2^18 (VIN = VDD), droop not corrected |
| valid | psdm_sinc3 | output | one CLK period wide, once every 64 periods, first on the 256th rising CLK edge after the last edge that samples reset high |

The chip's DSP corrects the sinc3 droop. DOUT and DOUTB may each carry 20 fF.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.5 to 1.98 V, steady or slowly sagging |
| Temperature | -40 to 85 C |
| Process | tt, ss and ff of the SKY130 models, with the resistor and capacitor corners |
| Clock | 1.024 MHz, or 256 kHz in the quarter-rate mode, 45 to 55 % duty, 2 ns edges through 1 kOhm in the benches, or held low for standby |
| Input | 0.02 to 0.98 of VDD through up to 10 kOhm, the span that the rails record holds |
| Signal band | DC to 3 kHz, or to 750 Hz at 256 kHz |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -40 C, resistors and capacitors high),
ff_hot (1.98 V, 85 C, low) and ff_hot_low (1.5 V, 85 C, low).

The density figures hold for a steady or slowly sagging supply. While VDD falls, V2 follows VREF
only through the R2 plate, so the density moves away from VIN/VDD in proportion to the rate of the
fall, past the 0.04 of density_corners for a fast droop. A droop under a load burst can therefore
move the codes that span it. The response to supply steps and ripple has not been recorded.

## Performance

| Row | Specification | Figure | Worst corner | Source |
|---|---|---|---|---|
| density_typical, ones density less VIN/VDD at 0.3 and 0.7 VDD | at most 0.02 | 0.0031 | tt, both inputs | extracted leaves |
| density_typical on the drawn modulator | at most 0.02 | 0.0031 | tt, 0.3 VDD | extracted whole modulator |
| density_corners, the same at every corner | at most 0.04 | 0.0047 | ff_hot, 0.7 VDD | extracted leaves |
| density_rails (own row), the same at 0.1 and 0.9 VDD | at most 0.04 | 0.0023 | ff_hot_low alone, both inputs | extracted leaves |
| power, VDD pin, decimator excluded | at most 6 uW | 3.07 uW | tt, 0.3 VDD, the lower of the two inputs run | extracted leaves |
| power_lean (own row) | at most 3.0 uW | 3.07 uW, missed (signoff/pending) | tt, 0.3 VDD, the lower of the two inputs run | extracted leaves |
| power on the drawn modulator | at most 6 uW | 3.26 uW | tt, 0.3 VDD, the lower of the two inputs run | extracted whole modulator |
| comparator_resolution, 5 mV either side of each sample's trip point, 30 samples at each temperature | at most 488 ns | 8.50 ns | ss_cold, -40 C | extracted leaves and extracted comparator |
| comparator_resolution_2mv (stretch) | at most 488 ns | 10.23 ns | ss_cold, -40 C | extracted leaves |
| comparator_offset, untrimmed sigma (reported) | none | 3.45 mV at -40 C, 3.53 mV at 85 C | ss_cold | extracted leaves |
| nonoverlap, least gap between lines that meet at a plate | at least 0.5 ns | 2.22 ns | ff_hot | extracted leaves and extracted clock generator |
| sndr, 0.54 V at 400 Hz in 3 kHz, 1.5 V | at least 52 dB | 56.88 dB (57.27 at tt, 57.77 at ss_cold) | ff_hot and ff_hot_low | model, parameters from the extracted leaves |
| sndr_own_supply (own row), the same at each corner's own supply | at least 52 dB | 56.88 dB (58.25 at tt, 1.8 V; 58.59 at ff_hot, 1.98 V) | ff_hot_low | model |
| sndr_quarter (own row), 100 Hz in 750 Hz, 256 kHz clock, 1.5 V | at least 52 dB | 55.80 dB (57.20 at tt, 57.80 at ss_cold) | ff_hot and ff_hot_low | model |
| sndr_margin (own row), the same | at least 55.5 dB | 56.88 dB | ff_hot and ff_hot_low | model |
| sndr_stretch (stretch) | at least 58 dB | 56.88 dB, missed | ff_hot and ff_hot_low | model |
| model_agreement, model against transistors at 0.3 and 0.7 VDD | at most 0.01 | 0.0078 | ff_hot, 0.7 VDD | model and extracted leaves |
| decimator_bench, wrong, missing or early codes | 0 | 0 of 600 codes | tt | Icarus around the model |
| decimator_reset, unknown outputs after reset | 0 | 0 in 268 cycles | tt | Icarus |
| decimator_routing | 0 | 0 | | stock flow, sky130hd |
| decimator_setup, 5 % derate | at least 0 ns | 471.7 ns | ss, -40 C, 1.44 V | OpenSTA on the routed block |
| decimator_hold, 5 % derate | at least 0 ns | 0.259 ns | ff, -40 C, 1.95 V | OpenSTA on the routed block |
| plate_settling (own row), 45 and 55 % duty | at most 0.3 mV | 0.097 mV (0.061 mV at ss_cold) | ff_hot, 55 % | extracted leaves |
| input_linearity (own row), 45 and 55 % duty | at most 0.35 mV | 0.232 mV | ss_cold, 45 % | extracted leaves |
| input_linearity_centred (own row), over VDD/2 +- 0.54 V | at most 0.35 mV | 0.232 mV (0.163 at ff_hot) | ss_cold, 45 % | extracted leaves |
| density_quarter, power_quarter, nonoverlap_quarter, p1e_return_quarter (own rows) | 0.04, 1.2 uW, 0.5 ns, 0.5 ns | 0.0047, 0.763 uW, 2.22 ns, 1.18 ns | ff_hot_low, tt at 0.3 VDD (the lower input run), ff_hot, ff_hot | extracted leaves |
| standby_power (own row), CLK held low | at most 6 uW | 0.129 uW | ff_hot | extracted leaves |
| r2_plate_coupling (own row), every net coupled to plate_r2, the input plate at 0.3 and 0.7 VDD | at most 0.1 fF | 0.0859 fF | tt, 0.3 VDD | extracted loop filter |
| p1e_return (own row) | at least 0.5 ns | 1.18 ns | ff_hot | extracted leaves |

The sndr row takes the worst of four runs at 1, 0.5, 0.25 and 0 of the comparator's measured dead
zone, from 64000 periods after 2000 with a Hann window and fixed seeds. At 1.5 V ff_hot and
ff_hot_low are the same corner. The rows marked own are the project's, beside the specification's.
sndr_margin holds the same figure at 55.5 dB, which leaves at most about 2 dB to the circuit over
the ideal loop at any corner. The 58 dB stretch figure is missed at every corner (56.88 to 57.77 dB),
and the ideal loop with kT/C noise gives only 57.3 to 58.8 dB (error budget).

The agreement bench prints more than its row. The model followed the transistors' first 20 to
50 decisions at every corner and input except ss_cold at 0.3 VDD (5) and ff_hot at 0.7 VDD (2). The
triangular weighting of the same 256 decisions gave gaps of 0 to 0.0006, so where the plain count
differed by 2 of 256 the gap comes from the window's ends (design review, L3). The agreement
bench takes the density bench's run of the same corner and input when the sign-off run holds it,
and says so.

## Power

The modulator draws 3.068 uW at tt, 1.8 V with VIN at 0.3 of VDD and 2.298 uW at 0.7 of VDD,
decimator excluded (power row, extracted leaves). The split by supply comes from the power split
record (`make power-split`, revision 2bc0d4b), which runs the density bench's deck with each leaf,
the FB driver and the nine phase-line drivers on their own sources:

| Part | 0.3 of VDD | 0.7 of VDD |
|---|---|---|
| FB driver, which charges the feedback plate | 1.369 uW | 0.596 uW |
| psdm_comparator, its own nodes | 0.419 uW | 0.423 uW |
| psdm_clkgen, its own nodes | 0.923 uW | 0.922 uW |
| phase-line drivers, into the switch gates and lines | 0.357 uW | 0.358 uW |
| psdm_loopfilter (wells) | under 0.001 uW | under 0.001 uW |
| total | 3.068 uW | 2.298 uW |

The feedback plate's own charge is the floor. The FB driver lifts the 1.10 pF plate from V1 to VDD
whenever DOUT is low, which is 1.28 uW at 0.3 of VDD and 0.55 uW at 0.7. The rest is the
comparator's and the clock generator's switching, which do not scale with VIN. The power rows are
run at 0.3 and 0.7 of VDD only. A lower input draws more, because the FB driver's share grows with
the fraction of periods in which DOUT is low, so the figures at 0.3 of VDD are not a bound for lower
inputs. The project's own row holds the power at 3.0 uW, and it is missed by 0.07 uW at 0.3 of VDD
after three recorded attempts (signoff/pending). Before the power work (circuits of e11fdea) the
same record gave 3.646 and 3.021 uW.

The Walden figure of merit, P / (2^ENOB x 2 BW) with ENOB = (SNDR - 1.76) / 6.02 and BW = 3 kHz, is
0.90 pJ per conversion step from the power at tt and 1.8 V (3.068 uW at 0.3 of VDD) and the SNDR
at the worst corner at 1.5 V (56.88 dB, model), both from the sign-off run named above. Before the
power work the same terms gave 1.15 pJ (3.65 uW, 56.20 dB).

## SNDR: the model and the transistors

The sndr rows are the model's, with noise, at the worst of four fractions of the comparator's
measured dead zone. The dead zone now resolves to the comparator ladder's smallest step, 0.01 mV,
at every corner, so the fractions scale a measured figure (until revision 537aba4 they scaled the
0.1 mV bound). The model is held against the transistors on the sndr row's own sine, noiseless on
both sides, because ngspice's devices make no noise in a transient: make sine runs the extracted
leaves for 7744 periods and make sine-model the model on the same record, both read by one
measurement (64 periods discarded, Hann window, 3 kHz band).

| Noiseless, 0.54 V at 400 Hz | Transistors (make sine, 3f10dba) | Model, median of three phases (make sine-model, c105c41) | Model, median of twelve phases |
|---|---|---|---|
| tt, 1.5 V | 62.06 dB, HD3 -65.30 dBc | 62.25 dB (59.87 to 63.11), -65.23 dBc | 61.35 dB, -64.62 dBc |
| ff_hot_low, 1.5 V | 61.42 dB, HD3 -66.51 dBc | 60.34 dB (60.06 to 61.50), -65.66 dBc | 60.68 dB, -65.86 dBc |
| tt, 1.8 V | 61.26 dB, HD3 -66.89 dBc | 64.80 dB (60.89 to 64.83), -70.87 dBc | 60.62 dB, -68.82 dBc |

Neither record holds a second harmonic over its floor. The model is within 1 dB of the transistors
by its three-phase median at tt at 1.5 V and misses by 1.08 and 3.54 dB at the other two points, each
inside the three phases' own range. No term was found that makes those differences: taking out any
group of terms moved that median by up to 2 dB either way. Over twelve phases the model reads 0.64
to 0.75 dB under the transistors at every point, so its sign-off figures are slightly pessimistic.
The two misses stand in signoff/pending, and the whole table, every fraction with its floor, is
the transistor sine record (doc/sine_record.md, written by model/sine_compare.py). Both records are of the
circuits before the power work and were not run again on the leaner leaves, whose sndr rows read
0.3 to 0.8 dB higher.

## Modes

The same circuit runs at two clock rates and stops cleanly with CLK held low. The specification's
limits, 52 dB among them, apply to the full-rate mode. The quarter-rate and standby modes are the
project's own, and their rows never ease a row of the specification.

| Mode | CLK | Band | Code from psdm_sinc3 | Power at tt, 1.8 V | SNDR, worst corner at 1.5 V | Source |
|---|---|---|---|---|---|---|
| full rate | 1.024 MHz | 3 kHz | 16 kS/s | 3.07 uW | 56.88 dB | power: extracted leaves; SNDR: model |
| quarter rate | 256 kHz | 750 Hz | 4 kS/s | 0.76 uW | 55.80 dB | power: extracted leaves; SNDR: model |
| standby | held low | | none | 0.0007 uW | | extracted leaves |

Each figure of the table comes from the whole sign-off run of the revision that this datasheet names
above. Power is the VDD pin's at 0.3 and 0.7 of VDD, the higher of the two, and a lower input draws
more (Power). The quarter-rate SNDR is for a 100 Hz, 0.54 V sine in 750 Hz, the same record and
window as the full-rate one with the tone on the same bin, and the model's clocked block runs (the
comparator's runs, the start charge, the settling sweep and P1A's length) are made at 256 kHz.

At 256 kHz each period leaks four times the charge into V1, and the density and power rows were
also recorded at every corner (`make quarter-rate`, records/quarter_rate.toml, on the leaves of revision 2bc0d4b, which the
sign-off run's leaves are):

| Corner | Density at 0.3 VDD (error) | Density at 0.7 VDD (error) | Power at 0.3 VDD | Power at 0.7 VDD |
|---|---|---|---|---|
| tt | 0.3008 (0.0008) | 0.7031 (0.0031) | 0.763 uW | 0.577 uW |
| ss_cold | 0.3008 (0.0008) | 0.6992 (0.0008) | 0.529 uW | 0.386 uW |
| ff_hot | 0.3008 (0.0008) | 0.7031 (0.0031) | 1.124 uW | 0.947 uW |
| ff_hot_low | 0.3047 (0.0047) | 0.7031 (0.0031) | 0.586 uW | 0.475 uW |

P1A lasts longer at 256 kHz, 53 to 128 ns on the extracted clock generator against 50 to 116 ns at
1.024 MHz (clockgen runs of the sign-off run), because the ramp's inner nodes discharge further in the longer P2. P1B still has about
1.8 us to settle the feedback plate.

With CLK held low the loop rests in P2, holds its charge and leaks. With FB left undriven in the reset
phase, the two held decisions now draw the same current: at both inputs it is 0.39 nA at tt and
71 nA (0.129 uW) at ff_hot, averaged 100 to 200 us after the last falling edge (standby_power). On
the circuits before the power work it was 0.38 and 0.70 nA at tt and 61 and 114 nA at ff_hot, with
DOUT held low and high (whole sign-off run of revision 7bcfd36).

## Start-up and resume

A chip that powers up starts the loop with C1, C2 and the unit plates empty. From all of them at
VSS, with VREF at mid-supply, every 256-period ones density that begins at period 115 or later is
within 0.02 of VIN/VDD at 0.3 of VDD, and from period 73 at 0.7 of VDD, at tt and at ss_cold alike
(`make startup`, records/startup.toml, extracted leaves of revision 3a55b80, before the power work,
not run again on the leaner leaves). The first
such window ends 371 periods, 362 us, after CLK starts. The switched-capacitor time constants are
ratios of capacitors, so the corner hardly moves them.

When CLK stops, the input gates' off devices charge V1 toward VIN. The chip must hold psdm_sinc3
in reset while CLK is stopped and through at least the first rising edge after it resumes. The
first valid code then comes on the 256th rising edge after the last edge that samples reset high,
and holds only decisions taken after the resume. After a 1 ms stop at 0.9 of VDD at ff_hot_low,
V1 rose by 118 mV, the loop worked it off within about 32 periods, and the first valid code read
0.9028 of full scale, 0.0028 from VIN/VDD against the 0.02 that we hold it to. The next four codes
agree with it within 0.00014, so that is the loop's own DC error there (`make resume`,
records/resume.toml, extracted leaves of revision 3a55b80, before the power work and not run again
on the leaner leaves, decisions played into psdm_sinc3 in Icarus). Without the
reset at the resume, the first valid code after it spans the stop and reads 0.011 high. Longer
stops were not recorded.

## Error budget

The in-band error of the model at 1.5 V, 0.54 V at 400 Hz, split by term. Each term is switched on
alone over the ideal loop, which has the nominal capacitor ratios, the kT/C noise of every sampling
event and no other effect, and its error is the root of the difference of squares against that
loop's. Without the noise the ideal loop falls into idle tones, and any term that dithers it then
seems to cost more than its own power. kT/C itself is worked out from the input and feedback
units' capacitance, as white noise over half the clock. Each figure is the mean power of eight
seeds. The table is doc/error_budget.md, written by doc/budget.py from the parameters of the sndr
runs of the whole sign-off run of revision bde6e38. The comparator's dead zone runs at its measured
value here (0.01 mV, the resolution of its ladder), while the sndr row takes the worst of four
fractions of it.

| Term, mV rms at the input (dB for the term alone) | ff_hot_low, ff_hot | ss_cold | tt |
|---|---|---|---|
| quantisation of the ideal loop with kT/C noise | 0.524 (57.2) | 0.444 (58.7) | 0.476 (58.1) |
| kT/C of the input and feedback units, worked out | 0.008 (93.8) | 0.006 (96.7) | 0.007 (95.1) |
| comparator dead zone, hysteresis, trip and VREF | 0.182 (66.4) | 0.143 (68.5) | 0.184 (66.4) |
| comparator noise (estimate) | 0.196 (65.8) | 0.167 (67.2) | 0.185 (66.3) |
| leakage | 0.092 (72.4) | 0.000 (inf) | 0.113 (70.6) |
| capacitor ratio | 0.000 (inf) | 0.027 (82.9) | 0.000 (inf) |
| plates after their gates open | 0.073 (74.3) | 0.134 (69.1) | 0.142 (68.6) |
| coupled charge (L1, L2) | 0.000 (inf) | 0.000 (inf) | 0.000 (inf) |
| root sum of squares | 0.600 (56.1) | 0.514 (57.4) | 0.572 (56.5) |
| whole model, mean of 8 seeds | 0.554 (56.8) | 0.484 (57.9) | 0.526 (57.2) |

The terms do not add exactly, because each changes the loop's idle pattern as well as adding its
own power. The spread between seeds sets a floor under each term: leakage reads 0.113 mV at tt,
where the gates leak far under 0.1 nA, and a term under about 0.1 mV cannot be told from zero (the
table prints 0 where its difference of squares came out negative). kT/C is small because ten units
sample the input and the feedback, well inside the 0.05 mV that we budgeted for it.

Against the budget of revision 7bcfd36, before the power work, the comparator's noise estimate
fell from 0.208 to 0.196 mV at ff_hot_low and from 0.209 to 0.167 mV at ss_cold with the leaner
sense amplifier, and rose from 0.169 to 0.185 mV at tt. Its static term moved from 0.160 to 0.182 mV
at ff_hot_low and from 0.199 to 0.143 mV at ss_cold. The leakage term at 85 C stays at 0.092 mV,
inside the 0.15 mV we aimed at. The whole model reads 56.8, 57.9 and 57.2 dB against 56.7, 57.6 and
57.7 dB before, and the sndr rows, at the worst dead-zone fraction, gain 0.35 to 0.75 dB.

## Inputs near the rails

The off gates leak most with VIN near VDD at 85 C, so the ones density was also recorded near both
rails at every corner, on the extracted leaves, with the density rows' window (`make rails`,
records/rails.toml, on revision 8c21796, whose circuits and benches are those of the run above).
Each cell gives the density and, in parentheses, its distance from VIN/VDD. Every point is within
the 0.04 of density_corners, so the input range that holds is at least 0.02 to 0.98 of VDD. The
record did not go closer to the rails. The row density_rails holds 0.1 and 0.9 of VDD at
ff_hot_low in CI.

| Corner | 0.02 VDD | 0.05 VDD | 0.1 VDD | 0.9 VDD | 0.95 VDD | 0.98 VDD |
|---|---|---|---|---|---|---|
| tt | 0.0234 (0.0034) | 0.0547 (0.0047) | 0.1016 (0.0016) | 0.9023 (0.0023) | 0.9492 (0.0008) | 0.9805 (0.0005) |
| ss_cold | 0.0234 (0.0034) | 0.0508 (0.0008) | 0.0977 (0.0023) | 0.8984 (0.0016) | 0.9492 (0.0008) | 0.9805 (0.0005) |
| ff_hot | 0.0234 (0.0034) | 0.0508 (0.0008) | 0.0977 (0.0023) | 0.8984 (0.0016) | 0.9492 (0.0008) | 0.9844 (0.0044) |
| ff_hot_low | 0.0195 (0.0005) | 0.0508 (0.0008) | 0.1016 (0.0016) | 0.9023 (0.0023) | 0.9492 (0.0008) | 0.9883 (0.0083) |

The largest distance is 0.0083, at ff_hot_low and 0.98 VDD, about two decisions of the 256
counted.

## Untrimmed DC offset

The comparator's offset under mismatch is the comparator_offset figure: a sigma of 3.45 mV at -40 C and 3.53 mV at 85 C over 30
fixed-seed samples at ss_cold, -40 and 85 C, extracted. The leaner pair (7.2/0.9 against 7.2/1.8)
raised it from 2.30 and 2.38 mV. An offset Vos moves the ones density by 2 Vos/VDD, so at 1.5 V one
sigma stands for 0.0047 of the density, and three sigma for 0.014, within the 0.02 of
density_typical.

The density run with mismatch (`make mismatch`, records/mismatch.toml, 10 samples at each input, tt,
extracted leaves) gave 0.0109 at worst and a standard deviation of 0.0045 at 0.3 VDD and 0.0046 at
0.7 VDD with the leaner comparator (revision b292299, the other leaves of e11fdea). On the circuits
of revision cdc0782 it gave a worst distance from VIN/VDD of 0.0109
and a standard deviation of 0.0041 at 0.3 VDD and 0.0051 at 0.7 VDD. That spread also holds the
window's end term of up to about 0.007, so it is wider than the offset alone gives.

## Curves

![Model output spectrum](model_spectrum.png)

The output of the model at the worst corner, ff_hot_low at 1.5 V, for the sndr row's sine, at the dead-zone fraction that gave the lowest SNDR. The shaped noise rises above the 3 kHz band (dashed) to a peak near 150 kHz. The bins run from DC to half the clock, 16 Hz apart, on a Hann window.

![SNDR against input amplitude](model_sndr_amplitude.png)

SNDR against the sine's amplitude at the same corner, 0 dB being 0.54 V. The amplitude at which
SNDR peaks and the overload amplitude at every corner come from the same sweep, in
doc/sndr_amplitude.md (written by doc/plots.py):

| Corner | VDD | SNDR at 0.54 V | Peak SNDR | Amplitude at the peak | Overload amplitude |
|---|---|---|---|---|---|
| ff_hot_low, ff_hot | 1.5 V | 57.06 dB | 58.07 dB | 0.572 V (+0.5 dB) | 0.680 V (+2.0 dB) |
| ss_cold | 1.5 V | 58.48 dB | 60.33 dB | 0.606 V (+1.0 dB) | 0.691 V (+2.1 dB) |
| tt | 1.5 V | 57.20 dB | 59.15 dB | 0.606 V (+1.0 dB) | 0.701 V (+2.3 dB) |

Each corner's model ran a 400 Hz sine about VDD/2 at -12, -9, -6, -4, -3, -2, -1, 0, 0.5, 1, 1.5, 2, 2.5 dB re 0.54 V and at full scale (VDD/2), with the dead-zone fraction that gave its lowest SNDR and noise on (seed 1). The overload amplitude is the first amplitude above the peak at which the SNDR has fallen 6 dB below the peak, interpolated between sweep points. The input plate's charge error is fitted over 11 levels from 0 to VDD for these sweeps, where the SNDR rows fit it over VDD/2 +- 0.54 V.

![Density error against VIN](model_density.png)

Ones density over the specification's window (64 periods discarded, 256 counted) against VIN, from the noiseless model at tt and 1.8 V, with the parameters of the agreement run at tt and 0.3 VDD, and the two density runs of the extracted leaves at tt. The scatter of about 0.005 is the window's end term.

![The drawn modulator core](psdm_core.png)

The drawn core is 243.9 x 120.0 um (29275 um2). The plots are drawn by doc/plots.py (`make plots`)
from the runs of the whole sign-off run of revision bde6e38, and the layout picture by layout/picture.py (`make picture`).

## Decimator

psdm_sinc3 is a third-order CIC with R = 64 and 19-bit registers that wrap, so its combs recover
the exact sum. A code is the sum of 190 captured decisions weighted by the sinc3 response, whose
weights add up to 2^18, and comes with a one-period `valid` pulse once every 64 periods.

After a reset the first three strobes carry partial codes with `valid` low, because their taps
still reach decisions from before the reset. The first whole code comes with `valid` on the 256th
rising CLK edge after the last edge that samples reset high, 250.0 us at 1.024 MHz. The decimator
bench keeps the model's bitstream running through two resets and checks each code against the sum
of the true last 190 decisions, those before reset included, so a partial code flagged valid fails
it.

| Figure | Result | Source |
|---|---|---|
| decimator_bench, codes against the sum of the true last 190 decisions, through two resets | 0 failures in 600 codes | Icarus around psdm_model, tt |
| decimator_reset, unknown outputs after reset from an unknown state | 0 in 268 cycles | Icarus, tt |
| decimator_routing, violations after detailed routing | 0 | stock flow, sky130hd |
| decimator_setup, setup slack at ss, -40 C, 1.44 V, 5 % derate | 471.7 ns | OpenSTA on the routed block |
| decimator_hold, hold slack at ff, -40 C, 1.95 V, 5 % derate | 0.259 ns | OpenSTA on the routed block |

Synthesis gives 854 cells, and the routed block holds 9574 um2 of cells at 47 % utilisation
(the flow bench's reports in the same run).
