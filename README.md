# vibiasrings

A SKY130 standard-cell library of body-biased, low-voltage cells and test structures
(ternary inverters, Schmitt cells, near-threshold lvt gates, ring oscillators, delay
chains, addressable DC-test arrays) for one shuttle slot. Its users measure in silicon
how back-gate (body) bias moves switching thresholds. Every cell is drawn from source
by our own Magic Tcl (devices come from the kit's sky130_fd_pr generators), and counts
only when it is clean in DRC and LVS.

## The two commands

    make -j$(nproc)          # build every cell and view into build/, regenerate docs and reports
    make -j$(nproc) test     # the whole check; ends with "N passed, N failed"

`.ci/run` runs `make -j$(nproc) test` and nothing else. `make test` rebuilds what it
needs; it does not rewrite committed files, it compares them with what the sources
generate now.

## Requirements

- Magic (8.3), netgen, KLayout (0.30, with its Python), tclsh, GNU make, python3
  (standard library only so far: the project imports no Python package yet).
- `PDK_ROOT` pointing at the folder that holds `sky130A` (open_pdks).

Both commands stop with a one-line error when `PDK_ROOT` or a tool is missing
(`make check-tools`).

## What `make` does

| step | command | output |
|---|---|---|
| cells | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/build.tcl`, one run per cell (`VB_CELLS=<cell>`) | `build/mag/vb__<cell>.mag`, `build/gds/vb__<cell>.gds` |
| docs | `tclsh tcl/template_doc.tcl docs` | `docs/template.md`, `docs/template.svg` |
| reports | `verify/contacts.py`, `verify/area.py` | `reports/single_contacts.md`, `reports/cells.md` |

`make B=build-x ...` uses another build folder, so separate builds can run side by side.

## What `make test` checks

| check | how | on what |
|---|---|---|
| drc-magic | Magic, style `drc(full)`, counted on a flattened copy | each cell between two taps; the abutment array |
| drc-klayout | the kit's `sky130A_mr.drc` with feol, beol, offgrid on | the same layouts |
| margin | `verify/margin.py`: poly, diff/tap, li1, met1 spacing >= kit rule + 0.02 um | the same layouts |
| lvs | Magic extraction vs the hand-written `netlists/<cell>.spice` in netgen; "Final result", property errors and port names are all read | each cell |
| damage | a damaged copy of a cell (`tests/cases/damage/`) must fail the named check | see below |
| badinput | bad input to the Tcl (`tests/cases/badinput/`, unknown cell, no `PDK_ROOT`, no tool) stops with a one-line error and writes nothing | |
| fresh | committed `docs/` and `reports/` equal what the sources generate | |

The abutment array (`build/tb/abut.gds`) places every cell side by side, as drawn and
mirrored in x, in three rows: one as drawn, one mirrored above it sharing VPWR, one
mirrored below sharing VGND, with taps at the ends of each run.

Damage cases: a li1 spacing and a poly spacing cut below the rule (both DRCs), a li1
shape legal but inside the margin (margin), the only contact of inv_1's input removed
(LVS), nand2_1's input B cut from its gates (LVS), the tap's n-tap contacts removed (LVS).

## Cells

Names are `vb__<cell>` in every view. Pins follow the kit: inputs A, B, outputs Y
(inverting) / X, HI/LO for conb, rails VPWR/VGND on met1, body VPB (nwell) / VNB
(p-well). Devices nfet_01v8 and pfet_01v8_hvt unless stated.

| cell | function | status |
|---|---|---|
| inv_1, inv_2, inv_4 | Y = !A (1, 2, 4 fingers) | DRC, LVS clean |
| nand2_1 | Y = !(A & B) | DRC, LVS clean |
| nor2_1 | Y = !(A \| B) | DRC, LVS clean |
| conb | HI, LO ties (no gate on a rail) | DRC, LVS clean |
| tap | nwell to VPWR, substrate to VGND | DRC clean, ties checked |
| fill_1, fill_2, fill_4 | rails and wells | DRC clean |
| decap_4 | gate-oxide decap, L 0.9 | DRC, LVS clean |

Sizes beside the kit's hd cells: `reports/cells.md`. The template, with every
dimension and the yield margin: `docs/template.md`.

## Adding a cell

1. `cells/<cell>.tcl`: placement and wiring only, with the `vb::` package
   (`vb::cell`, `vb::fet`/`vb::place`, `vb::inv`, `vb::gatepc`, `vb::li`, `vb::spin`, ...).
2. `netlists/<cell>.spice`: the schematic, written by hand.
3. One line in `cells/cells.list`: the cell and the kit cell it is compared with.
4. `make -j test`. A new wiring primitive goes in a file of its own in `tcl/vb/`.

## Layout of the repository

    tcl/vb/        the vb:: package: tech.tcl (all numbers), fet.tcl, cell.tcl, stage.tcl
    tcl/build.tcl  entry point of `make cells`
    cells/         one Tcl file per cell; cells.list
    netlists/      hand-written schematics
    verify/        DRC, LVS, margin, damage, bad-input checks and report generators
    tests/cases/   damage and bad-input cases written by the project
    docs/ reports/ generated, committed
