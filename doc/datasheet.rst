HORMAC datasheet
================

HORMAC is the first stage of a 10-bit, 2 MS/s pipeline ADC on IHP SG13G2, built from sg13_lv devices for a supply
of 1.08 V to 1.32 V and a junction temperature of -40 C to 125 C. The stage samples a 1.0 Vpp differential input,
compares it with plus and minus Vref/4 and amplifies the residue 2 Vin - D Vref by two within a 218.75 ns window for
the next stage (Vref = 0.5 V differential, D = -1, 0 or +1).

Design
------

We built the stage around a 1.5-bit flip-around MDAC with bottom-plate sampling. Each side has a sampling
capacitor split in two halves of 0.25 pF and a feedback capacitor of 0.5 pF (cap_cmim). During ph1 the halves and
the feedback capacitor track the input through gate-bootstrapped switches, and ph1e opens the bottom plates one
period before ph1 ends, which sets the sampling instant. During ph2 the feedback capacitor closes the loop around
the amplifier and each half is connected to vrefp or vrefn by the registered decisions, so D = 0 needs no switch at
mid-rail.

The sub-ADC is two StrongARM comparators with differential-difference inputs, whose thresholds come from an rppd
ladder between vrefp and vrefn. They decide at the strobe edge, which falls with the opening of ph1e.

The control block hormac_ctrl counts 16 periods of the 32 MHz clock per conversion. It registers every phase on
one clock edge, so ph1 and ph2 never overlap, registers the two decisions and the stage code (D + 1) once a
conversion, and decodes the DAC select lines from ph2 and the decisions.

The amplifier
~~~~~~~~~~~~~

hormac_ota is a fully differential three-stage OTA with multipath reversed nested Miller compensation:

- stage 1 is a PMOS-input folded cascode at an input common mode of 0.30 V (vcmi), with short input devices to keep
  the summing-node capacitance small and rppd-degenerated fold sinks for low noise;
- stage 2 is an NMOS pair with PMOS current-source loads;
- stage 3 is a class-A NMOS common source with a PMOS source driven by the switched-capacitor CMFB;
- Cm2 (0.8 pF) closes the inner Miller loop from V2 to V1, and Cm1 (2.6 pF, in series with 1 kohm of rppd) closes
  the outer loop from each output to the opposite V1;
- a feed-forward pair, a copy of the input pair with the same tail current, drives V2 through cascodes.

Plain reversed nested Miller compensation leaves a right-half-plane zero near the unity-gain frequency. The
feed-forward pair, with gmf = gm1 by construction, cancels it, and the zero that remains lies near gm3/C2. The
series resistor moves that zero further out. More resistance would leave a slow doublet in the settling.

Three loops hold the common mode. CMFB1 compares V1 with v1ref in two differential-difference pairs and sets the
stage-1 loads. CMFB2 senses V2 through scaled replicas of the output devices, because V2 sits at one VGS of the
output device and no stacked pair can sense it at 1.08 V. The output common mode is held at vcm by a
switched-capacitor CMFB with 100 fF sense and refresh capacitors per side. Reset switches short the outputs, V1 and
V2 pairwise from the first sampling period to the ph2 edge. A preset ties the outputs to vcm and cmc to cmref from
reset to the first ph2 edge, so the first conversion starts near its common mode.

The schematic below is placed by signal flow, with the size reasons beside the devices. Its wire loads are
estimated capacitors that the LVS netlist leaves out. The amplifier is drawn by ``layout/hormac_ota.py`` and every
row of the table below simulates it as extracted from that layout.

.. image:: hormac_ota_schematic.png
   :alt: hormac_ota schematic

.. image:: hormac_ota_layout.png
   :alt: hormac_ota layout

The schematic picture is written by ``make schematic-png`` and the layout picture by ``layout/snapshot.py``. The
drawn amplifier is 55866 um2 in ``signoff run signoff/hormac_ota.toml`` of the same CI run, which passes DRC, LVS and
ota_dc_gain.

Ports
-----

The stage (``hormac`` in ``spice/hormac.spice``) carries the ports of the control block as well, because
hormac_ctrl is simulated as SystemVerilog beside the transistors. All common-mode levels are references from the
test bench and do not follow vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Level and use
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, one supply for every block
   * - vinp, vinn
     - input
     - 0.6 V common mode, 1.0 Vpp differential full scale
   * - vrefp, vrefn
     - input
     - 0.85 V and 0.35 V
   * - vcm
     - input
     - 0.6 V, output common mode and SC CMFB reference
   * - vcmi
     - input
     - 0.30 V, amplifier input common mode for bottom-plate sampling
   * - iref
     - input
     - 5 uA reference current into the bias block
   * - clk
     - input
     - 32 MHz clock, 0 to vdd
   * - voutp, voutn
     - output
     - 0.6 V common mode, residue of plus and minus 0.5 V differential into the next stage's sampling network
       (load under Operating conditions)
   * - clk_core
     - output
     - clock after the receiver, to hormac_ctrl
   * - cmp_hi, cmp_ge_lo
     - output
     - comparator decisions (input above +Vref/4, input above -Vref/4), to hormac_ctrl
   * - ph1_in, ph1e_in, ph2_in, strobe_in, rsta_in, preset_in
     - input
     - phases from hormac_ctrl, each into its own driver
   * - dpa_in, dna_in, dpb_in, dnb_in
     - input
     - DAC select lines from hormac_ctrl

