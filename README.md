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

First cut, on schematic netlists at the five corners of the specification (tt is 1.20 V and 27 C). The whole stage
converts its ramp correctly at every corner and over mismatch. Two rows are not met yet, noise and start-up at the
fast corners, and the model, logic and flow rows wait for their parts; `signoff/pending` lists each with its
reason. The amplifier is not drawn yet.

| Row | Limit | tt | Worst other corner | Status |
|---|---|---|---|---|
| dc_gain, open-loop DC gain | at least 80 dB (stretch 90 dB at tt) | 105.3 dB | 85.6 dB (ff_hot) | met |
| rhp_zero, lowest right-half-plane zero over unity-gain frequency | at least 10 | 25.7 | 12.1 (ss_hot) | met |
| loop_phase_margin, hold phase | at least 50 deg | 79.5 deg | 66.3 deg (ff_hot) | met |
| loop_gain_margin, hold phase | at least 8 dB | 23.0 dB | 19.8 dB (ss_cold) | met |
| cm_phase_margin, worst of three CM loops | at least 50 deg | 65.8 deg | 58.6 deg (ff_cold) | met |
| cm_gain_margin, worst of three CM loops | at least 8 dB | 14.6 dB | 13.7 dB (ff_cold) | met |
| settling, against an 875 ns phase | at most 0.25 mV | 0.0003 mV | 0.020 mV (ff_hot) | met |
| noise, input-referred at 125 C, estimate from .noise | at most 200 uV | 210.0 uV | 222.5 uV (ff) | not met, pending |
| threshold, 20 mismatch samples a corner | at most 60 mV | 15.6 mV | 16.9 mV | met |
| function_typical, wrong ramp samples | 0 | 0 of 32 | | met |
| function_corners, wrong ramp samples | 0 | 0 of 32 | 0 of 32 at every corner | met |
| function_mismatch, 10 mismatch samples | 0 | 0 in every sample | | met |
| power, 2 MS/s, references and bias included | at most 360 uW (stretch 200 uW) | 265.1 uW | | met; stretch missed |
| startup, output CM within 5 mV, periods from the ramp's start | at most 10 | 9.0 | 10.001 (ff_cold, ff_hot) | not met at ff, pending |
| sndr, model_agreement | 58 dB, 0.5 mV | | | model not built, pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | | | logic bench and flow not built, pending |

Every figure comes from the sign-off run `signoff run -j 8 signoff/hormac.toml` of this tree (report in
`build/signoff/hormac/report.json`) on the schematic netlists, with junction areas and estimated wire loads;
nothing here is from an extracted layout or from the model. The noise figure is an estimate from .noise, because
ngspice has no periodic noise analysis: the sampled noise across the capacitors (106 uV) and the hold-phase output
noise divided by the stage gain of 2 (181 uV) at tt, with the next stage's own sampling switches (71 uV) left to the next
stage's budget. The offset fitted over the ramp is under 0.1 mV at every corner and between -9.4 mV and +6.4 mV
over the mismatch samples. The planted fault that crosses the feed-forward drains
(`tests/faults/crossed_feedforward.patch`) fails loop_phase_margin in the same run's fault check.

![Residue of the whole stage over its ramp at tt](doc/stage_ramp.png)

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`), xschem, KLayout, Magic, Netgen, Icarus Verilog, GNU Make, Python 3, and the sign-off command
`signoff`, which the project needs for its sign-off and for the extraction of the drawn amplifier. `make check` and
`make stage` install the Python packages that the code imports (numpy, scipy, matplotlib and pytest). Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make stage` | builds the netlists, the control logic and the extracted amplifier, runs the whole stage converting its ramp at tt, prints its figures and writes `doc/stage_ramp.png` |
| `make check` | builds everything and runs the pytest suite of the measurement code |

Longer runs, not in CI, are make targets: `make mismatch-loop` (loop and ota_ac over the ten fixed seeds at tt) and
`make crossed` (the block benches at the crossed corners of `signoff/crossed/hormac_crossed.toml`).

`bash .ci/run` is what CI runs: it installs the Python packages, builds from source, calls `make check`, then runs
`signoff run` on every configuration in `signoff/` (`hormac.toml` for the whole stage, `hormac_ota.toml` for the
drawn amplifier's DRC, LVS and gain) and prints the wall and CPU time of each one and the open items.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with symbols written by `tools/make_symbol.py` |
| `spice/` | hand-written SPICE levels: `hormac_mdac`, `hormac_subadc`, `hormac` |
| `rtl/` | `hormac_ctrl.sv` and its co-simulation wrapper for ngspice's d_cosim |
| `layout/` | `hormac_ota.py`, the KLayout script that draws the amplifier from the kit's PCells, and its snapshot script |
| `benches/` | ngspice decks, one per bench, with the whole-stage rig in `benches/include/` |
| `hormac/` | measurement code (Python) and the benches' post steps in `hormac/post/` |
| `tests/` | pytest tests, their input files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the limits copied from the specification, and the open items |
| `doc/` | design review, design notes and datasheet plots |

`make` writes the simulation netlists of every leaf into `build/sim/`, the LVS netlists, without the wire-load
capacitors, into `build/lvs/`, the amplifier's layout into `build/gds/`, and its extracted netlist, with the gate
fingers of each device merged under the schematic's name (`hormac/pexmerge.py`), into `build/pex/`.

## Control timing

The control block counts 16 periods of the 32 MHz clock per conversion. Every output is registered, so all of
them change on one clock edge and ph1 and ph2 never overlap.

| Periods | ph2 | ph1 | ph1e | strobe | rsta | Action |
|---|---|---|---|---|---|---|
| 0 to 6 | 1 | 0 | 0 | 0 | 0 | amplification, 218.75 ns |
| 7 | 0 | 0 | 0 | 0 | 0 | gap |
| 8 to 13 | 0 | 1 | 1 | 0 | 1 | sampling, OTA in reset |
| 14 | 0 | 1 | 0 | 1 | 1 | sampling instant, comparators decide |
| 15 | 0 | 0 | 0 | 0 | 1 | gap, decisions registered, OTA still in reset |

The amplifier reset rsta lasts to the ph2 edge because the top plates track the input for one more period after
ph1e opens. While rst_n is low, preset ties the outputs to vcm and the SC CMFB's control node to cmref, so the
first conversion starts near its common mode.

The DAC select lines are ph2 gated by the registered decisions A (above -Vref/4) and B (above +Vref/4), and
`code` is A + B, that is D + 1.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, and the test or run that covers each.
- `doc/design_notes.rst`: the design failures met, with cause and fix, the recorded noise attempts, the layout and
  what extraction moved.
- `doc/hormac_ota_layout.png`: the drawn amplifier.
