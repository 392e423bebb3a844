Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by hand calculation
and with ideal charge-sharing models of the phase sequence. No circuit was simulated in the review.
Each finding below has the run that covers it. The figures in rows R1 to L5 and H1 come from the
whole sign-off run of ``.ci/run`` on revision fbb000f unless another run is named, and the README
and the datasheet now give those of revision cdc0782.

H1 comes from the review of the first cut, and L1 to L5 from the review of the plan's layout before
it was drawn. B1 to B5 come from the review of the built design, M1 to M5 from the review of
the plan's margins and modes, T1 from the review of the model against a transistor sine, and D1
to D3 and D5 from the review of the power plan. D4 and D6 belong to the reference and supply work
that follows. Where the rows from H1 to T1 say (run), the run is the whole sign-off run of
``.ci/run`` on revision cdc0782, and in D1 to D5 it is the whole sign-off run of revision bde6e38.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the two-phase timing of the reference design a decision reaches V2 two periods later.
       The ideal loop then limit-cycles over about 17 periods and reaches only 51.5 to 52.8 dB at
       1.5 V, and 51.2 to 51.6 dB with the other budget lines.
     - serious
     - P1 is split into P1A (R2 plate onto V2) and P1B (decision and feedback plate), and the R2
       plate takes V1 in P2 with the other plates. A decision returns in one period.
     - nonoverlap row over the new line pairs (run); density bench, which prints the first 16
       decisions and the difference in V2 between its two inputs at the first decisions: none at
       decision 0, 0.64 mV at decision 1 at tt (run); sndr row on the model, which steps the same
       three phases, 53.84 dB worst at 1.5 V (run); the agreement bench's decisions, where the
       model followed the transistors for the first 10 to 26 decisions at tt, ss_cold and ff_hot
       and parted at the first decision at ff_hot_low (run)
   * - R2
     - The 256-period window ends with C1 part-way through its swing, which adds up to 0.013 to
       the density with two-period timing, squeezes density_typical, and makes model_agreement
       pass only by chance.
     - serious
     - One-period timing cuts the term to 0.007, which the density budget now carries, and the
       systematic offset is held to 3 mV. The agreement bench runs the model noiseless from the
       transistors' start.
     - density_typical and density_corners (run); model_agreement, 0.0078 worst of eight points,
       with the noiseless model started from the transistors' start (run)
   * - R3
     - A comparator that keeps its last bit below 0.5 mV passes both comparator rows and still
       loses 5 to 7 dB of SNDR. A one-way ramp finds only one edge of a hysteresis band.
     - serious
     - The comparator bench ramps up and down, takes the midpoint as the trip point and prints
       the hysteresis. The model takes the smallest resolved overdrive, decision time and a
       .noise estimate from block runs, and is run at fractions of the dead zone.
     - comparator bench, offset_mv and hysteresis_mv (run); the model bench's comparator runs on
       the extracted comparator at each corner: trip, hysteresis (-0.06 to 0.04 mV), the smallest
       resolved overdrive (0.1 mV, the smallest tried, at every corner) and the .noise estimate
       (0.09 to 0.17 mV rms) (run); the sndr row as the worst of 1, 0.5, 0.25 and 0 of the dead
       zone (run)
   * - R4
     - At 45 % duty P1 lasts 437 ns. A comparator that takes most of it passes
       comparator_resolution but leaves the feedback plate unsettled. DOUT was declared valid
       too late for a capture on the falling edge.
     - minor
     - The comparator is designed for a decision within 20 ns at 1 mV. DOUT changes only inside
       P1B and is captured on the rising CLK edge.
     - comparator bench resolve_ns and resolve2_ns (run); clockgen bench and settling bench at
       45 % duty (run); decimator bench, which captures DOUT from the model on the rising CLK
       edge, 0 wrong codes of 600 (run)
   * - R5
     - A clocked header with a NAND SR latch conducts through the reset devices and the long-L
       pair for the whole reset phase, about 27 uW.
     - minor
     - An NMOS foot clocked by P1B with PMOS reset devices to VDD, so no static path exists in
       either phase.
     - power row, supply current from the transient (run)
   * - R6
     - Settling was budgeted on 1 pF and 488 ns. At the high capacitor corner a plate is 1.12 pF
       and P1 at 45 % duty is 437 ns, so a 40 kOhm gate settles only 7.8 time constants.
     - minor
     - Gates sized from 1.12 pF and 437 ns. The runs showed two further faults: a standard PMOS
       leaves the gate off near mid-supply at ss_cold, and a short lvt PMOS leaks 0.6 uA at
       ff, 85 C. Each gate is now sized for the voltages it passes (design notes).
     - density_corners at ss_cold (run); plate_settling row of the settling bench at 45 % duty
       over VIN from 0.21 to 1.29 V (run)
   * - R7
     - The CI estimate left out the reruns of planted faults and a 2-core machine.
     - minor
     - Planted faults aim at short rows, and the estimate counts them.
     - time of ``.ci/run``, recorded in the README (run)
   * - S1
     - The SNDR row leaves out switch settling. An input gate that leaves 4 % of VIN - V1
       unsettled above mid-supply passes density_corners and model_agreement at two DC levels,
       yet gives a half-wave error on the sine and about 41 dB.
     - serious
     - The settling bench measures the charge error of the input and feedback plates on
       transistors at every corner, over VIN from 0.21 to 1.29 V through 10 kOhm, both before the
       gates open and, since H1, the input units' charge after the gates open. The model must apply
       it in its charge steps.
     - plate_settling and input_linearity rows (run, extracted leaves); the model takes each
       plate's charge after its gates open from the settling bench's sweep at its corner, as a
       cubic in VIN for the input units and a level for each rail of the feedback units, and the
       plates' term came to 0.21 mV at ff_hot_low and 0.16 mV at ss_cold in the datasheet's error
       budget, and to none within the scatter at tt (run); sndr row (run)
   * - H1
     - The input gate's injection bends with VIN. Read after the gate opens, the input plate stood
       1.33 mV from a straight line over the input range, a second harmonic near -55 dBc.
     - serious
     - Bottom-plate sampling of the input units through a 1/0.15 NMOS on a new early line P1E.
       Alone it left 1.00 mV, because the top-plate node, which P2 joins to v1, still takes the
       injection. The input gate was also cut to 2/0.2 with 1.2/0.35 (design notes).
     - own row input_linearity, at most 0.35 mV at every corner (run, extracted leaves and the
       crossings); P1E gap in nonoverlap and own row p1e_return (run); the model's input term,
       the same cubic as S1 (run)
   * - L1
     - A line that differs between P1A and P2 and couples 1 fF to plate_r2 moves the density by
       0.02.
     - serious
     - Phase lines stay off the unit array and enter the gate row in pairs beside their
       complements. plate_r2 runs on metal1 under the centre column between two VSS lines, and V2
       leaves at the top of C2. In the core, V2 runs between two VSS shields.
     - own row r2_plate_coupling from the extracted loop filter, at most 0.1 fF (run), with the R2
       plate step printed by the settling bench at every corner (run); the schematic run with 1 fF
       from P1 to plate_r2 (make coupling-probe, recorded in the README); the layout fault
       p1a_beside_r2_plate (run); the model's charge through the R2 plate, the same sum times
       VDD, -0.0004 fC a period (run)
   * - L2
     - The comparator bench fed V2 through 2 kOhm, so charge coupled into V2 from held outputs
       was gone before the next decision.
     - serious
     - The fine ramps feed V2 through 1 MOhm, the steps keep 2 kOhm. V2 runs between VSS shields
       in the comparator and in the core. The bench prints memory_mv, the extra V2 step at the
       decision after each change of DOUT, because a trip read on V2 itself cannot show this term
       as hysteresis.
     - extracted comparator with 1 fF added from DOUT to V2: memory_mv 0.162 mV at 1 MOhm and 0.000
       at 2 kOhm at tt, hysteresis_mv unchanged (doc/psdm_comparator.md); the model's held-net
       term, the capacitance from V2 to the nets that hold the decision through P1A in the
       extracted leaves, 0.20 fF, applied as a shift toward the last decision (run)
   * - L3
     - The ends of the 256-period windows of model and transistors are independent after 64
       periods, so a perfect model can miss model_agreement by a third count.
     - serious
     - The row keeps the plain count. The agreement bench prints the gap of a triangular weighting
       of the same decisions and each side's change of C1 and C2 charge across the window, and the
       first 16 decisions of each.
     - model_agreement, met at 0.0078 (run). Where the count differed by 2 of 256 (tt and
       ff_hot_low at 0.7 VDD), the weighted gaps were 0.0002 and 0.0024 and the C1 terms differed
       by 0.0068 and 0.0052, so the gaps come from the window's ends (run). In a private run of an
       earlier model (revision 74f836a) the row read 0.0117 at ff_hot_low and 0.7 VDD, with a
       weighted gap of 0.0024 and C1 terms 0.0087 apart. The target that the model follow the
       first 16 decisions exactly is not met: at ff_hot_low the first decision differs, because V2
       starts within 0.1 mV of the trip point there (datasheet)
   * - L4
     - C1 and C2 exceed the kit's 30 um MIM generator.
     - minor
     - Each is nine repeated 23.4 um units in the schematic and the layout.
     - LVS of psdm_loopfilter inside psdm_core (run)
   * - L5
     - The density deck's start conditions name nets that extraction renames.
     - minor
     - The script labels every net that a bench names and names its instances. The flat run of
       psdm_core has its own deck with the flat names, and the density post-processing fails a run
       whose V1 or V2 starts more than 1 mV from VREF.
     - every density run, extracted leaves and extracted core (run)
   * - B1
     - After a reset the first codes of psdm_sinc3 carry ``valid`` while its combs still hold
       zeros, so they are partial sums.
     - serious
     - ``valid`` stays low for the first three strobes after reset. The first whole code comes on
       the 256th rising CLK edge after the last edge that samples reset high.
     - decimator_bench (M2): 6 failures on the RTL before the fix (design notes), 0 in 600 codes
       after it (run); decimator_reset, 0 unknown outputs in 268 cycles (run)
   * - B2
     - The input gate's 1.2/0.35 lvt PMOS leaks from VIN into V1 near VDD at 85 C, 25.5 nA at
       VIN - V1 = 0.675 V at ff_hot_low, and the leakage term of the error budget was the largest
       at 0.49 mV rms.
     - serious
     - The input gate is 2.3/0.2 with a 1.35/0.45 lvt PMOS, which leaks six times less in P2. The
       P2 gates keep their lvt PMOS, which they need at ss_cold. The rows sndr_margin (55.5 dB at
       1.5 V) and density_rails (0.1 and 0.9 of VDD at ff_hot_low) are the project's own.
     - sndr_margin, 55.97 dB at ff_hot and ff_hot_low at 1.5 V, 56.20 dB at tt and 57.05 dB at ss_cold (run); density_rails, 0.0023 at 0.9 VDD (run); the error budget's leakage term,
       0.183 mV rms over eight seeds (0.49 mV before) against the 0.15 mV aimed at, and 0.093 mV in
       the budget of 7bcfd36, once the dead zone was measured (datasheet); make rails at every
       corner (datasheet); make leakage-check, the clocked check of the table, before and after
       the new gate (design notes)
   * - B3
     - A comparator that never returns from a decision makes the block runs raise, so the model
       bench stops with no figure.
     - minor
     - The comparator's ramps report a comparator whose DOUT does not move after its first
       decision, through ramps of VDD/4 either side. The model bench prints the reason and
       sndr_db = 0, the SNDR of a bitstream with no tone. Other errors still stop it.
     - tests/test_model_benches.py, which feeds the bench a made-up ngspice output of such a run;
       a copy of the extracted comparator with a sense node's reset removed (design notes)
   * - B4
     - The clock bench loaded P1 and P1_N with the first cut's switch sizes, and the 0.43 fF from
       plate_in to plate_r2 was in neither r2_plate_coupling nor the model.
     - minor
     - The bench loads every line with the gates as drawn. r2_plate_coupling sums every net
       coupled to plate_r2, the input plate at VIN = 0.3 and 0.7 of VDD, and fails on a net whose
       levels it does not know. The model adds Cc_in (VIN - V1) to V2 in P1A.
     - nonoverlap, 3.08 ns at ff_hot (run); r2_plate_coupling, 0.0859 fF, of which the input plate
       gives 0.0856 (run); tests/test_coupling.py
   * - B5
     - The model took the exponential leakage table linearly between 75 mV steps, up to 1.6 times
       too high near the sine's peak.
     - serious
     - The model interpolates the table on its logarithm between points of one sign, and
       linearly across a sign change. A clocked run of the extracted loop filter and clock
       generator checks the DC table once at ff_hot_low.
     - tests/test_model_benches.py (a sevenfold-per-step exponential at mid-step, which a straight
       line overstates 1.51 times); sndr at ff_hot_low 53.84 dB before and 55.43 dB after, on the
       same netlist (design notes); make leakage-check, within 3 % of the table for the input gates
       and 0.81 to 0.88 of it for the feedback gates, listed in signoff/pending (design notes)
   * - M1
     - A 1 ms stop of CLK leaves charge that one of the next sinc3 codes carries with ``valid``.
     - serious
     - The chip resets psdm_sinc3 while CLK is stopped, so that its first valid code after a resume
       holds only decisions taken after it (the whole-code rule of B1). A record judges that code
       after a 1 ms stop at 0.9 of VDD at ff_hot_low.
     - make resume on the extracted leaves: V1 rose by 118 mV over the stop, the loop worked it off
       within about 32 periods, and the first valid code read 0.9028 of full scale, 0.0028 from
       VIN/VDD against 0.02 (design notes); the same decisions without the reset gave a valid code
       0.011 high; standby_power at tt and ff_hot (run)
   * - M2
     - A bench whose reference starts at reset cannot catch a partial code.
     - serious
     - The bench keeps DOUT moving through two resets, builds its reference from the true last
       190 decisions and fails any strobe with ``valid`` before the first whole code.
     - decimator_bench, 6 failures on the unchanged RTL and 0 after the fix (design notes, run)
   * - M3
     - The new transistor rows at every corner would double the CI time.
     - serious
     - CI runs the quarter-rate densities at ff_hot_low alone, the quarter-rate power at tt, the
       standby power at tt and ff_hot, and the rail densities at ff_hot_low. The model rows and the
       clock rows, which are short, run at every corner. make quarter-rate, make rails, make resume
       and make startup record the rest. The quarter-rate runs take a 40 ns step, which gave the
       same 320 decisions as 10 ns, so a quarter-rate run costs about what a full-rate one does.
     - the CI time in the README (1899 s on 8 cores for revision 1734179, 1807 s for 7b3b173, where make test gives psdm.toml most of the cores, and 1644 s for 7bcfd36, where the agreement bench takes the density bench's run); the step comparison in the design notes
   * - M4
     - SNDR at 1.8 and 1.98 V would use an extrapolated plate fit.
     - minor
     - The settling bench also sweeps VDD/2 +- 0.54 V at the run's own supply, and the model's plate
       fit is made over that range and stops the model when VIN leaves it. input_linearity keeps its
       range, and input_linearity_centred holds the centred one to the same 0.35 mV. That row first
       read 0.385 mV at ff_hot, because the feedback gate's channel charge reached the input plate
       with the sign of the bit, and the feedback gate went to half its width (design notes).
     - sndr_own_supply, 58.98 dB at tt (1.8 V) and 58.64 dB at ff_hot (1.98 V) (run); input_linearity_centred, 0.189 mV at ff_hot and 0.267 mV at worst (ss_cold) (run);
       tests/test_model_benches.py, which stops the model on a VIN outside its fit
   * - M5
     - Splitting the layout script breaks two fault patches, and after the leakage work the model
       fault nears the 52 dB row.
     - minor
     - Both patches are made again against layout/psdm_loopfilter.tcl. The model fault draws and
       netlists MP_IN2 at 0.35 um, so LVS matches, and fails sndr_margin.
     - the fault runs of psdm.toml: p1a_beside_r2_plate failed r2_plate_coupling at 0.84 fF, short_input_pmos failed sndr_margin at 52.62 dB (run)
   * - T1
     - The model's SNDR sat 0.8 to 4.9 dB under the noiseless transistors on the same record, and
       the comparator's dead zone was the smallest overdrive tried, 0.1 mV, a bound.
     - serious
     - The comparator's finest ramps (10 uV steps, V2 floating through each evaluation) and a ladder
       down to 0.01 mV about the trip point that holds after each decision resolve the dead zone to
       0.01 mV at every corner, where it stays at the ladder's resolution. The plate fit takes the
       feedback gate's step with the sign of FB, which the cubic had taken into its curvature. make
       sine runs the extracted leaves, noiseless, on the sndr row's sine, and make sine-model the
       model on the same record from three and from twelve phases.
     - the transistor sine record of make sine (3f10dba) and make sine-model (c105c41): by the
       three-phase median the model is held at tt at 1.5 V (+0.19 dB) and misses by -1.08 dB at
       ff_hot_low and +3.54 dB at tt at 1.8 V, each inside its phases' range, with no term found
       that makes the difference (design notes, signoff/pending); over twelve phases 0.64 to 0.75 dB
       under the transistors at all three points; the sndr rows with noise in the whole sign-off run of 7bcfd36: sndr and sndr_margin 56.20 dB at
       ff_hot and ff_hot_low, 56.92 at tt, 57.02 at ss_cold; sndr_own_supply 57.77 dB at tt at 1.8 V
   * - D1
     - The feedback gate opened on P1B while FB still held the last decision, so at every change of
       decision the 1.1 pF feedback plate first ran 0.3 to 0.6 V the wrong way and was charged again.
     - serious
     - psdm_comparator drives FB only from the decision in progress (its NMOS from buffer_in, its
       PMOS from clear_n) and leaves it undriven from the reset until the next decision, so only the
       FB net's own 31 fF shares with the plate before the new level arrives. No new clock line was
       needed. The model's feedback terms come from the settling sweep on the whole loop and follow
       the new timing. The power split record measures the run and each supply.
     - the power split record (make power-split): the run fell from 378 mV mean and 621 mV largest
       to 16 and 19 mV at 0.3 of VDD, and the FB driver's supply from 1.61 to 1.37 uW against the
       plate's floor of 1.28 uW (circuits of e11fdea and of 2bc0d4b); fb_settle at ss_cold 48.4 ns
       (comparator note); plate_settling 0.061 mV at 45 % and 0.049 mV at 55 % duty at ss_cold (run); sndr_margin 56.88 dB at ff_hot and ff_hot_low, against 56.20 before (run);
       model_agreement 0.0078 at ff_hot, 0.7 VDD, and 0 at every other corner and input (run)
   * - D2
     - The clock generator's target was below its ramp and logic.
     - serious
     - The delay stages keep their long device only on the side whose edge sets a gap, 9.0 um2 of
       long gate where 13.4 switched, and the ramp and its detector stay. The measured split showed
       the generator's own nodes at 1.07 uW, not 0.73, most of the difference its own wiring, so the
       0.5 uW target was not reached and the project's 3.0 uW row is missed.
     - the power split record: the generator's own nodes 1.074 to 0.923 uW, its line drivers 0.392
       to 0.357 uW; nonoverlap 2.22 ns at ff_hot (run) and 1.84 ns at ff_cold_high; P1A 41.4 to 117.3 ns at
       the crossings (make crossings-extracted); power_lean and the three recorded attempts in
       signoff/pending and the design notes
   * - D3
     - plate_settling was read only at 45 % duty, where P2 is longest.
     - serious
     - plate_settling, input_linearity and input_linearity_centred run at 45 and 55 % duty at every
       corner in CI, and at the crossings. The P2 gates' NMOS went to 4/0.3 and their PMOS stayed at
       4/1, because 3/1 read 0.285 mV at 55 % duty.
     - the settling rows at both duties (run): plate_settling 0.097 mV at worst (ff_hot, the feedback gate's leakage) and 0.061 mV at ss_cold, input_linearity 0.232 mV at ss_cold and 45 % duty; the table before and after in the
       design notes; make crossings-extracted, where ss_passives_low at 45 % duty misses (0.626 mV,
       signoff/pending)
   * - D5
     - The figure-of-merit arithmetic was off.
     - minor
     - The Walden figure P / (2^ENOB 2 BW) is worked from the tt power at 1.8 V and the worst
       corner's SNDR at 1.5 V of the same run, with ENOB = (SNDR - 1.76) / 6.02 and BW = 3 kHz.
     - the datasheet's figure of merit: 0.90 pJ per step from 3.068 uW at tt and 56.88 dB at ff_hot and ff_hot_low, against 1.15 pJ from 3.65 uW and 56.20 dB before (run)
   * - DS1
     - The datasheet timed DOUT to 130 ns at every corner, named 0.3 VDD the worst power input and
       bounded no falling supply.
     - minor
     - Each now says only what runs hold.
     - clockgen P1A, power split record; no falling-supply run
