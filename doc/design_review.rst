Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification, the plan and the
limits. Each finding below has the case that failed, its severity, the fix now in the design, and the test or run
that covers it. The figures in the failing cases are the reviewers' hand and small-model estimates, made
before any circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 125 C, gm1 = 220 uS, Cm1 = 1 pF and gm2 = 300 uS give 208 to 220 uV input-referred noise in all,
       against 200 uV. Scaling gm1 and Cm1 together leaves the second stage's share.
     - serious
     - gm2 = 600 uS, Cm2 = 0.8 pF, gm1 = gmf = 300 uS with Cm1 = 1.4 pF, degenerated fold sinks.
     - Row ``noise`` at 125 C; the noise bench prints each source group's share.
   * - R2
     - Long-channel input pairs put about 0.34 pF on each summing node, so beta falls to 0.36 and settling at
       ss_hot grows to 150 ns.
     - serious
     - Input pairs at about L = 0.25 um, Cp at most 0.3 pF per side, beta at least 0.38.
     - The loop bench prints beta of the simulated feedback network; rows ``settling`` and ``noise``.
   * - R3
     - A full-scale step steers 96 % of the tail into one input device; a fold sink carrying only 16 uA cuts off
       its cascode and that side slews at 5 V/us.
     - serious
     - Each fold sink carries the whole tail current, with cascode branches of half the tail.
     - Row ``settling`` with full-scale residue steps; the settling bench prints the lowest fold-node voltage.
   * - R4
     - With C2 of 80 to 100 fF the right-half-plane zero near gm3/C2 lies only 6.5 to 9 times above the
       unity-gain frequency at ff_cold.
     - serious
     - C2 at most 60 fF with cascoded feed-forward drains; rppd in series with Cm1 as the fallback.
     - Row ``rhp_zero`` from the pole-zero fit of the ota_ac bench.
   * - R5
     - Closing DC from output to input puts the OTA input at 0.6 V, where the PMOS tail has no headroom at
       ss_cold; the SC CMFB node and the summing nodes have no DC path, so ``.op`` sets them through gmin.
     - serious
     - A vcm - vcmi source in series with the DC inductor, the summing nodes tied to vcmi through large
       inductors, and the SC CMFB refresh replaced by its averaged equivalent in AC and noise decks.
     - ota_ac, loop, cm_loops and noise print their input and output common mode and fail when either is more
       than 10 mV off.
   * - R6
     - With V1 a fixed step above VGS of stage 2, VDS of the stage-2 pair falls to about 0.1 V at ff_hot and
       stage 2 loses its gain.
     - serious
     - The CMFB1 target comes from a replica that holds the stage-2 tail at its Vdsat plus about 30 mV.
     - Row ``dc_gain`` at ff_hot; ota_ac prints the smallest VDS - Vdsat of the gain devices.
   * - R7
     - Without auto-zero the OTA offset reaches the residue as 2.33 Vos, so an absolute 1 mV residue test fails
       about four mismatch samples in five although a pipeline with redundancy tolerates it.
     - serious
     - The ramp check removes one offset fitted over the ramp and holds that offset within 60 mV; the row
       ``function_mismatch`` runs a short ramp over 10 fixed-seed samples.
     - Row ``function_mismatch``; the ramp tests with a known offset.
   * - R8
     - The ladder's 6 uA through 50 ohm lowers Vref by 0.6 mV, which a residue test against the nominal
       reference counts as error.
     - minor
     - The ideal residue uses Vin and Vref measured at the stage's pins.
     - The ramp test with a known reference error; rows ``function_typical`` and ``function_corners``.
   * - R9
     - All benches in series take about 75 CPU-minutes.
     - serious
     - Thresholds at 8 s a sample or less, a 32-sample ramp, benches on every core, and the time of each
       configuration printed.
     - The CI log.
   * - R10
     - The next stage's capacitors arrive holding a reference, so the first swing of the output is larger than
       an empty load would show.
     - minor
     - The settling bench precharges the load as the next stage's DAC would leave it; the whole-stage benches
       precharge it to the references of a D = 0 decision.
     - Row ``settling``.
   * - R11
     - Counting start-up from the end of a 1 us supply ramp hides two sample periods.
     - minor
     - Periods are counted from the start of the ramp.
     - Row ``startup``; the start-up tests count from the ramp's start.
   * - R12
     - The co-simulated control block draws nothing in ngspice, so its power never reaches the judged figure.
     - minor
     - The flow reports the logic's power, and a goal bounds the sum with the transistor figure at 360 uW.
     - The flow bench prints the routed logic's ``power_uw`` at 2 MS/s, and the goal ``power_with_logic_uw`` in
       ``signoff/hormac.toml`` adds it to row ``power`` and bounds the sum at 360 uW.
   * - R13
     - Every row ran on the schematic, so a layout fault such as a dropped via would pass.
     - serious
     - The drawn OTA gets its layout key in the main configuration and a configuration of its own of kind
       analog for DRC, LVS and extraction, with a planted layout fault aimed at LVS.
     - ``signoff/hormac_ota.toml`` (DRC, LVS and extraction of the drawn OTA) and its dropped-via fault on
       ``lvs``; every row of ``signoff/hormac.toml`` simulates the extracted OTA.

