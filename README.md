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

First cut, schematic netlists with junction areas and estimated wire loads, typical corner (tt, 1.20 V, 27 C)
unless a row says otherwise. Each figure names the run that made it; every run is
`signoff sim signoff/hormac.toml BENCH --corner tt` on this tree. Corners and mismatch of the whole stage are not
closed yet; `signoff/pending` lists every row that is not met.

RESULTS_TABLE

## Getting started

The project needs the tools of this machine's image: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`), xschem, Icarus Verilog, GNU Make, Python 3 with numpy, scipy, matplotlib, spicelib and pytest,
and the sign-off command `signoff`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make stage` | builds the netlists and the control logic, runs the whole stage converting its ramp at tt, prints its figures and writes `doc/stage_ramp.png` |
| `make check` | builds everything and runs the pytest suite of the measurement code |

`bash .ci/run` is what CI runs: it installs the Python packages, builds from source, calls `make check`, then runs
`signoff run` on every configuration in `signoff/` and prints the time each one took and the open items.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with symbols written by `tools/make_symbol.py` |
| `spice/` | hand-written SPICE levels: `hormac_mdac`, `hormac_subadc`, `hormac` |
| `rtl/` | `hormac_ctrl.sv` and its co-simulation wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, one per bench, with the whole-stage rig in `benches/include/` |
| `hormac/` | measurement code (Python) and the benches' post steps in `hormac/post/` |
| `tests/` | pytest tests, their input files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the limits copied from the specification, and the open items |
| `doc/` | design review, design notes and datasheet plots |

`make` writes the simulation netlists of every leaf into `build/sim/` and the LVS netlists, without the wire-load
capacitors, into `build/lvs/`.

## Control timing

The control block counts 16 periods of the 32 MHz clock per conversion. Every output is registered, so all of
them change on one clock edge and ph1 and ph2 never overlap.

| Periods | ph2 | ph1 | ph1e | strobe | Action |
|---|---|---|---|---|---|
| 0 to 6 | 1 | 0 | 0 | 0 | amplification, 218.75 ns |
| 7 | 0 | 0 | 0 | 0 | gap |
| 8 to 13 | 0 | 1 | 1 | 0 | sampling, OTA in reset |
| 14 | 0 | 1 | 0 | 1 | sampling instant, comparators decide |
| 15 | 0 | 0 | 0 | 0 | gap, decisions registered |

The DAC select lines are ph2 gated by the registered decisions A (above -Vref/4) and B (above +Vref/4), and
`code` is A + B, that is D + 1.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, and the test or run that covers each.
- `doc/design_notes.rst`: the design failures met, with cause and fix, and the recorded noise attempts.
