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

Review of the built stage
-------------------------

The built stage was reviewed from a sign-off run on a clean clone, its netlists and extracted capacitances, and two
whole-stage cases of the reviewer's own; the repair plan was then read by one more reviewer (R33 to R37). The fix
column says what the product now holds. Where a fix was built but not taken into the product, the row says so, and the
open item in ``signoff/pending`` carries its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - rhp_zero_ratio 9.54 at ss_hot, extracted, with 25.5 fF of V2 wiring to vss, 7.0 fF to v2n and 4.3 fF to outp.
     - serious
     - V2 is routed in one channel between the stage-2 row and a flipped load row, shielded by vss and apart from
       the outputs (63.0 fF to 26.5 fF of load on v2p), which meets the row at every corner. The aim of 12 is
       missed at ss_cold and ss_hot (``rhp_zero_aim_r25``).
     - Row ``rhp_zero`` at every corner; ota_ac prints the unity-gain frequency and the lowest LHP zero beside
       the ratio; ``hormac.netcap`` prints V2's capacitance by part.
   * - R26
     - The summing-switch dummy sat over an inverted channel on the summing node in the hold phase, 27.7 uV from
       each of its igs and igd at ff and 125 C.
     - serious
     - The dummy and its inverter are gone (noise at ff_hot 198.5 uV to 190.4 uV). The switch opens first, at vcmi,
       so its charge moves only the common mode.
     - Row ``noise`` with its shares; the switch bench prints injection_sum_fc and, for a copy with the former
       dummy, injection_sum_dummy_fc.
   * - R27
     - Settling at ss_hot 0.233 mV, 7 % under the row, with the array still to be drawn.
     - serious
     - Not met: about 0.235 mV with V2 routed short. The faster loop (gm1 with Cm1) was sized on the second-pass
       amplifier, which was not taken into the product (``settling_r27``).
     - Row ``settling`` at every corner.
   * - R28
     - The stage-3 current spread 42.7 to 67.4 uA over the 10 seeds and the output CM sat 11 to 32 mV off in 7 of
       them, so loop and ota_ac refused their own operating point.
     - serious
     - Not in the product. The integrating CMFB2 with cmref from the replica diode gave 4.89 % sigma and 8.2 mV on
       the schematic, but rang at ss_cold once sized with the AC changes (``stage3_mismatch_r28``).
     - ``make mismatch-loop`` (loop, ota_ac and cm_loops over the 10 seeds, each seed's output CM, refused
       operating points named); stage_mismatch prints power and output CM in every sample.
   * - R29
     - VDS - Vdsat of -71.4 mV on XMPCN at ss_hot and -64.3 mV on XM2P at ff_hot.
     - serious
     - Not in the product: the second-pass bias points reached +0.1 mV and +2.3 mV on the schematic
       (``headroom_r29``).
     - ota_ac's headroom figure at every corner.
   * - R30
     - The control logic drew 50.19 uW, 37.4 uW of it in 18 flip-flops.
     - moderate
     - Phases clocked through sg13g2_lgcp_1 only at the five edges where one changes, decisions once a conversion
       through a second clock gate, DAC select lines decoded from ph2 and the decisions: 25.17 uW.
     - Rows ``logic_bench``, ``logic_reset``, ``flow_*`` and the goal; the short-window fault.
   * - R31
     - After an input beyond the full scale the next conversion was 0.99 mV off at ss_hot.
     - moderate
     - The over-range bench: 0.075 mV at tt and 0.596 mV at ss_hot. The carrier is the amplifier's own state, which
       the 0.5 um reset switches do not clear in 250 ns; 4 um switches took it to 0.113 mV in a netlist copy. Not
       changed in the schematic.
     - ``make overrange`` at the five corners, outside CI (about 30 CPU-minutes), recorded in the design notes.
   * - R32
     - CI took 1453 s and 137.6 CPU-minutes on 8 cores.
     - moderate
     - CI prints the wall and CPU time of each configuration and the run time of each bench.
     - The CI log.
   * - R33
     - Raising gm2 first breaks ss_hot settling and the power budget.
     - serious
     - The second pass cut C2 in the layout first and sized gm1 with Cm1 for settling; only the layout is in the
       product.
     - Rows ``rhp_zero``, ``settling``, ``power``.
   * - R34
     - The noise freed by R26 was spent twice in the plan.
     - serious
     - Only R26 moved the noise in the product (190.4 uV at ff_hot); no load or sink lost gm/Id
       (``noise_aim_r34``).
     - Row ``noise`` with its shares.
   * - R35
     - The stage-2 and feed-forward stack is 25 mV short at ff_hot whatever V1 and V2 are.
     - serious
     - The plan below budgets the stack to vcmi + VSG(MF); the second pass raised vcmi to 0.35 V and lowered the
       tails' Vdsat on its branch, not in the product (``headroom_r29``).
     - ota_ac's headroom figure.
   * - R36
     - Replicas of 0.33 um2 leave the stage-3 current a sigma of about 5.8 %.
     - serious
     - Sized from AVT in the second pass (R38 to R43 below), not in the product (``stage3_mismatch_r28``).
     - ``make mismatch-loop``.
   * - R37
     - The new CMFB2 comparison repeated a failure on record (cm2 at high impedance, no phase margin).
     - moderate
     - The second pass named its comparison (an integrator at cm2 with a series RC) and showed its margins at the
       corners and over the seeds; the common-mode resonance recorded in the design notes kept it out of the
       product.
     - cm_loops at every corner; ``make mismatch-loop``.
   * - R44
     - A half-size copy of the stage's input network as next-stage load: settling 0.304 mV at ss_hot, extracted
       (``signoff sim``, bench copy of 323e3ea).
     - moderate
     - The datasheet names the load that the rows hold for.
     - This run only, not in CI.

