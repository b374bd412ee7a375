Design notes
============

Each note is a failure met while building the first cut: what was seen, why, and what was changed. Figures come
from ``signoff sim signoff/hormac.toml BENCH --corner tt`` on the schematic netlists unless a note says otherwise.

Amplifier and bias
------------------

- **Latched operating point.** V1 sat at 0.23 V, V2 at 1.17 V and the outputs at 0.16 V. The fold sinks carried
  11 % more than planned because their bias replica was one narrow finger, and CMFB1 could inject only 3 uA a side,
  so the loads never reached the sink current. Every mirror ratio is now a count of equal fingers, and CMFB1
  controls half of the stage-1 load current (0 to 15 uA).
- **No operating point in the small-signal decks.** With the DC loop closed through the inductors, gmin and source
  stepping failed. The decks set ``.nodeset`` on the stage outputs, tails, fold nodes and CMFB nodes.
- **V1 20 mV below its target.** The CMFB1 sense drains sat at vdd and the reference drains at the diode, 0.5 V
  apart. A dummy PMOS diode now loads the sense drains.
- **Feed-forward branch short of headroom.** Two devices needed 0.36 V and had 0.26 V. The feed-forward pair has
  its bulk at vdd, the output device M3 is at L 0.5 um and gm/Id 11 (V2 at 0.43 V), and the cascode is wide and
  short. ota_ac still reports 46 mV of VDS - Vdsat on the feed-forward cascodes, 4 mV under the plan's 50 mV.
- **Right-half-plane zero too low.** rhp_zero_ratio was 10.5 with M3 at L 1 um (C2 about 130 fF). M3 at
  L 0.5 um and 1 kohm of rppd in series with Cm1 moved it above 15. The fitted zero sits next to a left-half-plane
  zero, so the ratio moves with the fit's order; it is a fragile figure.
- **Output CM 21.7 mV high at 125 C.** The stage-3 current was set by CMFB2 as a difference against a fixed tail
  that sat near its triode edge, while the cmref replica was a narrow mirror drifting the other way; ncasc came from
  a long weak diode whose VGS rose 95 mV with temperature. The fixed stage-2 tail now copies a pbias current through
  cascodes that match its VDS, cmref is a full unit finger, ncasc is one fold-cascode finger over rppd, and the fold
  devices are wider. At tt and 125 C ota_ac now gives 94.5 dB and a CM error of 3.5 mV.

- **Output CM spread over corners.** With the SC CMFB replaced by its averaged path, the output CM sat between
  -3.3 and +13.2 mV of vcm over the corners, and the small-signal benches rejected their operating point at ff_hot.
  The stage-3 current per finger differed from the cmref replica's by up to 8 %, because the CMFB2 replicas of the
  output device had their drains on a PMOS diode that follows vdd while the output sits at 0.6 V, and at L 0.5 um
  the current depends on VDS. A cascode now holds the replica drains near 0.3 V and the mirror behind it is 9:8; the
  spread is -2.7 to +4.2 mV.
- **No operating point in ota_ac at -40 C.** With ph1 and ph2 low, both plates of each refresh capacitor sit on
  off transmission gates, and at -40 C leakage no longer defines them. The deck ties each plate to its ph1 level
  through 1 Gohm.

Switches, bootstrap and drivers
-------------------------------

- **Transmission gate too weak at ss_cold.** At L 0.13 um a 4 um / 8 um gate reached 19 kohm near 0.55 V, because
  both thresholds with body effect add up to more than vdd at mid-rail, and the threshold rises at minimum length.
  The switch is now 8 um / 20 um at L 0.35 um: 1.71 kohm worst at ss_cold, under the 2 kohm that the flip-around
  switch may have.
- **Wide single-finger PMOS.** On-resistance rose again above 16 um in one finger (3.66 kohm at 32 um), outside the
  model's fitted finger width. Every wide device is split into 2 um fingers.
- **Summing-node leakage.** The summing node was first tied to vcmi by a transmission gate. Its PMOS cannot conduct
  at 0.30 V, but its drain junction to an n-well at vdd leaked about 2 nA into the floating summing node at 125 C,
  which .noise integrates from 1 kHz to 173 uV. The summing switch is now hormac_sumswitch, an NMOS with a
  half-size dummy: 448 ohm and 0.03 fC of injection at tt (switch bench, ron_sum_ohm and injection_sum_fc).
- **Bootstrapped gate at 1.17 V in the noise deck.** An operating point does not keep the boost capacitor's charge.
  The noise deck charges each boost capacitor through a DC-only inductor path.