Review of the first cut
-----------------------

The first cut was reviewed from a sign-off run on a clean clone (schematic netlists, five corners), its netlists,
benches and waveforms, and one re-run of the noise bench with the hold noise read at the next stage's capacitors.
The repair plan was then read by one more reviewer. Figures in the failing cases come from those runs unless
marked as estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The noise bench integrated the OTA output at its pins up to 10 GHz, but the next stage samples it through
       its switch onto 0.5 pF per side, so noise above about 190 MHz never reaches a sample (210.0 uV at the
       pins against 201.1 uV across the next stage's capacitors, tt and 125 C).
     - serious
     - The hold noise is read across the next stage's capacitors, charge-weighted, and the next stage's own
       switch noise is printed apart.
     - Row ``noise``; a test of the charge-weighted reading on a known RC.
   * - R15
     - With the first-cut amplifier the noise was 210.0 uV at tt and 222.5 uV at ff, both at 125 C. The loads,
       sinks and flicker of stage 1 are each as large as the input pair's thermal share.
     - serious
     - Stage 1 and the feed-forward pair run at 1.25 times the current with Cm1 at 2.6 pF, judged together with
       settling at ss_hot. The row is met (198.5 uV at ff extracted, CI run); the 190 uV aim is missed at ff
       and stands in ``signoff/pending``.
     - Row ``noise`` at every corner at 125 C, with the shares printed; row ``settling`` at ss_hot.
   * - R16
     - The smallest VDS - Vdsat of the gain devices was -70 mV at ss_hot and -67 mV at ff_hot (stage-2 pair) and
       42 mV at tt (feed-forward cascodes).
     - serious
     - The margin is printed with the device's name. 50 mV at every corner is not met (-71.4 mV at ss_hot,
       -64.3 mV at ff_hot): the feed-forward branch and the stage-2 pair need V2 on opposite sides of what the
       output device allows, so it stands in ``signoff/pending``.
     - ota_ac's ``headroom_mv`` and device name at every corner; row ``dc_gain``.
   * - R17
     - At ff_cold the output CM was 899 mV at the first amplification end and halved its error each conversion,
       so it settled within 5 mV only after 10.001 periods.
     - serious
     - Preset switches set the SC CMFB's charge (outputs to vcm, its control node to cmref) from reset to the
       first ph2 edge, while the amplifier is in reset; the figure now comes from the whole-stage run, which
       starts from the same supply ramp. The preset devices are 16 um wide, so that the outputs reach vcm
       against stage 3 at 1.08 V and -40 C, and cmc rises on mirrored risers, so that a residue's sign no
       longer steps the output CM; the CI figures are in the README.
     - Row ``startup`` (stage.cm_settle_periods).
   * - R18
     - An order-12 fit put five poles and four zeros near one dominant pole, and the right-half-plane zero ratio
       moved between 15 and 28 with small changes (12.1 at ss_hot).
     - serious
     - The fit order is the smallest that meets 0.3 dB and 2 degrees up to 3 GHz, cancelling pairs are merged,
       and the fit error is printed. The drawn amplifier gives 8.09 at ss_hot, so the row and the aim of 15
       stand in ``signoff/pending``.
     - Row ``rhp_zero``; tests of the fit on a known response with a right-half-plane zero beside a
       left-half-plane one.
   * - R19
     - Three whole-stage mismatch samples drew 294.0, 214.9 and 276.0 uW against 265.1 uW, so gm3 and the phase
       margin moved with mismatch and no run checked stability over it.
     - moderate
     - The cause was found: CMFB2 compares the replica current with a difference of load currents, which
       multiplies their mismatch. The spread is still 47 % and stands in ``signoff/pending``.
     - Power printed in every stage_mismatch sample; the make target that runs loop and ota_ac over the 10
       fixed seeds, recorded in the design notes.
   * - R20
     - At ff_hot the residue after 875 ns was 20 uV smaller than after 218.75 ns, so the settling figure there
       was junction leakage on the summing nodes.
     - minor
     - The leaking junctions are the n+ diffusions of hormac_sumswitch (its switch drain and its dummy), named
       in the design notes; the droop is printed.
     - The settling bench's droop figure.
   * - R21
     - The bootstrap switch showed 1.53 V from gate to source for under a nanosecond at the start of tracking.
     - serious
     - Turn-off overstress was removed with a weaker discharge device. The turn-on dip still gives 1.46 V at
       ff_cold, so the aim of 1.32 V at every corner stands in ``signoff/pending``.
     - The peaks printed by the bootstrap bench at every corner.
   * - R22
     - CI took 29 min 24 s on 8 cores and 193 CPU-minutes, and the extracted amplifier, the model and the flow
       would take it over the budget of a 2-core machine.
     - serious
     - The start-up figure comes from the stage run, the stage ramp has 24 samples from the first conversion,
       and the whole-stage decks use KLU; the aim is 150 CPU-minutes with the drawn amplifier and 180 with the
       model and flow.
     - The CPU time of each configuration printed in the CI log.
   * - R23
     - The reset switches opened with ph1, but the top plates track the input for one more period, so a
       full-scale near-Nyquist input left about 84 mV on the summing nodes of an open-loop amplifier.
     - serious
     - The amplifier reset (rsta) lasts from period 8 to the ph2 edge.
     - A settling-bench conversion whose input moves at 3.1 mV/ns through the period after sampling, at every
       corner.
   * - R24
     - An ideal 2 Vin - D Vref misses the transistor residue by 0.6 mV at D = +-1, and a sampling capacitor
       ten times too small moves the planned model parameters so little that sndr would not see it.
     - serious
     - The model takes the gain and DAC weight of each decision from the capacitors and Vref at the pins, and
       agreement is judged with noise off and decisions forced.
     - Row ``model_agreement`` and the small-sampling-capacitor fault on row ``sndr``. In the model
       (``model/hormac_stage.sv``) the residue function takes Cs_a, Cs_b, Cf and the summing-node parasitic Cp
       with the finite-gain factor, and ``vref`` is the reference at the pins. The ``model`` bench
       (``hormac/post/model.py``) reads Cs_a, Cs_b and Cf from the cap_cmim sizes in the netlist under test and
       the kit's capacitance at the corner, Cp from beta of the loop run, and Vref from the pins in its MDAC run.
       That run drives the phases and forces every decision, and the model is compared with its noise off.