Second pass of the amplifier
----------------------------

The built stage meets every row but rhp_zero at ss_hot, with little margin elsewhere. The second pass keeps the
topology and changes sizes, bias points, vcmi and the comparison inside CMFB2. The present figures below come from
``signoff sim signoff/hormac.toml ota_ac --corner C`` and ``noise --corner ff_hot`` on the extracted amplifier of
commit a470e55, with every device's operating point printed from the same deck. Figures marked planned are hand
estimates made from those operating points before any resizing.

Stack budgets
~~~~~~~~~~~~~

Four stacks bound the bias points. Each row gives the voltage available to the stack and the sum of the Vdsat of
its devices, so that the difference is the margin left to share among them.

- Stage-1 top: vdd - V1 against MPI + MPC.
- Stage-1 bottom: V1 against MNC + MS + the drop across the degeneration RS.
- Stage-2 bottom: V2 against MT2 + M2. V2 is VGS of M3 at the current that CMFB2 sets.
- Feed-forward: sf - V2 against MFC + MF, where sf = vcmi + VSG(MF). This stack ends at vcmi, not at vdd.

M2 also couples the first two: it is saturated only while V1 <= V2 + VGS(M2) - Vdsat(M2).

.. list-table:: Present stacks, extracted (V)
   :header-rows: 1

   * - Corner
     - V1, V2, sf
     - Stage-1 top
     - Stage-1 bottom
     - Stage-2 bottom
     - Feed-forward
   * - ss_cold, 1.08 V
     - 0.611, 0.517, 0.834
     - 0.469 for 0.326, +143 mV
     - 0.611 for 0.302, +309 mV
     - 0.517 for 0.240, +277 mV
     - 0.317 for 0.205, +112 mV
   * - ss_hot, 1.08 V
     - 0.595, 0.452, 0.751
     - 0.485 for 0.486, -1 mV
     - 0.595 for 0.441, +154 mV
     - 0.452 for 0.381, +71 mV
     - 0.299 for 0.319, -20 mV
   * - ff_cold, 1.32 V
     - 0.493, 0.394, 0.787
     - 0.827 for 0.334, +493 mV
     - 0.493 for 0.306, +187 mV
     - 0.394 for 0.252, +142 mV
     - 0.393 for 0.217, +176 mV
   * - ff_hot, 1.32 V
     - 0.478, 0.326, 0.698
     - 0.842 for 0.484, +358 mV
     - 0.478 for 0.440, +38 mV
     - 0.326 for 0.394, -68 mV
     - 0.372 for 0.330, +42 mV

