# HORMAC

HORMAC is the first stage of a 10-bit, 2 MS/s pipeline ADC on IHP SG13G2 (sg13_lv MOS, 1.08 V to 1.32 V,
-40 C to 125 C). It is a 1.5-bit flip-around MDAC with bottom-plate sampling, a two-comparator sub-ADC and a
small control block. The amplifier is a fully differential three-stage OTA with multipath reversed nested Miller
compensation: a feed-forward transconductor from the OTA input to the second-stage output, with gmf = gm1,
cancels the right-half-plane zero that plain reversed nested Miller compensation leaves. The stage samples
1.0 Vpp differential, resolves it against plus and minus Vref/4, and amplifies the residue 2 Vin - D Vref by two
in a 218.75 ns window for the next stage.

```
             +------------------------------- hormac --------------------------------+
 vinp/vinn --+-> hormac_bootstrap --> hormac_caps (Cs/2, Cs/2, Cf) --> X+/X- --> hormac_ota --+--> voutp/voutn
             |                            ^   ^                                   |           (next stage)
             |          vrefp/vrefn ------+   +-- hormac_sumswitch to vcmi (ph1e)  |
             +-> hormac_subadc: hormac_ladder, 2 x hormac_comparator --> cmp_hi, cmp_ge_lo
                                                                             |
 clk -> hormac_clockrx -> hormac_ctrl (SystemVerilog) -> hormac_driver x 8 --+--> switches, strobe
 iref -> hormac_bias (cascode mirrors, CMFB references) -> hormac_ota
```

## Results

The amplifier is drawn (`layout/hormac_ota.py`, clean in DRC and LVS) and every row below simulates it as extracted
from its layout, inside the schematic capacitor array and the rest of the stage, whose blocks are schematic netlists
with junction areas and estimated wire loads. Corners are the specification's five (tt is 1.20 V and 27 C). The
outputs drive the next-stage load that the datasheet's operating conditions name. Every row of the specification is
met and `signoff run signoff/hormac.toml` ends SIGNOFF PASS. The whole stage converts its ramp correctly at every
corner and over mismatch, and starts up within 6.001 periods at every corner. The real-number model, with parameters
fitted at each corner from block runs of the extracted amplifier, meets the SNDR row and agrees with the transistor
residues, and the control logic passes its self-checking bench, its reset test and the OpenROAD flow. The design
targets of the amplifier's second pass that are not met yet (headroom, stage-3 current over mismatch, the settling,
noise and rhp_zero aims) are listed in `signoff/pending` with their best figures.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| dc_gain, open-loop DC gain | at least 80 dB (stretch 90 dB at tt) | 105.39 dB | 86.53 dB (ff_hot) | extracted | met, stretch met |
| rhp_zero, lowest right-half-plane zero over unity-gain frequency | at least 10 | 16.75 | 10.74 (ss_cold) | extracted | met |
| loop_phase_margin, hold phase | at least 50 deg | 95.11 deg | 82.51 deg (ff_hot) | extracted | met |
| loop_gain_margin, hold phase | at least 8 dB | 19.74 dB | 17.00 dB (ss_cold) | extracted | met |
| cm_phase_margin, worst of three CM loops | at least 50 deg | 62.80 deg | 54.59 deg (ff_cold) | extracted | met |
| cm_gain_margin, worst of three CM loops | at least 8 dB | 14.02 dB | 13.12 dB (ff_cold) | extracted | met |
| settling, against an 875 ns phase | at most 0.25 mV | 0.0071 mV | 0.2352 mV (ss_hot) | extracted | met |
| noise, input-referred at 125 C, estimate from .noise | at most 200 uV | 183.6 uV | 190.4 uV (ff) | extracted | met |
| threshold, 20 mismatch samples a corner | at most 60 mV | 15.6 mV | 16.9 mV (ss_cold) | schematic (sub-ADC) | met |
| function_typical, wrong ramp samples | 0 | 0 of 24 | | extracted | met |
| function_corners, wrong ramp samples | 0 | 0 of 24 | 0 of 24 at every corner | extracted | met |
| function_mismatch, 10 mismatch samples | 0 | 0 in every sample | | extracted | met |
| power, 2 MS/s, references and bias included | at most 360 uW (stretch 200 uW) | 304.08 uW | | extracted | met, stretch missed |
| startup, output CM within 5 mV, periods from the ramp's start | at most 10 | 3.001 | 6.001 (ss_cold) | extracted | met |
| sndr, near-Nyquist input, ideal back end | at least 58 dB | 60.14 dB | 59.69 dB (ff_hot) | model, extracted amplifier | met |
| model_agreement, end-of-phase residue against the transistor MDAC | at most 0.5 mV | 0.0508 mV | 0.2637 mV (ss_hot) | model, extracted amplifier | met |
| logic_bench, failed checks over 36 conversions | 0 | 0 | | RTL with the model | met |
| logic_reset, outputs unknown after 10 releases of rst_n | 0 | 0 | | RTL, Icarus | met |
| flow_setup, slow and fast corners, 5 % derate | at least 0 ns | | 23.6 ns | routed logic | met |
| flow_hold, slow and fast corners, 5 % derate | at least 0 ns | | 0.111 ns | routed logic | met |
| flow_violations, routing DRC, antenna, unrouted, slew, capacitance, fanout | 0 | 0 | | routed logic | met |
| goal power_with_logic_uw: power plus the logic's 25.17 uW at 2 MS/s | at most 360 uW | 329.25 uW | | extracted and routed logic | met |
| hormac_ota: DRC, LVS, ota_dc_gain | clean, match, at least 80 dB | 105.39 dB | 86.53 dB (ff_hot) | extracted | met |