- **Bootstrap overstress.** The bootstrap bench now prints VGS, VGD and VDS of every device of the cell, transients
  included, as boosted_peak_v (devices on the boosted gate or the top plate) and logic_peak_v (the rest), with gate
  to bulk apart, from ``signoff sim signoff/hormac.toml bootstrap --corner C`` on the schematic netlists. The first
  cut gave boosted_peak_v of 1.545 V at tt and 1.594 V at ff_cold, and 1.530 V and 1.670 V gate to source. Two
  events cause it. At turn-off MDIS pulled the protected node to vss while the gate was still boosted, so MPROT saw
  1.59 V. At turn-on MTOP joins the top plate to the discharged gate while the bottom plate floats, so the gate's
  charge pulls the bottom plate, and with it pgate, to -0.34 V until MIN conducts (MPG1 1.67 V, MPGU 1.64 V, MCHG
  and MTOP 1.47 V). MDIS is now 0.15 um / 0.6 um, so the gate first falls with the top plate through MTOP. MPROT's
  peak falls to 1.238 V at tt and 1.361 V at ff_cold, where what is left comes at a precharge edge of the bench
  that kicks the held-off gate 40 mV below vss. boosted_peak_v is now 1.327 V at tt, 1.266 V at ss_cold, 1.193 V at
  ss_hot, 1.462 V at ff_cold and 1.448 V at ff_hot, set by the turn-on dip, which is not fixed. logic_peak_v is
  1.522, 1.435, 1.380, 1.662 and 1.613 V in the same order. Attempts run at ff_cold on an edited copy of the cell's
  netlist in the bootstrap bench (schematic):

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Worst VGS, VGD or VDS
       - Why it failed
     * - MBOT released late by a weak inverter
       - 1.61 V
       - the inverter's output was kicked to 1.48 V, and the bottom plate still fell to -0.28 V
     * - MBOT released by an inverter on the protected gate node, MTOP 0.5 um / 1 um
       - 1.59 V
       - the weak MTOP let the gate lag the top plate at turn-off (MIN 1.57 V)
     * - MBOT and MDIS sequenced by a NAND and a NOR of on and a delayed on
       - 2.31 V
       - the slow delay node was kicked beyond both rails (1.52 V with 20 fF on it)
     * - transmission gate from the bottom plate to the input
       - 1.65 V
       - the top plate rose above vdd before the gate did (MCHG)
     * - the NAND and NOR from a loaded three-inverter delay, MTOP 4 um, MPG1 0.15 um / 0.5 um
       - 1.39 V on boosted devices
       - the bottom plate still fell to -0.19 V, and the new logic nodes were kicked up to 0.1 V beyond the rails

  At ff_cold every inverter output in these cells is kicked beyond the rails for tens of picoseconds by its input
  edge; the bench prints the drivers' own as drive_beyond_rails_mv. Devices between the rails therefore cannot be
  held to 1.32 V by a change in the bootstrap alone.
- **Coincident breakpoints.** The driver bench stopped with 'timestep too small' where the clock and the driver's
  input had edges at the same instant; the bench clock starts 5 ns later.