The hot corners fail for two reasons. At ss_hot the stage-1 load MPI (gm/Id 5.5 for noise) and its cascode need
0.486 V above V1 while V1 sits 80 mV above the stage-2 tail's need. At ff_hot V2 is only 0.326 V, because M3's
threshold falls from 0.272 V at ss_hot to 0.142 V at ff_hot, while the feed-forward stack follows the PMOS threshold,
which moves by only 52 mV. V2 must therefore fit a window whose lower edge is set by NMOS devices and whose upper edge
by PMOS ones.

Planned changes:

- vcmi rises from 0.30 V to 0.35 V, which lifts sf by 50 mV. The stage-1 tail MT1 keeps 98 mV of margin at
  ss_cold (148 mV now), and the feed-forward tail MTF 51 mV (101 mV now).
- MT2 and MT2I move from gm/Id 8.8 to about 15 at the hot corners (Vdsat 0.22 V to about 0.16 V), which frees
  60 mV in the stage-2 bottom stack. Their capacitance sits on t2, a common-mode node.
- The stage-1 cascode MPC moves from gm/Id 11.4 to about 16 (Vdsat 0.179 V to about 0.155 V at ss_hot). A cascode
  adds almost no noise, so the loads MPI and the sinks MS keep their gm/Id and their share.
- M3 is narrowed so that VGS(M3) rises by about 40 mV, which also takes gate area off V2. Its current stays at
  about 27 uA per side.
- v1ref is re-centred so that V1 sits midway between VGS(M2) + Vdsat(MT2) and vdd - Vdsat(MPI) - Vdsat(MPC).

.. list-table:: Planned stacks at the hot corners (V), estimates
   :header-rows: 1

   * - Corner
     - V1, V2, sf
     - Stage-1 top
     - Stage-1 bottom
     - Stage-2 bottom
     - Feed-forward
   * - ss_hot, 1.08 V
     - 0.555, 0.49, 0.801
     - 0.525 for 0.462, +63 mV
     - 0.555 for 0.441, +114 mV
     - 0.49 for 0.32, +170 mV
     - 0.311 for 0.319, -8 mV
   * - ff_hot, 1.32 V
     - 0.445, 0.37, 0.748
     - 0.875 for 0.46, +415 mV
     - 0.445 for 0.440, +5 mV
     - 0.37 for 0.33, +40 mV
     - 0.378 for 0.330, +48 mV

With M2's coupling (V1 <= V2 + 0.088 V at ff_hot) the ff_hot window for V1 is 0.440 V to 0.458 V, and the
feed-forward stack at ss_hot stays 8 mV short. The two hot corners cannot both reach 50 mV on these stacks: V2 at
ff_hot must rise by about 45 mV more than M3's threshold spread allows at ss_hot. The target is therefore every gain
device saturated (VDS - Vdsat of at least 0) at every corner, with 50 mV at ss_cold, ff_cold and tt, and the rest of
the hot-corner window shared evenly. The ss_hot feed-forward deficit is closed by a lower Vdsat of MFC (wider, its
drain on V2 is charged to C2 below) or a few more mV of vcmi, whichever costs less rhp_zero. ota_ac prints the
smallest margin with its device at every corner.

C2 budget
~~~~~~~~~

The remaining right-half-plane zero lies near gm3/C2. At ss_hot, extracted, gm3 is 224 uS and the zero sits at
281 MHz against a unity-gain frequency of 29.47 MHz (ratio 9.54).

.. list-table:: Capacitance on v2p at ss_hot (fF)
   :header-rows: 1

   * - Part
     - Present
     - Planned
   * - V2 wiring to vss (extracted)
     - 25.5
     - 10
   * - v2p to v2n (extracted, twice in the differential mode)
     - 7.0
     - 1
   * - v2p to outp, zp, ffp, t2, pbias, v1n and other nets (extracted)
     - 17
     - 8
   * - M3 gate
     - 10.4
     - 7
   * - CMFB2 replica gates
     - 2.0
     - 3.5
   * - M2 drain junction
     - 5.4
     - 6
   * - feed-forward cascode MFC and load MPL2 drains
     - about 7
     - about 9
   * - sum, with v2p-v2n counted twice
     - about 81
     - about 45

