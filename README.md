# vibiasrings

A SKY130 standard-cell library of body-biased, low-voltage cells and test structures
(ternary inverters, Schmitt cells, near-threshold lvt gates, ring oscillators, delay
chains, addressable DC-test arrays) for one shuttle slot. Its users measure in silicon
how back-gate (body) bias moves switching thresholds. Every cell is drawn from source
by our own Magic Tcl (devices come from the kit's sky130_fd_pr generators), and counts
only when it is clean in DRC and LVS.

## The two commands

    make -j$(nproc)          # build every cell and view into build/, regenerate lef, docs, reports
    make -j$(nproc) test     # the whole check; ends with "N passed, N failed"

`.ci/run` runs `make -j$(nproc) test` and nothing else. `make test` rebuilds what it
needs; it does not rewrite committed files, it compares them with what the sources
generate now.

## Requirements

- Magic (8.3), netgen, KLayout (0.30, with its Python), ngspice, Icarus Verilog, tclsh,
  GNU make, python3 (standard library only: the project imports no Python package yet,
  so there is nothing to install).
- `PDK_ROOT` pointing at the folder that holds `sky130A` (open_pdks).

Both commands stop with a one-line error when `PDK_ROOT` or a tool is missing
(`make check-tools`).

## What `make` does

| step | command | output |
|---|---|---|
| cells | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/build.tcl`, one run per cell (`VB_CELLS=<cell>`) | `build/mag/vb__<cell>.mag`, `build/gds/vb__<cell>.gds` |
| lef | Magic `lef write` per cell, joined; the site from `tcl/vb/tech.tcl` | `lef/vibiasrings.lef`, `lef/vbsite.lef` |
| docs | `tcl/template_doc.tcl`, `tcl/bias_doc.tcl` | `docs/template.md`, `docs/bias.md` and their figures |
| reports | `verify/contacts.py`, `verify/area.py`, `verify/xor_kit.py` | `reports/single_contacts.md`, `reports/cells.md`, `reports/kit_xor.md` |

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
| lefpins | every LEF pin rectangle lies on a layout shape of its own net; moved pins must be caught | `lef/vibiasrings.lef` |
| xor | no cell equal to a kit cell (XOR of diff, tap, poly, li1, met1 against every same-width hd cell); a planted kit cell must be found | each cell |
| island | biased cells inside a complete deep-nwell island: both DRCs, margin, LVS with every body proven on VNB/VPB | `tests/cases/bias/` |
| sim | ngspice on the Magic R+C extraction against the Verilog model run in Icarus, at tt and ss (`make sim`) | each cell; `tests/cases/simdamage/` must fail |
| fresh | committed `docs/`, `reports/` and `lef/` equal what the sources generate | |

The abutment array (`build/tb/abut.gds`) places every cell side by side, as drawn and
mirrored in x, in three rows: one as drawn, one mirrored above it sharing VPWR, one
mirrored below sharing VGND, with taps at the ends of each run.

Damage cases (`tests/cases/damage/`, each names the check that must fail): li1 and poly
spacing cut below the rule (both DRCs), an li1 shape legal but inside the margin
(margin), the only contact of inv_1's input removed, nand2_1's input B cut, the tap's
n-tap contacts removed, buf_8's stage link cut, mux2_1's A0/A1 swapped, dfrtp_1's D/CLK
swapped, nand2_lvt_1's A/B swapped, schmitt_inv_1's feedback cut, a tapbias p-tap moved
onto VGND (LVS, and island LVS). LEF pins moved off their shapes (`tests/cases/lefdamage/`),
a kit cell planted in the library (xor), and the simulation damages in
`tests/cases/simdamage/` (inverted models, cut feedback, leaky decap, ...).

## Cells

Names are `vb__<cell>` in every view. Pins follow the kit: inputs A, B (A0, A1, S;
D, CLK, RESET_B), outputs Y (inverting) / X / Q, HI/LO for conb, rails VPWR/VGND on met1,
body VPB (nwell) / VNB (p-well). Devices nfet_01v8 and pfet_01v8_hvt unless stated.
Every cell below is clean in both DRCs, the margin check and LVS, and passes `make sim`
on its extracted netlist at tt and ss (`make test` runs all of it).

| cell | function |
|---|---|
| inv_1, inv_2, inv_4 | Y = !A (1, 2, 4 fingers) |
| buf_2, buf_8 | X = A, two stages (buf_8: 6-finger output stage) |
| nand2_1, nor2_1 | Y = !(A & B), Y = !(A \| B) |
| mux2_1 | X = S ? A1 : A0, transmission gates and a restoring output |
| dfrtp_1 | rising-edge D flip-flop, asynchronous active-low reset |
| schmitt_inv_1, schmitt_buf_1 | six-transistor feedback Schmitt stage (+ inverter) |
| inv_lvt_1, nand2_lvt_1 | near-threshold, nfet_01v8_lvt / pfet_01v8_lvt at L 0.35, sized for 0.4 V |
| conb | HI, LO ties (no gate on a rail) |
| tap, fill_1, fill_2, fill_4, decap_4 | ties, fillers, gate-oxide decap |
| tapbias, biasend | body-bias taps to met2 VNB/VPB straps; the island end-cap |
| sti_1, pti_1, nti_1, sti_lvt_1 | ternary inverters (levels 0 / 0.9 / 1.8 V), bodies on VNB/VPB |

Sizes beside the kit's hd cells: `reports/cells.md`. The template, with every
dimension and the yield margin: `docs/template.md`. Body bias, islands and the
allowed bias ranges: `docs/bias.md`. Simulation benches: `sim/README.md`.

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
