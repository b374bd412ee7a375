Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification, the plan and the
limits. Each finding below has the case that failed, its severity, the fix now in the design, and the test or run
that covers it. Findings R12 and R13 are covered by parts that are not built yet, and stand in ``signoff/pending``
until they are. The figures in the failing cases are the reviewers' hand and small-model estimates, made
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
     - The flow and its goal, not built yet (``signoff/pending``).
   * - R13
     - Every row ran on the schematic, so a layout fault such as a dropped via would pass.
     - serious
     - The drawn OTA gets its layout key in the main configuration and a configuration of its own of kind
       analog for DRC, LVS and extraction, with a planted layout fault aimed at LVS.
     - The OTA layout and its configuration, not built yet (``signoff/pending``).