gm3/(2 pi x 281 MHz) is 127 fF, more than the sum, because the zero of the whole transfer function also depends on
Cm1, gm2 and the feed-forward path, so the ratio will follow C2 only roughly.
V2 is routed short, next to the M2, MPL2 and MFC drains and the M3 gate, the two V2 tracks run apart with a grounded
track between them and none beside the output tracks. gm2 is raised only as far as the ss_hot crossover is bought
back with gm1 and Cm1 (R33).

CMFB2
~~~~~

Now the stage-2 tail is MT2 (fixed, from nf) plus MT2I, and MT2I mirrors the replica current. KCL at V2 makes the
replica current equal to the load currents less MT2's, a small difference of large currents, so the stage-3 current
follows their mismatch (R19, R28).

The new comparison stage takes a difference current into a diode. The replica pair MR3P/MR3N carries a copy of the
stage-3 current, which MP2D/MP2M mirror into cm2. A sink MN2R, mirrored from ntail and so from iref, draws the
reference current from cm2. The small diode MN2D at cm2 takes what is left, and MT2I mirrors it with a ratio m of
about 8. With MT2 sized for all but about 8 uA of the tail, a 2 % error in the 70 uA of load currents moves the diode
current by 1.4 uA / m, which is 4 % of a reference of 4 uA. The stage-3 current is then set by the replica ratio and
iref. cm2 stays a low-impedance node, so the V2 common mode keeps the only dominant pole of the loop. This keeps clear
of the failure in the design notes, where cm2 was left at high impedance with no phase margin. Its margins at ff_cold
and over the 10 fixed seeds are shown in cm_loops before the amplifier is resized.

Replicas from AVT
~~~~~~~~~~~~~~~~~

With AVT = 3.9 mV um, a replica of area A has sigma(Vth) = 3.9 / sqrt(A) mV, and the pair's current error is
gm/Id x sigma(Vth) / sqrt(2). Replicas at the length of M3 would need a quarter of its width for 0.6 um2 each and
carry a quarter of its current, so they take L = 1 um and W = 0.6 um: 0.6 um2 each, about 3.4 uA, gm/Id about 7 and
a current error of 2.5 % for the pair. The reference mirror (about 2 um2 a device) adds about 1.5 %, the PMOS mirror
about 1.5 % and the load term above about 2 %, so the stage-3 current has a sigma of about 4 %. Replicas longer than
M3 follow it over the corners only to about 10 %, which moves the stage-3 current with the corner but not with
mismatch. The output CM error is the shift of cmc from cmref, about sigma(I)/(gm/Id of MP3) plus MP3's and cmref's
own mismatch, about 6 mV sigma, which stays within 20 mV over 10 seeds with margin. Each replica puts about 3.5 fF
on V2.

Power at tt
~~~~~~~~~~~

.. list-table:: Current from vdd at tt, 1.2 V (uA)
   :header-rows: 1

   * - Block
     - Present
     - Planned
   * - stage 1 (tail MT1, loads MPI)
     - 73.9
     - 77.6
   * - feed-forward pair (MTF)
     - 37.6
     - 39.5
   * - stage-2 loads MPL2
     - 30.9
     - 34.0
   * - stage 3
     - 54.6
     - 54.6
   * - CMFB1
     - 4.9
     - 4.9
   * - CMFB2 with its replicas
     - 18.4
     - 14.0
   * - stage-2 tail reference (MPF)
     - 2.6
     - 2.6
   * - bias block with iref
     - 22.6
     - 24.6
   * - amplifier and bias
     - 245.5 (294.6 uW)
     - 251.8 (302.2 uW)
   * - rest of the stage (sub-ADC, drivers, clock receiver, references)
     - 9.4 uW
     - 9.4 uW
   * - stage
     - 304.0 uW
     - about 312 uW, aim 320 uW at most

