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
needs in the build folder and reads those build copies (`$(B)/lef/`, `$(B)/lib/`,
`$(B)/fresh/`); it never writes a tracked file, it compares the committed ones with what
the sources generate now. Its last checks prove it (see `clean` below).

Every job runs one thread, as make runs one job per core: ngspice with
`set num_threads=1` in the `.spiceinit` beside each deck, the kit's KLayout deck with
`-rd thr=0` (its work in the main thread), OpenROAD and OpenSTA with `-threads 1` (and `set_thread_count 1`). Each job
has its own scratch folder (`$(B)/drc/<tool>-<name>/`, `$(B)/log/<cell>/`, ...). The
router has an explicit seed (`detailed_route -or_seed 1`) and a count of iterations;
nothing is limited by wall-clock seconds. `make ci-time` also reports the most threads
seen per tool.

## Requirements

- Magic (8.3), netgen, KLayout (0.30, with its Python), ngspice, Icarus Verilog
  (`iverilog`, `vvp`), tclsh, GNU make, python3 (with `venv`), OpenSTA (`sta`), OpenROAD
  (`openroad`), Yosys (`yosys`), git (the clean-tree check, `make ci-time`).
- One Python package: liberty-parser (PyPI), pinned with its dependencies in
  `char/requirements.txt`. It is the only package the project imports, only to read the
  Liberty files back in `make test`; make installs it itself into `$(B)/venv` (nothing
  is installed system-wide). Everything else, the benches' fits included, is python3's
  standard library.
- `PDK_ROOT` pointing at the folder that holds `sky130A` (open_pdks).

Both commands stop with a one-line error, before any job starts and writing nothing,
when `PDK_ROOT` is unset or holds no `sky130A`, or a tool is missing (`verify/tools.sh`,
run when make reads the Makefile; `make check-tools` runs it alone).

## What `make` does

