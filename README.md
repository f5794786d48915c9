# Errflf

## 1. Overview

Errflf is a Python sizing tool for OTA-C follow-the-leader-feedback (FLF) filters in
SKY130 at 1.8 V. From a target response it synthesises the filter in the FLF structures
of *New High-Order Filter Structures Using Only Single-Ended-Input OTAs and Grounded
Capacitors* (Chang, Al-Hashimi, Sun, Ross; IEEE TCAS-II). It sizes the filter from gm/ID
tables, writes its SPICE netlist, ngspice testbenches and Magic layout, and hands the
block to `signoff`. The first product is a duty-cycled sensor channel. It holds `flf3`,
a third-order Butterworth low-pass filter with LP, BP and HP taps, the StrongARM
comparator `strongarm` and a Verilog sequencer, signed off together as `channel`.

## 2. What is built

The table below lists the parts that exist and where they live.

| Part | Sources | Generated | Signed off by |
|---|---|---|---|
| ota_se, the single-output OTA with a trimmed degeneration ladder, drawn at k | errflf/netlist/ota.py, errflf/layout/ota.py | cells/ota_se.spice, benches/op_se.sp | `signoff run signoff/cells.toml` |
| ota_do, the dual-output OTA of the integrators, its second output at k | the same | cells/ota_do.spice, benches/op_do.sp | `signoff run signoff/cells.toml` |
| bias, the constant-gm bias with TRIM[4:0], start-up and power-down | errflf/netlist/bias.py, errflf/layout/bias.py | cells/bias.spice, benches/op_bias.sp, trim.sp, startup.sp, slow_enable.sp, block.sp | `signoff run signoff/cells.toml` |
| vcm, the steady common-mode divider | errflf/netlist/vcm.py, errflf/layout/vcm.py | cells/vcm.spice, benches/op_vcm.sp | `signoff run signoff/cells.toml` |
| precharge, the cap node precharge of the EN_BIAS-only window | errflf/netlist/precharge.py, errflf/layout/precharge.py | cells/precharge.spice, benches/op_precharge.sp | `signoff run signoff/cells.toml` |
| mim_cc, the 4 : 2 : 1 MiM array | errflf/sizing/caps.py, errflf/netlist/mim.py, errflf/layout/mim_array.py, benches/cap.sp | cells/mim_cc.spice | `signoff run signoff/cells.toml` |
| zeros, a series resistor ladder on TRIM[4:2] for each capacitor of mim_cc | errflf/sizing/design.py, errflf/netlist/zeros.py, errflf/layout/zeros.py | cells/zeros.spice | `signoff run signoff/cells.toml` |
| flf3, the whole block from the synthesis graph, laid out from its own subcells | errflf/netlist/flf3.py, errflf/netlist/templates/flf3*.j2, errflf/layout/flf3.py, errflf/layout/floorplan.py, errflf/sim/signoff_bench.py | cells/flf3.spice, benches/flf3_ac.sp, flf3_supply.sp, flf3_startup.sp, flf3_noise.sp, flf3_thd.sp, flf3_step.sp, flf3_search.sp, their variants with the taps unloaded or one tap loaded, build/layout/flf3.gds | `signoff run signoff/flf3.toml`, rows on the extracted block, and `signoff run signoff/flf3_passives.toml` for the cut-off at 85 C at every passive corner |
| the schematic report of flf3 | errflf/report/flf3.py | reports/flf3-schematic.md | |
| the layout datasheet of flf3 | errflf/report/flf3_layout.py | reports/flf3-layout.md, reports/flf3-layout.png | |
| the datasheet of flf3, with its kit-tc run and plots | errflf/report/datasheet.py, errflf/report/kit_tc.py, errflf/report/plots.py | reports/flf3.md, reports/flf3-bode.png, flf3-step.png, flf3-histogram.png, flf3-spectrum.png, flf3-noise.png | pytest |
| flf3 and its cells at the crossings | errflf/report/crossings.py | reports/flf3-crossings.md | pytest |
| synthesis of the multi-output and universal structures | errflf/synthesis | build/synth/NAME/ideal.sp | pytest, and the faults of `signoff run signoff/flf3.toml` |
| gm/ID tables of the kit's transistors, res_xhigh_po and the MiM unit | errflf/gmid, errflf/sim/corners.py | build/gmid | pytest |
| sizing of flf3 and its predictions at every corner | errflf/sizing | errflf/sizing/sizes.toml, reports/sizing-flf3.md, reports/cutoff-study.md | pytest |

flf3's rows run on the netlist extracted from its layout, and strongarm and channel are
not built yet. Their configurations end SIGNOFF OPEN, and every part that is missing
stands in signoff/pending. The synthesis is described in
doc/synthesis.rst and the tables and the sizing in doc/sizing.rst. The cells are described in doc/central_cells.rst and doc/layout.rst,
and their figures stand in reports/cells.md. doc/layout_rules.rst describes the
guard-ring check. doc/design_review.rst holds the findings of
the design reviews and what covers each.