Noise at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Input-referred shares (uV)
   :header-rows: 1

   * - Source
     - Present
     - Planned change
     - Planned
   * - input pair
     - 88.4
     - Cm1 and gm1 5 % up
     - 86.3
   * - feed-forward pair
     - 58.1
     - as the input pair
     - 56.7
   * - fold sinks
     - 49.5
     - as the input pair, sinks kept
     - 48.3
   * - stage-1 loads
     - 50.7
     - as the input pair, loads kept at gm/Id 5.5
     - 49.5
   * - stage 2
     - 54.5
     - gm2 10 % up
     - 51.8
   * - stage 3
     - 61.5
     - M3 narrower at the same current
     - 61.5
   * - CM loops
     - 14.1
     - new replicas
     - 14.1
   * - switches and references
     - 62.0
     - summing-switch dummy removed (4 x 27.7)
     - 27.8
   * - hold phase in all
     - 164.4
     -
     - 151.3
   * - sampled kT/C and its switches
     - 111.3
     - vcmi 50 mV higher, no change
     - 111.3
   * - input-referred
     - 198.5
     -
     - 187.8

Nothing in the plan lowers the gm/Id of a load or a sink, so the headroom costs no noise (R34).

Expected figures
~~~~~~~~~~~~~~~~

- rhp_zero_ratio: about 13 at ss_hot, from C2 of about 45 fF instead of 81 fF and a unity-gain frequency that falls
  a little once gm2 puts its LHP zero above it. ota_ac prints the LHP zero and the unity-gain frequency beside it.
- Noise: about 188 uV at ff and 125 C, the worst corner.
- Settling: about 0.17 mV at ss_hot, from a crossover 5 % higher (time constant 24 ns to about 23 ns over 170 ns of
  linear settling) and a phase margin nearer 75 deg.
- Power: about 312 uW at tt, and about 342 uW with a logic of 30 uW.