| step | command | output |
|---|---|---|
| cells | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/build.tcl`, one run per cell (`VB_CELLS=<cell>`) | `build/mag/vb__<cell>.mag`, `build/gds/vb__<cell>.gds` |
| lef | Magic `lef write` per cell, each cell's contact cuts (mcon, via, via2) added as OBS from its GDS (`verify/lefcuts.py`: Magic leaves them out, and a router that does not see them puts its own vias beside them), joined; the site from `tcl/vb/tech.tcl` | `lef/vibiasrings.lef`, `lef/vbsite.lef` |
| docs | `tcl/template_doc.tcl`, `tcl/bias_doc.tcl` | `docs/template.md`, `docs/bias.md` and their figures |
| reports | `verify/contacts.py`, `char/report.py` (area table from `verify/area.py`, then FO4 delay, energy, leakage beside the kit's inv_1/nand2_1), `verify/xor_kit.py` | `reports/single_contacts.md`, `reports/cells.md`, `reports/kit_xor.md` |
| lib | `char/char.py`: ngspice on the R+C extraction, one run per corner x group of cells | `lib/vibiasrings__<corner>.lib` |

Every extracted netlist (cells, the kit's cells beside them, macros) comes from one
parasitic set-up, `tcl/pex.tcl`: flat, Magic's default options with coupling, R+C where
the cell has devices, coupling counted once, every node's capacitance kept (the file says
why each command is there; `sim/README.md` has the summary).

`make B=build-x ...` uses another build folder, so separate builds can run side by side.

Other targets, each in its own fragment `mk/<area>.mk`:

| target | what | output |
|---|---|---|
| `make structures` | `vb::ring` / `vb::chain` / `vb::array` macros from `tcl/structures.tcl` (calls in `mk/structures.mk`) | `build/struct/<name>/` |
| `make block` | the OpenROAD block `flow/vbblock.v`: Yosys, OpenROAD design repair and routing with the shipped `lef/vibiasrings.lef`, merged GDS, DRC, LVS, OpenSTA sign-off at tt, ss and ff (slack and the Liberty's limits), and the same Verilog through sky130_fd_sc_hd (see "The block" below) | `build/block/`, `reports/block.md` |
| `make bd` | the bulk-driven cells (`cells/bd.list`, 3-row macros) and each one's `vb::array` (calls in `mk/bd.mk`) | `build/gds/vb__bd_*.gds`, `build/struct/array_bd_*/`, `reports/bulk_driven.md` |
| `make sim` | every simulation proof (cells, ternary VTCs, body effect, Schmitt, lvt ring, ring/chain/array macros) at tt and ss | `build/test/sim/` |
| `make structures-report` | the macros' proofs at tt and ss, summarised | `reports/structures.md` |
| `make sweep` | every corner x every body-bias step, in parallel | `reports/sweep.csv`, `reports/sweep.md`, `reports/lvt_ring.md` |
| `make plots` | VTC families, ring waveforms, the routed block (PNG, not committed) | `build/plots/` |
| `make ci-time` | `make test` on a clean clone on 2 cores (`taskset -c 0,1 make -j2`) | `reports/ci_time.md` |

At the end of `make test` a table gives each stage's time (`verify/times.py`: busy
seconds and span per check folder and build step) and the wall time of the run.

## What `make test` checks

| check | how | on what |
|---|---|---|
| drc-magic | Magic, style `drc(full)`, counted on a flattened copy | each cell between two taps; the abutment array |
| drc-klayout | the kit's `sky130A_mr.drc` with feol, beol, offgrid on | the same layouts |
| margin | `verify/margin.py`: poly, diff/tap, li1, met1 spacing >= kit rule + 0.02 um | the same layouts |
| lvs | Magic extraction vs the schematic `netlists/<cell>.spice` in netgen; "Final result", property errors and port names are all read, and the schematic's `.subckt` line must be in the stated order, which a SPICE user instantiates by position: every pin that is not an output in alphabetical order, then the outputs (directions from `verilog/<cell>.v`, `verify/portorder.py`; the kit's order, e.g. `A B VGND VNB VPB VPWR Y`) | each cell |
| lvsdamage | `tests/cases/lvsdamage/`: inv_1's nfet W +1.08 % and pfet L +/-1.07 % (past netgen's 1 %: property errors), W +0.46 % (passes); nand2_1's A and B, or Y and A, exchanged on the `.subckt` line, and dfrtp_1's VPB and VPWR (port order) | inv_1, nand2_1, dfrtp_1 |
| damage | a damaged copy of a cell (`tests/cases/damage/`) must fail the named check | see below |
| badinput | bad input to the Tcl (`tests/cases/badinput/`, unknown cell; and `make -j` with no `PDK_ROOT`, a `PDK_ROOT` without sky130A (`nokit`), no tool) stops with a one-line error and writes nothing | |
| struct-* | Magic DRC, KLayout deck, margin and LVS (against the generator's reference netlist) of every test-structure macro; `tests/cases/structdamage/` must fail | `mk/structures.mk` |
| lefpins | every LEF pin rectangle lies on a layout shape of its own net; the LEF's cut shapes are exactly the layout's cuts; moved pins and moved or missing cuts must be caught | `lef/vibiasrings.lef` |
| xor | no cell is a copy of a kit cell: the XOR of its device layers (diff, tap, poly) against every hd cell's is not zero, both moved to start at the origin, ours as drawn and mirrored (`verify/xor_kit.py`; see below what it does not find) | each cell |
| island | biased cells inside a complete deep-nwell island: both DRCs, margin, LVS with every body proven on VNB/VPB | `tests/cases/bias/` |
| pex-complete | each net's total capacitance in the R+C netlist equals the C-only extraction's within 3 % (`verify/capcheck.py`, no code shared with the set-up) | each cell with devices, the kit's hd inv_1 / nand2_1, each macro |
| pex-estimate | each net's extracted total within -10..+20 % of an estimate from the layout's areas, fringe and facing edges with the tech file's coefficients (`verify/capest.py`) | each cell, the two kit cells, each macro |
| sim | ngspice on the Magic R+C extraction against the Verilog model run in Icarus, at tt and ss (`make sim`) | each cell; `tests/cases/simdamage/` must fail |
| vtiming | every Verilog model of a cell with timing arcs: its specify block equals what `char/vtiming.py` writes from a fresh tt_025C_1v80 Liberty file (each arc's cell_rise and cell_fall at the middle table point; dfrtp_1's $setuphold and $recrem); `tests/cases/vtimingdamage/` (one delay, one constraint changed in a copy, the models not written again) must fail naming the model | `verilog/*.v` |
| fresh | committed `docs/`, `reports/`, `lef/` and `lib/` equal what the sources generate | |
| leakage | every Liberty file: each leakage_power state and cell_leakage_power within 10 % of an independent DC operating point that counts VPWR, VPB and VNB; not compared: dfrtp_1's four states with RESET_B high (its inputs do not fix what it holds, and a DC operating point lands on either value) and so its mean | `lib/*.lib` |
| sta, libparse | OpenSTA `read_liberty` (no error or warning); liberty-parser in `$(B)/venv` reads every file, pg/bias pins checked, every input pin has a capacitance | `lib/*.lib` |
| pincap | every Liberty file: each input pin's capacitance (and rise/fall) within 10 % of what an independent bench draws (charge over an edge / VPWR) over the states in which the pin switches an output | `lib/*.lib` |
| resim | every Liberty file, simulated at the corner its name states (process, temperature, VPWR and bias: a file made with other models fails): an independent transient per cell at the middle and the four corners of the tables of one arc, cell_rise and cell_fall within 10 %, rise_ and fall_transition within 15 %, rise_ and fall_power within 15 % (or 0.5 % of the load's C VDD^2, for an internal energy near zero); a missing entry fails; every output pin's max_capacitance must be its tables' largest load and default_max_transition the largest slew (within 0.5 %: the range the tables were characterized over); the known answers of `tests/fixtures/power/c-power.rows` and `tests/fixtures/trans/c-trans.rows` within the same limits (no floor); a halved delay (`tests/cases/libdamage/`) must fail it | `lib/*.lib` |
| libbugs | three deliberate characterizer bugs (`tests/fixtures/libbugs/`: every combinational arc's rise and fall transitions swapped; ss_100C_1v60 simulated on the tt models; each combinational output's max_capacitance written from its tables' least load), each applied with `patch` to a copy of what `char/char.py` reads (`char/`, `sim/sim.py` and `sim.cfg`, the cell lists) in the build folder, which characterizes one group again and writes the corner's Liberty: resim must fail on it | tt_025C_1v80, ss_100C_1v60 |
| checkbugs | a deliberate bug in a check (`tests/fixtures/checkbugs/`: resim's delay limit loosened from 10 % to 45 %), applied with `patch` to a copy of `char/`: the libdamage cases just past the delay limit must then get through (the case shows the limit is tested) | `char/resim.py` |
| constraints | every Liberty file with dfrtp_1: each entry against what STA reads it to promise, on an independent bench (Q on 2 fF): a D edge at each setup entry, a RESET_B release at the recovery entry, must be taken with CLK -> Q within 15 % of the file's own table; a D edge at each hold entry must be kept out, the clock's own value reaching Q within 15 % of the table; a release at the removal entry + 2 ps must leave Q within 10 % of VDD of 0; and an edge max(8 ps, 20 %) nearer the clock than each entry must break that (CLK -> Q over 10 %, or Q moved by 10 % of VDD), or the entry gives away more than that; setup + hold >= 0 per edge and recovery + removal >= 0; and the known-answer rows of `tests/fixtures/hold/c-hold.rows` and `tests/fixtures/setup/c-setup.rows` | `lib/` at tt, ss, ff 1.8 V and tt 0.9 V |
| clean | run last (`verify/clean.py`): `git status --porcelain` empty and no tracked file written after the run's start; every `.spiceinit` under the build folder ends with `set num_threads=1` and every folder with an ngspice deck has one; no tracked file names `PDK_ROOT`, the checkout, `HOME` or the temp folder. `tests/cases/cleandamage/` must fail each for its cause, one just past each limit and one just inside | the checkout, `$(B)` |

The abutment array (`build/tb/abut.gds`) places every cell side by side, as drawn and
mirrored in x, in three rows: one as drawn, one mirrored above it sharing VPWR, one
mirrored below sharing VGND, with taps at the ends of each run.

Damage cases: each makes a damaged copy in the build folder, runs the real check on it,
and passes only when that check fails; the test report lists every case with the check
that caught it, and a case no check catches fails the run.

| folder | cases (check that must fail) |
|---|---|
| `tests/cases/damage/` | li1, poly and met1 spacing cut below the rule (Magic DRC and KLayout); an li1 shape legal but inside the margin (margin); the only contact of inv_1's input, and dfrtp_1's single RESET_B mcon from `reports/single_contacts.md`, removed; nand2_1's input B and buf_8's stage link cut; mux2_1 A0/A1, dfrtp_1 D/CLK and nand2_lvt_1 A/B swapped; schmitt_inv_1's feedback cut; the tap's n-tap contacts removed; a tapbias p-tap moved onto VGND (LVS, and island LVS); bd_inv_1's input cut from its p-well (LVS) |
| `tests/cases/simdamage/` | the extracted simulation disagrees with the model: inverted models, D/CLK swap, A0/A1 swap, nand2 input open, buf_8 inner node cut, cut Schmitt feedback (hysteresis), the least hysteresis just above and just below schmitt_inv_1's own (the gate at its limit), leaky decap, untied tap, ternary bands: a cell held to a band it misses, and bands reaching into another level's reading (refused; 5 mV inside passes) |
| `tests/cases/lefdamage/` | LEF pins moved off their shape or onto another net; one mcon moved one grid step, one cell's mcons or every cell's left out (lefpins, each naming the cell and cause) |
| `tests/cases/libdamage/` | a Liberty delay halved, a delay table just past and just inside 10 % on each side, a transition table and a rise_power table just past and just inside 15 % on each side, one fall_power value near zero just past and inside its floor, nor2_1's rise_power at a point of a known-answer row just past and just inside 15 % on each side (resim, which must name that cell and no other); dfrtp_1's hold entries on the swapped D edges, each setup, hold, recovery and removal entry just past and just inside its limit at the entry and its pessimistic limit, a negative setup + hold and recovery + removal (constraints); dfrtp_1's D capacitance left out (libparse), halved, and just past and inside 10 % on each side (pincap); one leakage state of inv_1 halved, just past and inside 10 % on each side, and a cell_leakage_power of VPWR alone (leakage) |
| `tests/cases/pexdamage/` | the old ground-only extraction (pex-estimate, on inv_1, nand2_1, tgsw_1, dfrtp_1); extresist's coupling counted twice and an internal node's capacitance dropped (pex-complete); one net just past 3 % above and below, and just past each edge of the estimate band |
| `tests/cases/sweepdamage/`, `structdamage/`, `blockdamage/`, `bddamage/` | leaky ternary outputs, a dead ring, a flat body-effect fit; a cut ring loop or chain, an array column select cut, array address bit 0 swapped with its complement (LVS; oscillation, chain or array check in `make sim`), met1 spacing in a ring and an array (DRC); block STA at an impossible clock or with an unclocked flop, a Liberty max_capacitance and max_transition 1 % below the value of the pin nearest it (that pin named; 1 % above passes), a ternary probe output's slow entry left out and one added for a pin within its limit, the STA script's input delay at 10 % and at 20.01 % of the period, a false path it adds and the nom SPEF read at ss (each named by the read-back check), block LVS and DRC damage, each named for its cause; a wrong bd model; a bd array's input B cut at one site (LVS and the array proof), its address bit 0 swapped (the array proof's island probes: the same circuit to LVS) and its access VPWR straps left out (LVS, and the proof's floating-node check) |
| `tests/cases/xordamage/` | a kit cell's diff and poly traced into a copy of the library (`verify/xor_trace.py`) must be found, naming only that cell and its kit cell: inv_1 into inv_1 as drawn among all the cells as built, nand2_1 into our wider nand2_1 moved and mirrored, buf_2 with tops together, the kit's tap into our tap; one diff, poly or tap shape of a trace one grid step (0.005 um) longer is not equal and passes |
| `tests/cases/cleandamage/` | a tracked file touched 1 ms after the run's start (and one 1 ms before, which passes), changed, or left untracked (clean tree); a `.spiceinit` without the setting, with 2 threads, set to 1 then 4, a deck folder without one (and one thread, which passes); a committed deck naming the kit's folder, a file naming a scratch folder (and `$PDK_ROOT` by name, which passes) |

The copy check (xor) finds a cell whose diff, tap and poly equal a kit cell's as a whole,
wherever in the cell they sit. It does not find a near copy (one edge one grid step off
is not equal, as the damage cases show) nor a kit cell's devices traced into part of a
larger cell beside devices of our own. li1 and met1 are not compared, though the
mission's XOR names first metal: every cell of the 4.08 um template has its rails at y 0
and 4.08 and every hd cell at 0 and 2.72, so those layers differ for any cell the library
can hold, copied or not.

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
| sti_1, pti_1, nti_1, sti_lvt_1 | ternary inverters (levels 0 / 0.9 / 1.8 V), bodies on VNB/VPB; sti_1 gives the 0.9 V level only with +0.4 V forward bias (see below) |

**What does not hold: sti_1 without forward bias.** sti_1 (hvt pfets, as the mission
asks) holds its middle level at VIN = 0.9 V, where the library reads level 1 (above
0.45 V and below 1.35 V), only at +0.4 V forward bias (tt, ss, ff). At zero bias its ss
output and at reverse bias its tt and ss outputs read as level 0; no band is claimed
there, and reports/ternary.md lists each corner and bias with the level it reads as.
sti_lvt_1 holds the middle level from -0.4 to +0.4 V; pti_1 and nti_1 hold their levels
at every bias they claim (docs/bias.md). Every band `sim/sim.cfg` states lies inside the
reading of its own level, or `sim/sim.py` refuses it.

`cells/array.list` holds cells made for the test structures only, with DRC between taps
and LVS in `make test` but no Liberty, LEF or block use: tgsw_1, the access switch of a
`vb::array` site (S = 1: VIN -> DA and DY -> VOUT through transmission gates; S = 0:
both open, DA held at VGND).

## Test structures (make structures)

Generator calls live in `mk/structures.mk`; each macro is built from the library's own
cells by `tcl/vb/macro.tcl` (rows of cells between tap columns, a small router on met1,
met2 and met3) and written with a reference netlist made from the same connection list,
never from the layout. `make test` runs Magic DRC, the KLayout deck, the margin check and
LVS on each; `make sim` proves them on the extraction (`sim/structures.py`) and
`make structures-report` writes `reports/structures.md`.

| call | what |
|---|---|
| `vb::ring CELL -stages N [-en EN] [-vbn VNB -vbp VPB]` | NAND-enabled ring, buf_2 -> buf_8 to OUT (1 pF); biased: one deep-nwell island |
| `vb::chain CELL -stages N [-tap K]` | delay chain, every K-th stage tapped through a buffer |
| `vb::array {CELLS} -rows R -cols C` | addressable DC-test array: NAND/NOR decoder from library cells, per site nand2_1 -> inv_1 -> tgsw_1 -> the cell; pads VIN, VOUT, A0.. (column bits first); unselected cells have their input held at 0 V and their output cut from VOUT.  A bulk-driven cell has an array of its own: 3 rows per array row, one tgsw_1 per input (pads VINA, VINB), the cell on its own supply VDUT with VGN / VGP pads, the access logic on VPWR |

Sizes beside the kit's hd cells: `reports/cells.md`. The template, with every
dimension and the yield margin: `docs/template.md`. Body bias, islands and the
allowed bias ranges: `docs/bias.md`. Simulation benches: `sim/README.md`.

## The block (make block)

`flow/vbblock.v` through Yosys and OpenROAD with the shipped LEF, then DRC, LVS and
OpenSTA (`mk/block.mk`; results in `reports/block.md`).

**One statement of the constraints.** `flow/block.cfg` holds the clock (25 ns on
`clk_in`), the input and output delays as fractions of the period, the input
transition, the output load, the RC corner each library corner is timed with, and the
pins allowed past a Liberty limit. `flow/pnr.tcl` (design repair, clock tree,
extraction), `flow/sta.tcl` (sign-off) and `flow/report.py` read it; nothing else states
them. After each STA run `flow/stacheck.py` (the sta-used checks) compares what OpenSTA
held, read back from the run (its `write_sdc`, and each net's wire capacitance against
every extracted SPEF), with the file: any other value, any constraint the file does not
state, or parasitics of another RC corner fails, named.

**RC corners.** The flow extracts once per RC corner with the kit's OpenRCX rules
(`rules.openrcx.sky130A.{nom,max,min}.magic`): tt_025C_1v80 is timed with nom,
ss_100C_1v60 with max, ff_n40C_1v95 with min. The kit's min and max files give about
twice the nom file's coupling capacitance (on the block before the repair: 0.59 pF of
signal wire with nom, 1.17 pF with max, 1.11 pF with min), so min is not a best-case
wire corner; ff is timed with it as the file states, and the hold check at ff is no
lower bound on wire delay.

**Limits.** Each sign-off (tt, ss, ff; vb and the hd comparison) fails on any pin past
its Liberty's max_transition or max_capacitance (`report_check_types`, every pin) that
`flow/block.cfg` does not list as slow, and on a listed pin within its limit. Delays
past a table's last point are extrapolations, so the slacks hold only where this check
passes. Listed, by design: the four ternary probe outputs (`u_sti/Y`, `u_pti/Y`,
`u_nti/Y`, `u_stil/Y`, max_transition only). Each drives its pin through long-channel
devices that set its middle level and its static current, so its edge into the 10 fF
probe load takes nanoseconds (tt 4 to 12 ns); a buffer would turn the middle level into
a 0 or a 1, and the flow leaves these nets as they are.

**Design repair.** Synthesis maps with no load limit, and the Verilog's own instances
drive what it connects them to: without a repair the Schmitt input stages drove the
whole clock and reset nets (0.06 and 0.09 pF against max_capacitance 0.03), the counter
flip-flops their comparator, incrementer and ternary inputs, and the tt sign-off had 11
max_transition and 10 max_capacitance violations (ss: 7 and 10) of which only the four
ternary outputs are intended. `flow/pnr.tcl` now runs `repair_design` after placement
and again on the global routes, with the library's buffers only (sizing would turn
schmitt_inv_1 into inv_4 and nand2_lvt_1 into nand2_1; the flow fails if any instance's
cell changes) and every sign-off corner's Liberty, and `clock_tree_synthesis` with
buf_8. Its parasitics estimate is brought to the max rules' level (the tech LEF's wire
capacitance x 5) with half of each max_capacitance kept in hand, since single nets come
out of the router with up to 1.6 times their estimate. `flow/vbblock.v` puts a buf_2
between nand2_lvt_1 and inv_lvt_1: nand2_lvt_1 (sized for 0.4 V) rises from A in 0.41 ns
into 0.5 fF at tt and reaches max_transition (0.5 ns) at about 4.5 fF, below
inv_lvt_1's 18 fF input.

**What it does not hold.** The margins are the router's and the kit's: nand2_lvt_1's
output reaches 96.5 % of max_transition at tt (0.482 of 0.5 ns; no placement gives it
less load than one input beside it), and a change to the design or the flow can leave
a net the estimate misjudged past a limit, which the sign-off then names. The hd comparison
synthesizes without the cells the kit's `drc_exclude.cells` lists, as the kit's flows
do (o21ai_0 passed its max_capacitance at ss on a net of two loads).

## Adding a cell

1. `cells/<cell>.tcl`: placement and wiring only, with the `vb::` package
   (`vb::cell`, `vb::fet`/`vb::place`, `vb::inv`, `vb::gatepc`, `vb::li`, `vb::spin`, ...).
2. `netlists/<cell>.spice`: the schematic, source: not derived from the layout (LVS compares the layout's extraction with it).
3. One line in `cells/cells.list`: the cell and the kit cell it is compared with.
4. `make -j test`. A new wiring primitive goes in a file of its own in `tcl/vb/`.

## Liberty views (lib/)

`make lib` writes `lib/vibiasrings__<corner>.lib` for the corners of `char/corners.cfg`:
tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (every row cell), tt_025C_0v90 (all but sti_1
and nti_1, which reach no rail at 0.9 V), tt_025C_0v40 and ss_100C_0v40 (lvt cells and
the physical cells), and tt_025C_1v80_rbb0v40 / _fbb0v40 (VNB -/+0.4 V, VPB VDD +/-0.4 V;
ternary cells, tapbias, biasend). `char/char.py` is our own characterizer (stdlib):
5 x 5 slew x load NLDM tables, internal power, leakage per input state (the power VPWR,
VPB and VNB deliver: most of it is the off drains' junction current into the wells, which
in a plain row the tap cells return to VPWR and VGND), pin capacitance,
dfrtp_1 clock-to-Q, clear, setup/hold and recovery/removal (rise_constraint bounds a
rising D, fall_constraint a falling one, as Liberty reads them; each entry is where Q
still follows CLK no more than 10 % later than with the edge far from the clock, or,
for removal, where the cleared Q stays within 10 % of VDD of 0; dfrtp_1's rise_power
ends before CLK falls, so the falling clock's energy is not in it). Schmitt cells: the edge a
rising input switches follows VT+, the other VT-. Ternary cells: binary-compatible arcs
only. Pins VPWR/VGND are primary power/ground, VPB nwell, VNB pwell, and every signal pin
names them as related power, ground and bias pins. Details: `char/README.md`.

**Verilog models (verilog/).** Each `verilog/<cell>.v` is a behavioural model. `make`
writes into the model of every cell with timing arcs a specify block from
lib/vibiasrings__tt_025C_1v80.lib: each arc's cell_rise and cell_fall at the middle table
point (slew 0.08 ns, the middle load), and dfrtp_1's setup, hold, recovery and removal as
$setuphold and $recrem.  A Verilog path holds one delay per edge, so a simulation with
them times every edge as that one table point: timing over slew, load and corner is the
Liberty files' alone (STA).  Icarus applies the paths with `-gspecify` and ignores the
timing checks.

**What the Liberty checks do not hold.** Each file is compared at five table points of
one arc per cell (the middle slew and load and the four corners of the table; dfrtp_1:
CLK -> Q), at the points of the known-answer rows, and each constraint at the one slew
its header states; the other 20 points of each table, and the other arcs' tables, are
the characterizer's alone.  Internal power is defined for one order of edges (the input rises from its DC
operating point, then falls one settled window later): an edge's energy depends on the
edge before it (schmitt_inv_1's output fall at tt_025C_0v90 takes 0.0025 pJ from DC,
0.0030 pJ after a rise), and a file says nothing of the other order.  Removal has
no CLK -> Q to hold to its table: its entry is where a released clear stops moving Q, and
that is the capture boundary itself (at tt_025C_1v80 Q does not move for a release
113.34 ps after CLK and is captured at 113.32 ps), so the check allows the entry 2 ps
inside the bench's boundary.  Each run's values are in `build/resim/<corner>/report.txt` and
`build/constraints/<corner>/report.txt`.

## Layout of the repository

    tcl/vb/        the vb:: package: tech.tcl (all numbers), fet.tcl, cell.tcl, stage.tcl;
                   macro.tcl, ring.tcl, chain.tcl, array.tcl (test structures)
    tcl/build.tcl  entry point of `make cells`
    cells/         one Tcl file per cell; cells.list (row cells), bd.list, array.list
    netlists/      schematics (source, not derived from the layout)
    verify/        DRC, LVS, margin, damage, bad-input checks and report generators
    tests/cases/   damage and bad-input cases written by the project
    char/          the Liberty characterizer and its checks; lib/ its committed output
    sim/           simulation benches (sim.py per cell, bench.py measurements, structures.py, bd.py)
    flow/          the OpenROAD block (synthesis, place and route, merge, LVS, STA)
    mk/            one Makefile fragment per area (lib, block, structures, sweep, bd, ci-time)
    docs/ reports/ generated, committed
