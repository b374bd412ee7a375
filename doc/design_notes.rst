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
- **Coincident breakpoints.** The driver bench stopped with 'timestep too small' where the clock and the driver's
  input had edges at the same instant; the bench clock starts 5 ns later.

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
  requires ten phases of the stated lengths and residues near -FS, +FS, -FS, +FS.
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