Faults in the second-pass plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan above was read by one reviewer who had no part in it, with the specification, the present netlists and
benches. Its failing cases come from scratch copies of the ota_ac and cm_loops decks of the extracted amplifier
(a470e55 with this plan), at the corner named, and from ``ota_ac --corner tt --samples 10``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - The planned comparison (MT2 carrying all but 8 uA, MT2I 7 times a diode MN2D of about 1.4 uA, MN2R from
       ntail) gives CMFB2 44.2 deg and 7.74 dB at 52.4 MHz in cm_loops at ff_cold, against 94.9 deg and 13.2 dB
       now. The loop gain rises with m, and a 1 uA diode is a 60 kohm node, not a low-impedance one.
     - serious
     - CMFB2 integrates instead: the mirrored replica current and the sink from iref meet at cm2, which carries a
       series RC to vss whose zero lies below the loop's crossover. Its margins are shown at ff_cold and over the
       10 seeds before the amplifier is resized.
     - cm_loops at every corner; ``make mismatch-loop``.
   * - R39
     - With a diode comparison the stage-3 current still carries the load term. Over the 10 seeds at tt the
       current left for MT2I has a sigma of 3.37 uA, not 1.4 uA, mostly from the MT2/MPF ratio (7.0 % sigma, MNF
       at 0.74 um2). Scaled to the plan, that is -12.8 % to +17.2 % of stage-3 current, about 11 % sigma.
     - serious
     - The integrating comparison has no load term: the replica current equals the reference at DC, so the
       stage-3 current follows only the replicas and the two mirrors. MT2 keeps its gm/Id and carries the nominal
       tail less a few uA, so that MT2I has range for the load mismatch.
     - stage3 current printed by ota_ac; sigma over 10 seeds in ``make mismatch-loop``.
   * - R40
     - The stack table checks sums, but the fixed cascode gate biases decide which device leaves saturation. With
       M3 narrowed to 2.4 um, V2 rose from 0.452 V to 0.501 V at ss_hot and MFCP fell from +23.9 mV to -23.2 mV,
       because ffp is ffcasc (0.246 V) plus VSG(MFC). pcasc comes from a fixed diode, so MPC at gm/Id 16 would
       sit at about -78 mV at ss_hot, and at V1 = 0.445 V the fold cascode MNC would sit at -25 mV at ff_hot.
     - serious
     - Each cascode gate comes from a replica of the device that it biases: pcasc from a replica of MPC on a
       replica of MPI held at its Vdsat plus a margin, ncasc likewise over MS and RS, and ffcasc referred to vcmi
       through a replica of MF. ota_ac prints every gain device's margin.
     - ota_ac's headroom figure at every corner.
   * - R41
     - Over the 10 seeds at tt the sigma of VDS - Vdsat is 9.5 to 9.9 mV on M2, 13.5 to 14.2 mV on MNC, 17 mV on
       MPC and 12 mV on MFP and MFC, and V1's CM has 10.9 mV. The planned hot-corner windows (18 mV for V1 at
       ff_hot) would leave about half of the seeds with a device in triode there.
     - moderate
     - The target stays every gain device saturated at every corner, and the margins over the seeds are printed
       by the mismatch summary. The CMFB1 sense devices (MDA, MDB, 0.725 um2) and the v1ref replica M2R
       (0.515 um2) are enlarged from AVT.
     - ota_ac's headroom figure; ``make mismatch-loop``.
   * - R42
     - A ratio of 13 at ss_hot needs about 55 % less V2 wiring: the plan's cut gives 13.23 in a scratch netlist,
       13.93 with M3 narrowed, 11.76 with only the cuts to vss and to v2n. No layout so far moved the ratio by more
       than 20 %, and a grounded shield turns v2p-v2n coupling into capacitance to ground. Narrowing M3 also lowers
       the ss_hot crossover from 7.142 to 7.044 MHz, so settling would be about 0.19 mV, not 0.17 mV.
     - moderate
     - The layout cut is shown extracted before it is counted, and settling is budgeted with M3 as built. gm1 with
       Cm1 is raised by what the built loop needs at ss_hot.
     - rhp_zero and settling at every corner, extracted.
   * - R43
     - cmref alone spreads from 0.6270 V to 0.6454 V over the 10 seeds (5.6 mV sigma) from MN7 (0.74 um2) and MP7,
       and the replicas run at gm/Id 11 at tt, not 7, so their term is 3.5 %, with M3's own 2.5 % left out. The
       output CM error would be 7.3 to 8.6 mV sigma, an 18 % chance of one seed past 20 mV in 10.
     - moderate
     - cmref is taken from the replica branch itself: the diode MP2D that carries the replica current is drawn as a
       scaled copy of MP3, and its gate is the SC CMFB's reference. The output CM error is then only the replica
       ratio error over MP3's gm/Id and the mismatch of MP3 against MP2D, whatever the stage-3 current is.
     - Output CM printed in every stage_mismatch sample and by ``make mismatch-loop``.

Revised plan
~~~~~~~~~~~~

The plan stands with these changes, made before any resizing:

- CMFB2 integrates at cm2 (R38, R39). The replica current, mirrored by MP2D and MP2M, meets a sink MN2R from ntail
  at cm2, and a series RC from cm2 to vss places the loop's zero. With gm(MT2I) about 100 uS, the replicas' gm
  about 54 uS and the V2 common mode at about 1 pF, a zero of Rc = 20 kohm with Cc = 2 pF gives a crossover near
  14 MHz with the zero about four times below it. The stage-3 current follows the replica ratio and the two mirrors
  only, about 4.5 % sigma.
- cmref is the gate of MP2D, a scaled copy of MP3 (R43), so the output CM error is about 4.6 mV sigma. The former
  cmref branch of hormac_bias (MN7C, MN7, MP7) goes, with its 5 uA at tt.
- pcasc, ncasc and ffcasc come from replicas of the devices that they bias (R40).
- The CMFB1 sense pairs and the v1ref replica are enlarged from AVT (R41).
- The rhp_zero and settling estimates are replaced by the extracted figures of the redrawn layout (R42).