Every figure comes from the CI run `bash .ci/run` on a clean clone of commit 109293c, with a copy of the shared
documents beside it and an empty HOME (`signoff run -j 8` of `signoff/hormac.toml` and `signoff/hormac_ota.toml`;
reports in `build/signoff/*/report.json`). This tree differs from that commit in its documents only. The sndr and
model_agreement rows come from the real-number model, whose parameters the model bench fits at each corner from
its own runs of the extracted amplifier in the MDAC. The logic rows come from its RTL, and the flow rows from the
routed block. "Extracted" means the drawn amplifier's netlist from Magic with its fingers merged, and the sub-ADC
row involves no amplifier. The noise figure is an estimate from .noise, because ngspice has no periodic noise
analysis: at tt the sampled noise across the capacitors (106.0 uV) and the hold-phase noise across the next stage's
capacitors, input-referred (149.9 uV), with the next stage's own switches (53.8 uV) printed apart. The offset
fitted over the ramp is within 0.13 mV at every corner and between -5.7 mV and +5.4 mV over the mismatch samples,
whose power spreads from 254.7 to 340.2 uW and whose output CM lies between 25.7 mV below and 41.9 mV above vcm at
the ends of the judged conversions. The drawn amplifier is 55866 um2. The logic's power, 25.17 uW, is taken at the
typical Liberty corner from the activity of a gate-level run of the routed netlist, and the goal adds it to the
stage's 304.08 uW. The planted faults are caught in the same run: crossed feed-forward drains fail
loop_phase_margin (37.13 deg at ff_hot), a sampling capacitor unit ten times too small fails sndr (16.66 to 16.68 dB
at every corner), an amplification window one period short fails logic_bench (70 failed checks), and a dropped via
fails lvs of hormac_ota. CI took 1044 s on 8 cores and 90.2 CPU-minutes (signoff/hormac.toml 958 s and
88.1 CPU-minutes, signoff/hormac_ota.toml 17 s and 0.8 CPU-minutes), with one more design job sharing the machine;
CI prints the run time of each bench as well (the stage's mismatch runs 33.9 and its corner runs 33.1
thread-minutes, the thresholds 8.9, settling 8.1 and the model with its fault 10.9).

The summing switch has no dummy device, which took the noise at ff from 198.5 uV to 190.4 uV, and V2 is routed in one
short channel, shielded by vss and apart from the outputs, which took the rhp_zero ratio at ss_hot from 9.54 to
11.22. What extraction moves against the schematic, and each layout attempt, is in `doc/design_notes.rst`.

![The drawn amplifier](doc/hormac_ota_layout.png)

![Residue of the whole stage over its ramp at tt](doc/stage_ramp.png)

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`), xschem, KLayout, Magic, Netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow
scripts under `FLOW_HOME` (`/opt/orfs/flow`), GNU Make, Python 3, and the sign-off command `signoff`, which the
project needs for its sign-off and for the extraction of the drawn amplifier. `make check` and `make stage` install
the Python packages that the code imports (numpy, scipy, matplotlib and pytest). Only a run of `signoff run` whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open
items in `signoff/pending`.

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make stage` | builds the netlists, the control logic and the extracted amplifier, runs the whole stage converting its ramp at tt, prints its figures and writes `doc/stage_ramp.png` |
| `make check` | builds everything and runs the pytest suite of the measurement code |