- **Drivers with their fan-out.** The driver and switch benches first loaded every driver with one 0.1 pF capacitor
  or with the switches of the bench. Each driver now carries the gates it drives in hormac, and the clock receiver
  the clock pins of the 18 flip-flops of hormac_ctrl (2.8 fF each in the kit's typical library) and 10 fF of route.
  From ``signoff sim signoff/hormac.toml driver --corner ss_cold`` and ``switch --corner ss_cold``: the slowest
  driver is a DAC select line, 208 ps from input to output and 170 ps from 10 % to 90 %, ph2 gives 205 ps and 159
  ps, and the receiver 411 ps and 332 ps. The switch gates open in 142 ps (DAC), 138 ps (flip-around) and 84 ps
  (summing node), the flip-around switch reaches 1713 ohm at 0.59 V and the summing switch 886 ohm. The 2 ps step
  ceiling of the driver bench took more than 5 CPU-minutes a corner with these loads; 20 ps takes 50 s.

Sub-ADC
-------

- **Offset too large.** With 0.5 um2 latch devices, one 5 mV shift moved the threshold by 2.7 mV, and 12 mismatch
  draws gave about 10 mV rms. The latch devices are now 2 um2; 40 draws give a pooled sigma of 7.7 mV.
- **Idle current read as 20 uA.** The operating point leaves the NOR latch balanced between its states. The idle
  current is read after the first decision.
- **CPU per threshold sample.** A 20 ps step ceiling cost 92 s a sample; 1 ns gives the same decisions in 6.3 s.

Whole stage and benches
-----------------------

- **Whole-stage runs too slow.** The first whole-stage run at tt took more than 15 CPU-minutes for 21 us, with
  about 370 PSP devices at 5 ms an iteration. About 80 % of the time points fall on the clock edges, where the clock
  receiver's fast edges and the co-simulation bridges force picosecond steps. A 5 ns step ceiling, reltol 1e-3 and
  two conversions after reset (instead of six) bring the stage bench to about 18 us of simulated time.
- **Ramp check reading switching glitches.** The first ramp check read Vin exactly at the ph1e edge, where the
  comparators' kickback dips the input pins by about 2.6 % for a fraction of a nanosecond, and the residue at the
  ph2 edge from an output interpolated on a 0.5 ns grid, which caught the opening of the load switches. Every
  sample read as wrong, by up to 73 mV. The MDAC holds the charge from before the kick: read 0.5 ns ahead of the
  ph1e edge and 1 ns ahead of the end of ph2, on the simulator's own time points, the residues lie within 0.28 mV
  of 2 Vin - D Vref at tt.
- **Settling bench judged the wrong steps.** The first settling deck added the long run's extra time on top of a
  stop time that ngspice had already recomputed after ``alterparam``, so the long run had 15 phases and its last four
  had the opposite signs; error_mv read 1006 mV. The deck now uses the recomputed stop time, and the post step
  requires eleven phases of the stated lengths and residues near -FS, +FS, -FS, +FS, -FS.
- **Trapezoidal ringing.** With method=trap and reltol 1e-3 the whole-stage run rang between -200 V and +100 V at
  the clock edges and every residue was wrong. The whole-stage decks use gear.
- **Sign of the current-injection ratio.** The first CM loop gains tended to -0.9 at high frequency. The ratio now
  takes the current into the driver side, and a test checks the formula against a circuit of known loop gain.
- **A positive loop passed.** hormac.loop.margins read a sign error as 250 degrees of phase margin. It now refuses a
  loop whose phase at the lowest frequency lies outside -135 to +45 degrees.
- **Symbol pin order.** The first symbol writer put every input pin first, so the netlist's port order differed from
  the schematic's. tools/make_symbol.py now writes pins in the schematic's order.
- **ngspice traps met.** ``ln`` as a parameter name is read as the natural logarithm inside the kit's wrapper
  expressions; ``vdd`` inside ``.control`` is the node vector, not the parameter; ``destroy`` of a missing plot
  prints "Error:", which voids a run; a foreach over device names inside ``@...[vsat]`` is not expanded.
- **Amplifier open in the last gap.** The reset switches of hormac_ota opened with ph1 at the end of period 14,
  while the top plates still tracked the input for a period after ph1e had opened. The summing nodes then carried
  the input's movement through gap 15 into an open-loop amplifier, which can drive its outputs toward the rails
  before ph2. hormac_ctrl now has a registered output rsta, high from period 8 to the ph2 edge and while rst_n is
  low, and the reset switches take their gates from rsta and rsta_b. The settling bench has a fifth judged
  conversion whose input moves at 3.1 mV/ns from the sampling instant to the ph2 edge. Its moving_error_mv is at
  most 0.019 mV (ff_hot) and error_mv at most 0.021 mV over the five corners, from ``signoff sim
  signoff/hormac.toml settling --corner C`` on the schematic netlists, run before the deck took KLU.
- **Start-up at the fast corners.** In the first cut's sign-off run the output CM at the end of the first
  amplification was 899 mV at ff_cold, and the SC CMFB halves the error each conversion, so it took 10.001 periods.
  hormac_ctrl now drives preset while rst_n is low. It ties both outputs to vcm and cmc to cmref through small
  transmission gates in the SC CMFB, so the sense capacitors start with the charge of the balanced state. The stage
  bench counts the start-up (cm_settle_periods) and prints the CM at the first amplification end (cm_first_mv).
  From ``signoff sim signoff/hormac.toml stage --corner C`` on the schematic netlists:

  .. list-table::
     :header-rows: 1

     * - Corner
       - cm_first_mv
       - cm_settle_periods
     * - tt
       - 605.2
       - 4.001
     * - ss_cold
       - 458.4
       - 9.001
     * - ss_hot
       - 503.8
       - 8.001
     * - ff_cold
       - 609.9
       - 5.001
     * - ff_hot
       - 620.4
       - 5.001

  ss_cold is worse than in the first cut (7.001). There the preset gates are 0.5 um / 0.13 um and pass 0.6 V
  poorly at 1.08 V and -40 C, and the supply is full for only 30 ns before rst_n rises. The class-A output stage
  then holds the outputs 142 mV low when the preset ends. Keeping preset high through the first sampling phase
  (the amplifier is in reset there anyway) and wider preset gates should remove it; that was not run.
- **Settling droop at ff_hot.** The residue after 875 ns was 20 uV smaller than after 218.75 ns (droop_uv 20.36 at
  ff_hot in the settling runs above). The leaking junctions on each summing node are the n+ to p-substrate
  junctions of hormac_sumswitch: the drain of XMN and both diffusions of its dummy XMD, reverse-biased by vcmi
  (0.30 V). An operating point of hormac_sumswitch alone at ff_hot, off, with both sides at 0.30 V, puts 152 pA
  into the summing node, the junctions and the dummy's gate together. It is the same on both sides, so it moves the
  output CM by about 0.3 mV/us and cancels in the residue. Read along the long phase, the differential output moves
  by about 20 uV between 219 ns and 300 ns and by 0.2 uV from 300 ns to 875 ns, so the figure is mostly the tail of
  the settling, not a leak. The output CM, whose cmc node floats in the hold phase, falls by 0.48 mV over the same
  575 ns.
- **Mismatch ramp skipped its first level.** The staircase of stage_mismatch stepped one conversion early, so its
  twelve judged conversions held the levels from -0.25 V up, with +0.5 V twice, and -0.5 V was never judged. Each
  conversion k now samples level k.
- **CPU time of the whole-stage benches.** The first cut spent 193 CPU-minutes in CI, 146 of them in stage and
  stage_mismatch, at about 26 CPU-seconds a period. About 80 time points fall on each clock period, mostly after
  the four breakpoints of the bench clock's edges. A larger trtol left the time points as they were and 0.1 ns
  clock edges removed 1 % of them, and a smooth clock source without breakpoints stopped the co-simulation with a
  time reversal in the Icarus shim. What was kept: KLU (the same residues within 0.2 uV in two thirds of the CPU
  time, on a copy of the stage deck cut to 4 us and run at tt), a 10 ns step ceiling, no conversions between reset
  and the ramp (the preset sets the CM), and in stage_mismatch a 200 ns supply ramp. The stage ramp has 24 samples,
  43.5 mV apart, from -0.5 V to +0.5 V. Both ends are samples, and each threshold has three samples inside its 60
  mV band and a judged decision on either side (71 mV below and 103 mV above -Vref/4, and the mirror at +Vref/4).
  The residues of code 1 reach +-0.22 V, as with 32 samples. The run reaches period 26. CPU time, from
  ``/usr/bin/time`` around ``signoff sim -j 1`` of each bench on the schematic netlists, measured while other
  simulations shared the machine (load average 3 to 8), so the figures run high:

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - CPU seconds
     * - stage
       - tt, ss_cold, ss_hot, ff_cold, ff_hot
       - 674, 701, 633, 837, 802 (61 minutes)
     * - stage_mismatch
       - 10 samples at tt
       - 3679 (61 minutes)
     * - settling
       - tt, ss_cold, ss_hot, ff_cold, ff_hot, before KLU
       - 141, 141, 138, 180, 149 (12.5 minutes)
     * - ota_ac, loop, cm_loops, noise
       - tt (noise at 125 C)
       - 5.5, 10.4, 11.5, 10.2
     * - switch, bootstrap, driver
       - ss_cold, ff_cold, ss_cold
       - 8.9, 56.5, 50.9

  With thresholds at its first-cut 10 minutes the schematic configuration comes to about 150 CPU-minutes here,
  above the 110 that would leave room for the extracted amplifier within 150. The 4 us copies ran at about 20
  CPU-seconds a period on a quieter machine, which would put stage and stage_mismatch at about 45 and 42 minutes.

Noise attempts
--------------

The noise row is 200 uV input-referred at 125 C. Each attempt was run with
``signoff sim signoff/hormac.toml noise --corner tt --at temp=125`` after ota_ac, cm_loops and loop at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - input_uvrms
     - Kept
   * - start
     - first cut after the 125 C operating-point fix
     - 283.9
     - 
   * - 1
     - Rz removed, Cm1 straight to the output
     - 279.8
     - no, its 4 uV came from a slower amplifier (40 to 33 MHz)
   * - 2
     - stage-1 load driven by CMFB1 alone at low gm/Id, pcasc lowered
     - 276.9 (281.4 without attempt 1)
     - yes
   * - 3
     - stage 1 and the feed-forward pair scaled 1.5 times, Cm1 2.1 pF
     - 267.9
     - no, 52 uW more and 1.4 mV of stage-1 headroom
   * - 4
     - hormac_sumswitch on the summing nodes; the next stage's sampling switches (71 uV, its own kT/C) printed
       apart as next_stage_uvrms and left out of the figure
     - 209.5
     - yes

After attempt 4 the amplifier's groups add up to 172.3 uV and must fall to 160.5 uV to meet the row. Attempt 3's
amplifier with attempt 4's other shares would give about 197 uV by root sum of squares, an estimate that was not run.
The row stays in ``signoff/pending`` with 209.5 uV.
