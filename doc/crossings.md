# Crossings

The sign-off corners pair the slow process with low supply and cold, and the fast process with high
supply and heat. The crossings below pair them the other way, and the passives against the
transistors. Each block's shortest bench ran once at every crossing, outside CI, from
records/crossings.toml (schematics) and records/crossings_extracted.toml (the three leaves drawn and
extracted), with the circuits named at each table:

    make crossings              # signoff run records/crossings.toml
    make crossings-extracted    # signoff run records/crossings_extracted.toml

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | typical |
| ss_hot_low | ss | 1.5 V | 85 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ff_cold_low | ff | 1.5 V | -40 C | typical |
| ss_passives_low | ss | 1.5 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

The rows are the configuration's own: the specification's bound where one exists, the design
budget otherwise. The comparator runs without mismatch, and the clock generator at 45 and 55 % duty.

## Results

The leaner comparator, clock generator and loop-filter gates of revision 2bc0d4b ran at every
crossing on the extracted leaves (`make crossings-extracted`, with the settling rows at 45 and 55 %
duty). The density is the worse of the two inputs, P1A spans both duties, and the gap is the lesser.

| Row | Bound | ss_cold_high | ss_hot_low | ff_cold_high | ff_cold_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| density error | at most 0.04 | 0.0031 | 0.0031 | 0.0031 | 0.0031 | 0.0031 | 0.0031 |
| 5 mV decision (ns) | at most 488 | 3.5 | 7.7 | 2.6 | 5.8 | 8.2 | 3.0 |
| 1 mV decision (ns) | at most 20 | 4.0 | 9.4 | 3.0 | 8.7 | 12.2 | 3.3 |
| nonoverlap (ns) | at least 0.5 | 2.47 | 5.81 | 1.84 | 3.92 | 5.86 | 2.22 |
| P1A (ns) | 40 to 120 | 51.0 to 52.0 | 113.2 to 116.2 | 41.4 | 89.7 to 90.7 | 114.5 to 117.3 | 49.5 to 50.6 |
| plate_settling, 45 / 55 % duty (mV) | at most 0.3 | 0.0001 / 0.0001 | 0.0025 / 0.0025 | 0.0001 / 0.0001 | 0.0001 / 0.0001 | **0.626** / 0.022 | 0.097 / 0.097 |
| input_linearity, 45 / 55 % duty (mV) | at most 0.35 | 0.10 / 0.07 | 0.16 / 0.15 | 0.11 / 0.16 | 0.14 / 0.13 | 0.25 / 0.25 | 0.06 / 0.12 |

Every figure is met except plate_settling at ss_passives_low and 45 % duty. There the noiseless loop
at VIN = 0.75 V put V2 so near the trip point that one decision took 146 ns. psdm_comparator now
drives FB only from the decision, so the feedback plate swung late, and through the 35 fF between
the plates it left the input plate 0.57 mV from VIN when P1 ended (a private rerun of that deck
with the waveforms saved). The same row at the four corners is met at both duties, and the miss
stands in signoff/pending. P1A keeps 3.5 % to spare at ff_cold_high and 2.2 % at ss_passives_low.
The schematic rows below were not run again on these leaves.

### Earlier revisions

Schematic / extracted at each crossing, revision a442a03. The density is the worse of the two inputs, and the clock
figures the duty nearer the bound.

| Row | Bound | ss_cold_high | ss_hot_low | ff_cold_high | ff_cold_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| density error | at most 0.04 | 0.0047 / 0.0070 | 0.0047 / 0.0031 | 0.0031 / 0.0047 | 0.0047 / 0.0008 | 0.0047 / 0.0047 | 0.0047 / 0.0047 |
| 5 mV decision (ns) | at most 488 | 2.0 / 3.9 | 4.6 / 8.8 | 1.6 / 3.0 | 3.2 / 6.7 | 4.5 / 9.5 | 1.9 / 3.4 |
| 1 mV decision (ns) | at most 20 | 2.3 / 4.4 | 5.6 / 10.4 | 1.8 / 3.3 | 4.6 / 9.9 | 5.9 / 13.5 | 2.1 / 3.6 |
| nonoverlap (ns) | at least 0.5 | 1.88 / 3.43 | 5.62 / 7.70 | 1.50 / 2.18 | 3.53 / 5.04 | 4.87 / 7.31 | 2.30 / 3.08 |
| P1A (ns) | 40 to 120 | 46.9 / 52.1 | 104.6 / 115.2 | **37.3** / 41.8 | 77.8 / 90.2 | 103.6 / 116.3 | 45.2 / 50.6 |
| plate_settling (mV) | at most 0.3 | 0.002 / 0.0001 | 0.002 / 0.003 | 0.005 / 0.0001 | 0.002 / 0.0001 | 0.002 / 0.007 | 0.079 / 0.097 |
| input_linearity (mV) | at most 0.35 | 0.18 / 0.25 | 0.18 / 0.11 | 0.22 / 0.22 | 0.15 / 0.20 | 0.15 / 0.12 | 0.16 / 0.18 |

Every figure of the extracted run is met. The P1A row has the least margin: 41.8 ns at
ff_cold_high and 116.3 ns at ss_passives_low, against 40 and 120 ns.

The input gate changed afterwards, to 2.3/0.2 with a 1.35/0.45 lvt PMOS (revision 5f6ca74), so the
loop filter's shortest bench, the settling bench, ran again at every crossing on the extracted
leaves (`signoff sim records/crossings_extracted.toml settling`, revision cdc0782). The other
benches above did not run again.

| Row | Bound | ss_cold_high | ss_hot_low | ff_cold_high | ff_cold_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| plate_settling (mV) | at most 0.3 | 0.0001 | 0.003 | 0.0003 | 0.0001 | 0.010 | 0.097 |
| input_linearity (mV) | at most 0.35 | 0.24 | 0.16 | 0.25 | 0.19 | 0.21 | 0.22 |


## Misses

- **P1A of 37.3 ns at ff_cold_high, 55 % duty, on the schematic.** The schematic of psdm_clkgen no
  longer carries wire loads, because the drawn cell's extraction supplies them, and the ramp length
  was set on the extracted cell (41.8 ns here). The 40 ns bound is nine time constants of the R2 plate
  at ss_cold, so at the fast crossing the plate still settles with a wide margin. No row is added,
  because the product is the drawn cell, whose figure meets the bound.

- **plate_settling of 0.626 mV at ss_passives_low, 45 % duty, on the leaves of 2bc0d4b.** A decision of
  146 ns after FB began to wait for the decision (Results above). It stands in signoff/pending, not
  yet mended, and no crossing became a row of psdm.toml.