Longer runs, not in CI, are make targets: `make mismatch-loop` (loop, ota_ac and cm_loops over the ten fixed seeds at tt),
`make crossed` (the block benches at the crossed corners of `signoff/crossed/hormac_crossed.toml`) and
`make overrange` (the whole stage recovering from inputs beyond the full scale, at the five corners). Other targets:

| Command | What it does |
|---|---|
| `make model` | builds the real-number model under Verilator into `build/model/` (part of `make`) |
| `make logic` | builds the self-checking logic bench under Verilator and the Icarus reset test into `build/logic/` (part of `make`) |
| `make flow` | runs `hormac_ctrl` through the OpenROAD flow into `build/flow/`; `make flow-image` also writes `doc/hormac_ctrl_routed.png` |
| `make datasheet` | writes the datasheet's tables and plots from a finished `signoff run` (`DATASHEET_RUNS`, default `build/signoff/hormac`) |
| `make model-spectrum`, `make schematic-png` | the model's spectrum and the amplifier schematic's picture for the datasheet |

`bash .ci/run` is what CI runs: it installs the Python packages, builds from source, calls `make check`, then runs
`signoff run` on every configuration in `signoff/` (`hormac.toml` for the whole stage, `hormac_ota.toml` for the
drawn amplifier's DRC, LVS and gain) and prints the wall and CPU time of each one, the run time of each of its
benches (`hormac/benchtime.py`) and the open items.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with symbols written by `tools/make_symbol.py` |
| `spice/` | hand-written SPICE levels: `hormac_mdac`, `hormac_subadc`, `hormac` |
| `rtl/` | `hormac_ctrl.sv`, its co-simulation wrapper for ngspice's d_cosim, and the simulation model of the kit's clock gate `sg13g2_lgcp_1` |
| `model/` | the real-number SystemVerilog model of the stage, `hormac_stage.sv`, and its Verilator top with the ideal back end |
| `tb/` | the self-checking logic bench, the Icarus reset test and the gate-level activity bench of the flow |
| `flow/` | the OpenROAD flow configuration, constraints and report scripts of `hormac_ctrl` |
| `layout/` | `hormac_ota.py`, the KLayout script that draws the amplifier from the kit's PCells, and its snapshot script |
| `benches/` | ngspice decks, one per bench, with the whole-stage rig in `benches/include/` |
| `hormac/` | measurement code (Python) and the benches' post steps in `hormac/post/` |
| `tests/` | pytest tests, their input files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the limits copied from the specification, and the open items |
| `doc/` | datasheet, design review, design notes and the datasheet's plots |

`make` writes the simulation netlists of every leaf into `build/sim/`, the LVS netlists, without the wire-load
capacitors, into `build/lvs/`, the amplifier's layout into `build/gds/`, and its extracted netlist, with the gate
fingers of each device merged under the schematic's name (`hormac/pexmerge.py`), into `build/pex/`.

## Control timing

The control block counts 16 periods of the 32 MHz clock per conversion. Every phase is a flip-flop output and all
of them change on one clock edge, so ph1 and ph2 never overlap. The phase registers are clocked only at the five
edges where a phase changes, and the decision registers once a conversion, each group through the kit's clock gate
sg13g2_lgcp_1.

| Periods | ph2 | ph1 | ph1e | strobe | rsta | Action |
|---|---|---|---|---|---|---|
| 0 to 6 | 1 | 0 | 0 | 0 | 0 | amplification, 218.75 ns |
| 7 | 0 | 0 | 0 | 0 | 0 | gap |
| 8 to 13 | 0 | 1 | 1 | 0 | 1 | sampling, OTA in reset |
| 14 | 0 | 1 | 0 | 1 | 1 | sampling instant, comparators decide |
| 15 | 0 | 0 | 0 | 0 | 1 | gap, decisions registered, OTA still in reset |

The amplifier reset rsta lasts to the ph2 edge because the top plates track the input for one more period after
ph1e opens. From reset to the first ph2 edge, preset ties the outputs to vcm and the SC CMFB's control node to
cmref, so the first conversion starts near its common mode.

The DAC select lines are gates of the registered ph2 and the registered decisions A (above -Vref/4) and B (above
+Vref/4). ph2 and the decisions never change on the same edge, so the lines cannot glitch. `code` is registered with
the decisions and is A + B, that is D + 1.

## Documents

- `doc/datasheet.rst`: the datasheet, with the rows of the last CI run, the amplifier's poles and zeros at each
  corner, and its plots.
- `doc/design_review.rst`: the faults found in the plan before design, and the test or run that covers each.
- `doc/design_notes.rst`: the design failures met, with cause and fix, the recorded noise attempts, the layout and
  what extraction moved.
- `doc/hormac_ota_layout.png`: the drawn amplifier.
