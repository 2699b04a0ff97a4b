# make sim: every cell works after extraction

    make -j$(nproc) sim                         # CORNERS="tt ss" by default
    make -j$(nproc) sim CORNERS=ss SIM_CELLS="inv_1 dfrtp_1"
    python3 sim/sim.py vectors                  # every cell's vectors and expected outputs

`make test` runs the same results. Each check writes one line, PASS or FAIL, to
`$(B)/test/sim/<corner>/<cell>.result` (`hyst-<corner>/`, `damage/`, `badinput/` beside
it); the decks, waveforms and a per-vector table are in `$(B)/sim/<corner>/<cell>/`
(`report.txt`).

## The flow

1. **Extraction** (`sim/pex.tcl`, one Magic per cell, into `$(B)/pex/<cell>/`), with the
   one parasitic set-up of the library, `tcl/pex.tcl` (the test-structure macros use the
   same procs through `verify/struct_extract.tcl`; the file says why each command is there):
   - The cell is flattened first (a hierarchical cell gave negative capacitance, and an
     nfet in an isolated p-well gets the body VSUBS unless flat).
   - Magic's default extraction options, **coupling capacitance included** (never
     `extract no all`: it also clears a hidden fringe-halo bit, after which coupling
     comes out 100-1000x too large; leaving coupling out drops the li1-li1 and poly-li1
     sidewall capacitance, 25-60 % of a net).
   - Cells with devices: **R + C** (`extract do resistance`, extresist inside
     `extract all`, thresholds 0), written as `vb__<cell>.spice`, and the C-only netlist
     of the same extraction beside it, `vb__<cell>.c.spice`. Magic 8.3.629's extresist
     counts coupling twice on nets that keep their name and drops the capacitance of
     nets it splits without keeping their name (issue #550); `vb::pex::fixcaps` rewrites
     the `.ext`/`.res.ext` before ext2spice so that every net's total equals the C-only
     netlist's (`make test` checks it, and checks each net against a geometric estimate:
     `verify/capcheck.py`).
   - Cells without devices (tap, fill_*, tapbias, biasend): **C only**; no current
     flows in their wiring, and `extresist` segfaults on a cell with no devices.
   - The kit's sky130_fd_sc_hd__inv_1 and __nand2_1 (`hd_inv_1`, `hd_nand2_1`), which stand
     beside our cells in every side-by-side table, are extracted the same way from the
     kit's own GDS (`make $(B)/pex/hd_inv_1.ok`).
   - Nets Magic merged (its `equiv` lines, e.g. the tap's VPWR into VPB) are followed,
     so a bench drives a pin by its label name.
2. **Expected values** come from the cell's Verilog model (`verilog/<cell>.v`), run in
   Icarus (`iverilog -g2005`, `vvp`) on the same vectors, compiled both without and with
   `USE_POWER_PINS` (the two must agree; X or Z fails).
3. **ngspice** (batch) on the extracted netlist: `.lib combined/sky130.lib.spice <corner>`,
   `combined/spinit` copied to `.spiceinit` beside each deck, `.temp 27` at every
   corner, `.option gmin=1e-15`.  The one runner (`spice()` in `sim/sim.py`, which every
   bench and the characterizer call) reads each section without its legacy discrete
   models (RF devices, vpp caps, SONOS, SRAM: no cell uses them) from a copy of the
   section's lines beside the deck, every include still the kit's own file: an
   inverter's transient takes 0.3 s instead of 6 s, to the same last digit.

## The checks (kind per cell in `sim/sim.cfg`; no line = logic at 1.8 V)

| kind | bench | passes when |
|---|---|---|
| logic | each input from an ideal PWL source through an extracted vb__inv_1 (vb__inv_lvt_1 for lvt cells); each output loaded with four extracted driver-cell inputs; one vector per period (4 ns at 1.8 V; lvt cells 20 ns at 1.8 V, 2 us at 0.4 V), sampled at 90 % of the period | every output is the model's value (1 above 0.8 VDD, 0 below 0.2 VDD), every input reached its level, and the cell's VPWR current at each sample is below 1 uA |
| tie (conb) | DC; each output loaded with four vb__inv_1 inputs and 1 uA pulled toward the other rail | each output within 5 % of VDD of the model's level |
| tap | DC; VPWR and VGND driven through 1 ohm; VPB and VNB only pulled to the opposite rail by 100 Gohm | VPB >= 0.99 VDD and VNB <= 0.01 VDD (held by the tap's ties alone), < 1 nA from the rails |
| fill (fill_*, tapbias, biasend) | DC; every power pin the cell has driven through 1 ohm from its own source (VPWR, VPB at VDD; VGND, VNB at 0) | < 1 nA from each source (a short between two nets shows as amps) |
| decap | VPWR at VDD, AC 1 V at 1 MHz | C(VPWR-VGND) >= cmin (5 fF for decap_4) and DC leakage < 1 nA |
| ternary (sti_1, sti_lvt_1, pti_1, nti_1) | each input straight from an ideal PWL source at 0 / 0.9 / 1.8 V (levels 0 1 2), walked 0 1 2 1 0 (several inputs: every combination counted up in base 3, then back down), edges period/40, 40 ns per level (sti_lvt_1: 100 ns, its divider settles in ~60 ns at ss); each output loaded with one extracted vb__inv_1 input; VPWR 1.8 V; one DUT per bias condition in one deck, VNB = +b, VPB = 1.8 - b (b = 0 is VNB at VGND, VPB at VPWR) | at 90 % of each period every output is inside the band of the model's level (0: <= lo, 1: inside mid, 2: >= hi; per bias in sim.cfg, default lo 0.1 VDD, hi 0.9 VDD) and moved <= 10 mV since 70 % (settled). Static current is reported, not limited (the STI divider draws uA at the mid level) |
| hyst (Schmitt cells, in addition) | input from an ideal source (a driver would sharpen the ramp): triangle 0 -> VDD -> 0, 2 us each way; FO4 vb__inv_1 load | the output crosses VDD/2 once each way, full levels at start, top, end; VT+ - VT- >= hmin (0.4 V) |

Combinational vectors: every input combination counted up, then back down
(inputs in model order), e.g. nand2_1 A,B: 00 01 10 11 10 01 00. The flop uses
`sim/vectors/dfrtp.vec`: reset (with a rising edge during it), capture of 1 and of 0 on
rising edges, no capture of 0 or 1 on falling edges, D changes while CLK is high,
asynchronous reset while CLK is high.

## Ternary cells: model code and bands

The Verilog model of a ternary cell carries each ternary pin on two wires, a thermometer
code: `A[1:0]` / `Y[1:0]` = `2'b00` level 0 (0 V), `2'b01` level 1 (0.9 V = VDD/2),
`2'b11` level 2 (1.8 V); `A[0]` is "above the low threshold", `A[1]` "above the high
threshold"; `2'b10` is no level (the models give `2'bxx`).  The pin names are the
layout's (`A`, `Y`), two bits wide.  So STI `Y = {~A[0], ~A[1]}` (Y = 2 - A), PTI
`Y = {~A[1], ~A[1]}` (2 unless A = 2), NTI `Y = {~A[0], ~A[0]}` (2 only for A = 0).
The bench gives the model the encoded inputs and decodes its outputs; any output not
00/01/11 fails.

Bands (sim/sim.cfg; from docs/bias.md's band rows at VIN 0.9 V, schematic tt/ss/ff
spread + 0.05 V; levels 0 and 2 elsewhere within 0.1 VDD of the rail).  Each band lies
inside the reading of its level, level 0 below VDD/4 (0.45 V), level 1 between, level 2
above 3 VDD/4 (1.35 V) (`READ_0`/`READ_2` in sim/sim.py, the thresholds of the VTC
bench too); sim/sim.py refuses a band that reaches into another level's reading:

| cell | bias b (VNB = +b, VPB = 1.8 - b) | level 1 (0.9 V) | level 0 | level 2 |
|---|---|---|---|---|
| sti_1 | +0.4 V | 0.84-0.98 V | <= 0.18 V | >= 1.62 V |
| sti_lvt_1 | -0.4 / 0 / +0.2 / +0.4 V | 0.92-1.04 / 0.86-0.97 / 0.84-0.94 / 0.82-0.92 V | <= 0.18 V | >= 1.62 V |
| pti_1 | -0.4 / 0 / +0.2 / +0.4 V | - | <= 0.18 V | >= 1.66 / 1.73 / 1.73 / 1.74 V |
| nti_1 | -0.8 / -0.4 / 0 / +0.2 / +0.4 V | - | <= 0.05 V | >= 1.62 V |

sti_1 reaches 0.9 V only with forward bias: at zero bias its ss output (0.38 V) reads as
level 0, so no zero-bias band is stated; `tests/cases/simdamage/sti_1_zero_bias_claim`
holds it to the +0.4 V band at zero bias and must fail, and `sti_1_band_reads_0` (the
0.33-0.81 V zero-bias band it once had) must be refused.  The refusal has cases just
past and just inside each threshold (`sti_1_band_low_*`, `sti_1_band_high_*`,
`pti_1_level2_*`, `nti_1_level0_*`; an `# expect: PASS` case must pass) and one with a
single band of four past it (`sti_lvt_1_one_band_reads_2`).

## Adding a cell

Write `verilog/<cell>.v` (module `vb__<cell>`, pins as in `netlists/<cell>.spice`, power
pins behind `ifdef USE_POWER_PINS`). A combinational cell at 1.8 V needs nothing more;
anything else is one line in `sim/sim.cfg`.

## Damage cases (`tests/cases/simdamage/<case>.txt`)

Header lines: `# cell:`, `# check:` (sim or hyst), `# expect:` (text the failure must
contain, so a crash is not taken as a catch), `# corner:`, and the damage: `# model-edit: OLD => NEW`
(the cell's own `verilog/<cell>.v` with OLD, which must occur once, replaced by NEW, so
the damaged model follows the real one), `# layout:` (a `tests/cases/damage` case, drawn with
`VB_DAMAGE` into `$(B)/sim/damage/<case>/` and extracted there), `# patch:` (a line added
to the extracted subcircuit) or `# cfg:` (the cell checked under another sim.cfg line,
which sim.cfg's own rules may refuse).  The result passes only when the check fails, or
is refused, with the expected text; a case with `# expect: PASS` stands just inside a
limit and passes only when the check passes.

## Bad input

`make sim SIM_CELLS=nosuch`, `make sim CORNERS=xx` and a missing iverilog or ngspice
stop with one line naming the problem (`$(B)/test/sim/badinput/`).
