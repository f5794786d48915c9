# Errflf

Errflf is a Python sizing tool for OTA-C follow-the-leader-feedback (FLF) filters in
SKY130 at 1.8 V. From a target response it synthesises the filter in the FLF structures of
*New High-Order Filter Structures Using Only Single-Ended-Input OTAs and Grounded
Capacitors* (Chang, Al-Hashimi, Sun, Ross; IEEE TCAS-II), sizes it from gm/ID tables,
writes its SPICE netlist, ngspice benches and Magic layout, and hands the block to
`signoff`. The first product is a duty-cycled sensor channel: `flf3`, a third-order
Butterworth low-pass filter with LP, BP and HP taps, a StrongARM comparator `strongarm` and
a Verilog sequencer, signed off together as `channel`.

## Set-up

    make design    # the main job on the embedded default target, specs/flf3.toml
    make test      # pytest, then the layout, then every sign-off

`make install` installs the package with its test extra (`pip install -e ".[test]"`);
`bash .ci/run` does all of it from a clean clone, as CI does.

## What is built

| Part | Where | Signed off by |
|---|---|---|
| ota_se, ota_do: the FLF integrator OTAs (ota_se degenerated, for OTA_in and OTA_0) | errflf/sizing/ota.py (sizes), errflf/netlist/ota.py (devices), errflf/layout/ota.py, cells/ota_*.spice, benches/op_*.sp | `signoff run signoff/cells.toml` |
| mim_cc: the C0 : C1 : C2 = 4 : 2 : 1 MiM array | errflf/sizing/caps.py, errflf/layout/mim_array.py, cells/mim_cc.spice, benches/cap.sp | `signoff run signoff/cells.toml` |
| flf3, strongarm, channel | not built yet (signoff/pending) | `signoff run signoff/NAME.toml` (SIGNOFF OPEN) |

`make cells` writes the netlists (cells/*.spice, generated from errflf/netlist/templates),
the benches generated from the sizes and the Magic Tcl scripts (build/layout/*.tcl);
`make layout` runs Magic on them and leaves build/layout/*.mag. Figures of the last
cells sign-off stand in reports/cells.md.

## Sign-off

`signoff` is a tool the project needs; it is on PATH on this kind of machine, beside
magic, netgen, ngspice and klayout. `signoff run signoff/NAME.toml` judges one design
(cells, flf3, strongarm, channel), and its last line decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that fails stands in signoff/pending;
`make signoff` accepts PASS or OPEN, fails on anything else, and keeps each run's output in
build/signoff-NAME.out.

## signoff/pending

One row per line, the key and then its reason (three words or more); `#` starts a
comment. CI prints the file at the end of every run. No release is made while it holds a
row.

| Key | Whose | Meaning |
|---|---|---|
| `NAME:CHECK:ITEM` (or `NAME:CHECK`) | signoff's | an item of `signoff run signoff/NAME.toml` that fails, for example `flf3:spec:lp_f3db`; signoff fails a row under which nothing fails |
| `errflf:PART` | the project's | a part not built yet, for example `errflf:sympy-identity`, or a stretch row, which gates nothing and so has no signoff item to hold |
| `errflf:FILE::TEST` | the project's | a test case that fails and stays in |

A test row's id is the pytest node id with the leading `tests/` and the `.py` dropped:
tests/test_spread.py::test_order[bessel4] stands as `errflf:test_spread::test_order[bessel4]`.
The hook in tests/conftest.py runs such a test as a strict expected failure: its failure
does not fail the run, and its pass does, because its row must then go. A missing pending
file, a garbled line, or a test row that names no test stops pytest with an error.