The control block has these ports:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - conversion clock (clk_core of the stage)
   * - rst_n
     - input
     - asynchronous reset, active low, held low until the supply ramp ends
   * - cmp_hi, cmp_ge_lo
     - input
     - decisions B and A of the comparators
   * - ph1, ph1e, ph2, strobe
     - output
     - sampling, early sampling, amplification and comparator strobe
   * - rsta
     - output
     - amplifier reset, from the first sampling period to the ph2 edge, and high in reset
   * - preset
     - output
     - SC CMFB preset, from reset to the first ph2 edge
   * - dpa, dna, dpb, dnb
     - output
     - DAC select, ph2 gated by the registered decisions
   * - code[1:0]
     - output
     - D + 1, that is A + B

Timing
------

A conversion is 16 periods of the 32 MHz clock (500 ns). Every phase of hormac_ctrl changes on the same clock
edge, and the DAC select lines follow ph2 by one gate delay.

.. list-table::
   :header-rows: 1

   * - Periods
     - ph2
     - ph1
     - ph1e
     - strobe
     - rsta
     - Action
   * - 0 to 6
     - 1
     - 0
     - 0
     - 0
     - 0
     - amplification, 218.75 ns
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - gap
   * - 8 to 13
     - 0
     - 1
     - 1
     - 0
     - 1
     - sampling, amplifier in reset
   * - 14
     - 0
     - 1
     - 0
     - 1
     - 1
     - sampling instant, comparators decide
   * - 15
     - 0
     - 0
     - 0
     - 0
     - 1
     - gap, decisions registered, amplifier still in reset

The amplifier reset lasts to the ph2 edge because the top plates track the input for one more period after ph1e
opens. The DAC select lines follow the registered decisions A (above -Vref/4) and B (above +Vref/4) during ph2:

.. list-table::
   :header-rows: 1

   * - Half
     - To vrefp
     - To vrefn
   * - Cs+a
     - A (dpa)
     - not A (dna)
   * - Cs+b
     - B (dpb)
     - not B (dnb)
   * - Cs-a
     - not A
     - A
   * - Cs-b
     - not B
     - B

Operating conditions
--------------------

Every row is judged at the specification's five corners. The resistor, capacitor and HBT corners of the kit follow
the process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - rppd, cap_cmim, HBT
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 1.08 V
     - 125 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case
   * - ff_hot
     - fast
     - 1.32 V
     - 125 C
     - best case

The noise row is judged at 125 C at each process and supply corner. The test benches drive the stage through
source impedances (100 ohm on the input, 50 ohm on the references, vcm and vcmi, 10 Mohm beside iref) and load
each output with the next stage's sampling network, two 0.25 pF cap_cmim halves with their bottom plates at vcmi,
each behind a hormac_switch transmission gate that is closed during ph2 and set to vrefp or vrefn by the next
stage's DAC during ph1. The settling, noise and loop rows hold for this load. A next stage that samples through a
half-size copy of the stage's own input network, with its bootstrapped switches, fails the settling row at ss_hot.

Results
-------

The table lists every row of the specification with the worst figure of the run and its corner. The source says
what was simulated:

- extracted: the drawn amplifier from Magic, with the fingers of each device merged under the schematic's name,
  inside the schematic capacitor array and the rest of the stage;
- schematic: schematic netlists with junction areas and estimated wire loads (the sub-ADC row, which involves no
  amplifier);
- model: the real-number SystemVerilog model;
- RTL and routed logic: the logic bench and the flow of hormac_ctrl.

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. It adds the sampled
noise across the capacitors and the hold-phase noise across the next stage's capacitors, referred to the input.
A row that is missed or has no figure stays on the list of open items in ``signoff/pending``, which gives its reason
and its best figure.

.. include:: datasheet_rows.rst

Poles and zeros
---------------