## 3. Use

The make targets below run from the repository root.

| Command | Does |
|---|---|
| `make install` | creates the virtual environment .venv with `python3 -m venv` and installs the package there with its test and report extras |
| `make synth` | prints the element table of specs/flf3.toml, proved by sympy and by ngspice, and writes its ideal deck |
| `make tables` | builds the gm/ID tables in build/gmid, about a minute on two cores |
| `make size` | sizes specs/flf3.toml into errflf/sizing/sizes.toml and renders the cells again |
| `make report` | simulates the sized OTAs and writes reports/sizing-flf3.md and reports/cutoff-study.md |
| `make cells` | writes cells/*.spice, the generated testbenches and build/layout/*.tcl |
| `make layout` | runs Magic on the Tcl scripts and leaves build/layout/*.mag and *.gds |
| `make design` | the main job on the target response specs/flf3.toml |
| `make signoff` | every sign-off side by side, each output kept in build/signoff-NAME.out, and `make signoff-NAME` one of them |
| `make test` | the layout and the tables, then the guard-ring check, and then pytest beside every sign-off |
| `.venv/bin/python -m errflf.report.kit_tc` | after a flf3 sign-off, its testbenches at -40 and 85 C on the extracted netlist with the kit's resistor tc |
| `.venv/bin/python -m errflf.report.plots build/signoff/flf3` | the Bode, enable and mismatch plots of reports/flf3.md, with the report extra's matplotlib |
| `.venv/bin/python -m errflf.report.datasheet build/signoff/flf3 --run R --commit C --kit-run K --plot-run P` | reports/flf3.md from the sign-off, kit-tc and plot runs, with the predictions of `make size` |
| `.venv/bin/python -m errflf.report.crossings --commit C --block-run R --cell-run R` | after the flf3 and cells sign-offs, their testbenches at the crossings outside CI, into reports/flf3-crossings.md |
| `.venv/bin/python -m errflf.report.budget --run NAME COMMIT CORES CLONE LOG SECONDS ... [--spans RUN NAME CLONE]` | the time of each step of `.ci/run` and of each testbench, from the run folders of clean clones, into reports/ci-budget.md |

Every target runs the interpreter of .venv, and `make design` and `make test` create the
environment first where it is missing, since a system Python that follows PEP 668
refuses a system-wide install. The guard-ring check and the layout picture run under
$PYTHON_EXE, which has KLayout. The report writers share one command line,
`.venv/bin/python -m errflf.report.NAME`, with the sign-off folder first where one is
read and `--run`, `--commit` and `--workers` where they apply.

The test command is `make test`. `bash .ci/run` runs it from a clean clone, as CI does,
and reports/ci-budget.md gives its time on two cores.

## 4. Sign-off

`signoff` is a tool that the project needs. It lies on PATH on this kind of machine,
beside magic, netgen, ngspice and klayout. `signoff run signoff/NAME.toml` judges one
design (cells, flf3, strongarm or channel), and its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in
signoff/pending. `make signoff` accepts PASS or OPEN and fails on any other last line.

flf3's testbenches run as commands of errflf.sim.signoff_bench. For each corner and
mismatch sample it runs the trim search once, in benches/flf3_search.sp, and each
testbench then holds the code found at every temperature.

## 5. Open items

signoff/pending holds one row per line, a key and then its reason of three words or
more. A `#` starts a comment. CI prints the file at the end of every run, and no release
is made while it holds a row. The table below gives the kinds of key.

| Key | Owner | Meaning |
|---|---|---|
| `NAME:CHECK:ITEM` or `NAME:CHECK` | signoff | an item of `signoff run signoff/NAME.toml` that fails, such as `flf3:spec:lp_f3db` |
| `errflf:PART` | the project | a part not built yet, a stretch row, or a design review finding not yet covered |
| `errflf:FILE::TEST` | the project | a test case that fails and stays in |

signoff fails a row of its own under which nothing fails. A stretch row gates nothing, so
signoff holds no item open for it, and it stands as an `errflf:` row instead.

A test row's id is the pytest node id without the leading `tests/` and the `.py`, so
tests/test_spread.py::test_order[bessel4] stands as
`errflf:test_spread::test_order[bessel4]`. The hook in tests/conftest.py runs such a test
as a strict expected failure. Its failure does not fail the run, and its pass does,
because its row must then go. A missing pending file, a garbled line or a test row that
names no test stops pytest with an error.

## 6. Test inputs

Inputs that the project writes itself lie in tests/cases. Files written by other tools
lie in tests/fixtures, and tests/fixtures/README.md gives the origin of each.