The specification asks the datasheet to show no right-half-plane zero below ten times the unity-gain frequency. We
fit a pole-zero model to the open-loop response of the ota_ac bench below 3 GHz (``hormac/polezero.py``, as the
bench's own post step does) and take the lowest right-half-plane zero over the unity-gain frequency of the fitted
model. Pole-zero pairs that cancel within the fit's error are merged before the zeros are read.

In the CI run on a clean clone of commit 109293c, no right-half-plane zero lies below ten times the unity-gain
frequency at any corner. The lowest ratio is 10.74 at ss_cold, and 11.22 at ss_hot, where it was 9.54 before V2 was
routed in one short shielded channel. The generated table below repeats the fit for the run folder that it names.
Note that the fitted zero sits next to a left-half-plane zero, so the ratio is a fragile figure. The layout attempts
are recorded in the design notes (sections Layout and V2 routed short).

.. include:: datasheet_poles.rst

Plots
-----

The plots below are written by ``make datasheet`` from the same run folders as the tables, and each names its run
folder in its lower left corner.

.. image:: ota_bode.png
   :alt: Open-loop gain and phase at tt and at the corner with the lowest ratio

Open-loop gain and phase of the amplifier at tt and at the corner of the lowest right-half-plane zero ratio, with
the fitted pole-zero model dashed (ota_ac bench).

.. image:: settling.png
   :alt: Settling of five full-scale residue steps at tt

The five judged full-scale steps of the settling bench at tt, and the distance of each residue from the residue of
an 875 ns phase. The row judges the distance at the end of the 218.75 ns phase against 0.25 mV (red).

.. image:: noise_shares.png
   :alt: Shares of the input-referred noise power at tt and 125 C

Shares of the input-referred noise power at tt and 125 C, by group of devices (noise bench). The next stage's own
sampling switches are left out, because the next stage counts them.

.. image:: stage_ramp.png
   :alt: Residue of the whole stage over its ramp at tt

Residue of the whole stage over its ramp at tt, from the stage bench of the last CI run (``make stage`` writes it
from a run of its own).

Model spectrum
~~~~~~~~~~~~~~

.. image:: model_spectrum.png
   :alt: Output spectrum of the real-number model at tt

Spectrum of the real-number model with an ideal 9-bit back end at tt, 4096 coherent points with 2039 input cycles
(0.9956 MHz at 2 MS/s, -0.5 dBFS), rectangular window, every bin but DC and the tone counted as noise and
distortion (model bench of the last CI run, written by ``python3 -m hormac.spectrum plot`` from its tt folder).

Real-number model
-----------------

``model/hormac_stage.sv`` models one conversion with its equations. The input is sampled at the falling edge of
ph1e with its kT/C noise, and the comparators decide on the input at the strobe against plus and minus Vref/4 with
their fitted offsets. The residue is ((Cs_a + Cs_b + Cf) Vs - (Cs_a Da + Cs_b Db) Vref) / Cf, divided by
1 + 1 / (A0 beta) with beta = Cf / (Cs_a + Cs_b + Cf + Cp), so each half of the sampling capacitor carries its own
DAC weight. The output then slews and settles over the real length of the ph2 window, with a loop gain
wu (1 + s/wz) / (s (1 + s/wp)). The zero stands for the feed-forward path, which holds the hold-loop phase margin
above 90 degrees at four corners, where two plain poles cannot. The amplifier's hold noise is added at the end of
the phase, and the next stage's own sampling noise at the back end. ``model/hormac_model_top.sv`` drives the
stage from hormac_ctrl and quantises the residue with an ideal 9-bit back end, and runs under Verilator with fixed
seeds.

The model bench (``hormac/post/model.py``) fits the parameters at each corner from its own runs of the blocks,
with the amplifier extracted:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - Cs_a, Cs_b, Cf
     - the cap_cmim sizes of hormac_caps in the netlist under test and the kit's capacitance at the corner
   * - Cp, A0, beta, crossover, phase margin
     - the hold-loop AC run (the loop bench's deck); Cp from beta and the capacitors
   * - loop time scale, reset fraction
     - the last pre-roll conversion of a short MDAC run with driven phases, at reltol 1e-4
   * - slew rate, Vref at the pins
     - the same MDAC run: the median of the largest 10 ns rates of its judged steps, and the mean reference
       at the ends of its phases
   * - threshold offsets
     - the sub-ADC run of the thresholds bench's deck
   * - sampled, hold and next-stage noise
     - the noise bench's .noise runs at the corner's temperature, an estimate

The same MDAC run converts ten judged conversions with forced decisions (every decision pair, the bubble
included, full-scale residues of both signs and inputs near both thresholds). The model converts the same inputs
with its noise off, and row model_agreement takes the largest difference between the two residues. A sampling
capacitor unit typed ten times too small moves Cs_a in the model as well as in the transistor run, and the model's
sndr then falls to about 17 dB.

Control logic
-------------

hormac_ctrl is synthesised, placed and routed by the kit's stock OpenROAD flow (``flow/run.sh``) in a 140 um by
140 um die, and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. Its
power at 2 MS/s comes from the typical Liberty corner with the switching activity of a gate-level run of the routed
netlist. The phase registers and the top bit of the count take a clock gated to the five edges of a conversion at
which a phase changes, and the decisions and code a clock gated to one edge, each through the kit's clock gate
sg13g2_lgcp_1, so only the three low bits of the count are clocked every period. The self-checking testbench
(``tb/hormac_logic_tb.sv``) runs hormac_ctrl with the model for 36 conversions and checks the phase lengths, the
gaps, the DAC select table and the residue. The reset test (``tb/hormac_ctrl_reset.sv``) releases rst_n at ten
points of the count in Icarus and counts unknown outputs.

.. image:: hormac_ctrl_routed.png
   :alt: Routed hormac_ctrl

The routed control block (``make flow-image``, from a run of ``make flow``).
