# char/: Liberty views (make lib)

    make B=build-x -j3 lib                               # every lib/vibiasrings__<corner>.lib
    make B=build-x -j3 lib LIB_CORNERS=tt_025C_1v80

`char/char.py` is our own characterizer: a thin Python (stdlib) driver of ngspice on the
flat R+C extraction of each cell (`$(B)/pex/<cell>/`, `sim/sim.py pex`).  One ngspice run
per corner x group of cells (`char/char.py groups`; make target
`$(B)/char/<corner>/<group>.ok`, progress `char [n/m] corner group: cells`): a group is
every combinational cell with the same settling factor `slow=` (so one set of windows:
s1, s4, s40, s120), with the cells without arcs joining the first; the flop is a group of
its own (one run for the tables, one per bisection step of the constraints).  Every arc is an independent copy of its cell in
the group's deck, and the 5 x 5 slew x load points are stepped inside the run with
`alter` (no re-parse, no model reload); the leakage operating points run apart, in a
deck of leakage copies alone.  `char/char.py lib` joins the cell groups into
the corner's file.  ngspice runs with one thread (`set num_threads=1` in .spiceinit):
on these small decks more threads cost 2.5 x the CPU for little time.

- Slews 20-80 % (slew_derate_from_library 1), ideal-ramp inputs, delays 50-50 %.
- Axes: slews = step x (1 3 8 20 50), loads = (1 4 10 25 60) x 0.5 fF x drive
  (char/corners.cfg `step`, char/cells.cfg `drive=`).  Each edge gets a settling window
  (40 x step x slow x (1 + load / 5 fF x drive), plus twice the input ramp: at 20 x,
  nor2_1's output rise at tt, slew 0.01 ns and 0.03 pF, was still charging when its
  window ended, and the current still flowing was subtracted as standing current over
  the whole window: 0.0025 pJ in the file, 0.0156 pJ converged; doubling the window
  again moves the energies by less than 1 %); an output that has not reached its rail
  (within 5 %) at the end of a window stops the run with an error.  Transient step: run
  length / 300, at most 2 x step x sqrt(slow); groups with slow > 1 also get breakpoints
  every half step over each input edge and 20 steps after it (their fast edge, e.g.
  pti_1's rise, next to a slow one).  A table point with an output edge (20-80 %) that
  spans fewer than 8 such steps runs again with breakpoints every 1/16 of that edge over
  it, and again if still too coarse (at most twice): a coarse step puts few points on a
  fast edge and the crossings read between them stretch its transition (mux2_1's A1 fall
  at tt, slew 0.5 ns and 0.5 fF: 0.0352 ns at a 20 ps step, 0.0300 ns resolved).  Only
  the edge is refined: a finer step over a slow cell's whole window took 20 times the run.
- internal_power: energy from VPWR per output edge, less C VDD^2 for an output rise and
  less each state's standing current: the old state's until the input's 50 % point, the
  new state's after it, each the mean over a settled stretch (ngspice AVG; one sample
  would not do: on a slow cell's long steps the metered current rings from step to step,
  sti_lvt_1 at tt_025C_0v90 by +-200 nA about 9 nA).  A window longer than the settling
  adds nothing.  Each arc's input rises from the DC operating point, then falls one
  window later; dfrtp_1's CLK stays high one window after its edge, so the Q rise's
  energy is counted to the settled state.  Leakage per input state from DC operating points of one extra copy:
  VPWR, VPB and VNB each through its own meter, leakage = the sum of each voltage times
  the current it delivers (inv_1 with A high: 0.008 pW from VPWR, 2.70 pW from VPB, the
  off pfet's drain junction to its nwell).
  Pin capacitance from the charge the input source delivers over an edge; every input pin
  has one or the file is not written (dfrtp_1's D: measured with CLK low, the master
  latch open to D, 8.0 fF at tt; with CLK high D sees 1.6 fF).
- dfrtp_1: CLK -> Q (rising_edge), RESET_B -> Q (clear), ff group; setup/hold on D and
  recovery/removal on RESET_B are scalars at the third table slew and the least load,
  bisected together (one flop copy per constraint, one ngspice run per step: first
  every edge one settling window from the clock on the side that keeps the promise,
  each copy's reference CLK -> Q, then one window on the other side, then 12 halvings;
  step U / 450, Q read 3 U after the clock edge, U = 3 x the slowest CLK -> Q at the
  least load).  An entry is where the flop still keeps what STA reads it to promise:
  the edge taken (or kept out) and Q following CLK by the CLK -> Q table.  Near the
  capture boundary CLK -> Q grows without bound (a D rise 35 ps after CLK at tt is
  taken 0.50 ns after it, 0.36 ns with D early; 38 ps after, about 0.8 ns), so a copy
  passes when Q switches to the value the check wants with its last 50 % crossing no
  more than 10 % later than the reference (setup, hold, recovery), or, for removal,
  when the cleared Q stays within 10 % of VDD of 0.  Each entry times the D edge it
  names (rise_constraint: D rising): setup, that edge before CLK, Q must take it; hold,
  that edge after CLK, Q must take the value D had at the clock edge (Q holds the other
  value before it, so the flop has to switch and its delay shows).
- Schmitt cells: an inverting cell's output fall is switched by the input crossing the
  upper threshold VT+, its rise by the lower VT-; the tables hold those delays (50 % of
  the input to 50 % of the output), so both thresholds show.  Buffers the other way round.
- Ternary cells (sti_1, pti_1, nti_1, sti_lvt_1): binary-compatible arcs only (inputs at
  0 V and VPWR); the 0.9 V level is not in Liberty.  Stated in each file's header.
- pg_pins: VPWR primary_power, VGND primary_ground, VPB nwell, VNB pwell (as the LEF has
  them); every signal pin has related_power_pin VPWR, related_ground_pin VGND and
  related_bias_pin "VPB VNB".  Bias corners (`_rbb0v40`, `_fbb0v40`) set VNB/VPB in the
  voltage_map and the simulation.

## Checks (`make test`, mk/lib.mk)
| check | how |
|---|---|
| fresh/vibiasrings__<corner>.lib | committed file = regenerated (date/version lines normalised), char/libfresh.sh |
| sta/<corner> | OpenSTA `read_liberty`: no error, no warning (char/sta.sh) |
| libparse/<corner> | liberty-parser (PyPI, pinned in char/requirements.txt, installed by make in `$(B)/venv`) reads the file; pg and related pins are checked, and every input pin must have a capacitance (char/libparse.py) |
| pincap/<corner> | every corner: `char/resim.py --pincap`, a bench of its own: each input pin of each cell in one copy per state of the other inputs in which the pin switches an output (a flop: D with CLK low, CLK with D high, RESET_B with Q high), an ideal ramp at the file's middle slew up and down, the charge its source delivers over each edge (trapezoid sum over the written waveform) / VPWR; capacitance, rise_ and fall_capacitance within 10 % of the range over the states (mux2_1 S: 4.2-5.6 fF) |
| resim/<corner> | every corner: char/resim.py, an independent plain transient per cell (its own step or a finer one: stop / 4000, at most a tenth of its quickest table entry; cells of one step share a run of at most 8000 steps, since each run costs about 1 s of its own; VPWR metered per copy; waveforms written out, crossings and energies found in Python) at the middle and the four corners of the tables of one arc (the first unate arc; dfrtp_1: CLK -> Q), at the corner the library's name states (process, temperature, VPWR, VNB/VPB from the name, the voltage_map checked against it; the header's own account of what was run is not read).  cell_rise and cell_fall within 10 %, rise_ and fall_transition (the file's slew thresholds) within 15 %; rise_power and fall_power within 15 %, or 0.5 % of the load's C VDD^2 where that is more (VPWR energy over the edge, its own windows of 20 x the slower delay, less each state's standing current, the mean over a settled stretch, less C VDD^2 for a rise; the input rises first, as in the file; a flop's clear is let go 10 delays before its CLK edge); an entry missing from the arc fails.  Every output pin's max_capacitance must equal the largest load of its own tables and default_max_transition the largest slew, within 0.5 % (STA extrapolates past a table; a limit below its end throws away what the file can time).  And the known answers of tests/fixtures/power/c-power.rows and tests/fixtures/trans/c-trans.rows (an independent bench at points of other arcs too, on the files of tt, ss, ff 1.8 V and tt 0.9 V): each table value within the entry's limit of its row (no floor) |
| libbugs/<case> | char/libbugs.sh: tests/fixtures/libbugs/<case>.patch (transition_swap, ss_on_tt_models, max_capacitance_min) applied to a copy of char/, sim/sim.py and sim.cfg and the cell lists in `$(B)/libbugs/`, which characterizes one group of the corner again (the other groups are the build's), writes the corner's Liberty, and resim (the product's) must fail on it |
| checkbugs/<patch>-<case> | char/checkbugs.sh: tests/fixtures/checkbugs/<patch>.patch (resim_delay_limit_45: the delay limit 45 % instead of 10 %) applied to a copy of char/ in `$(B)/checkbugs/`; the copy runs a libdamage case the product catches (inv_1_fall_high, inv_1_fall_low) and must let it through: the case is shown to test that limit |
| constraints/<corner> | every corner with dfrtp_1 (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v90): `char/resim.py --constraints`, a bench of its own (one flop copy per timed edge and state, Q on 2 fF, the edge's offset after CLK bisected in Python, 10 halvings of [-2 R, R], R the slowest CLK -> Q at the least load, one ngspice run per step; Q read 3 U after the edge, U = 3 R).  Each test asks what STA reads the entry to promise: setup (Q at D's old value) and recovery (the clear released before CLK, D at 1): the edge taken with CLK -> Q at most 10 % over its value with the edge far; hold (Q at D's new value, the clock taking the old one): the edge after CLK kept out, Q switching at most 10 % late; removal: Q, cleared, within 10 % of VDD of 0.  The bench's boundary of each is reported; the verdict simulates each entry's two limit points: at the entry the flop must keep the promise within 15 % of the file's own CLK -> Q table at the constraint slew and 2 fF (removal: within 10 % of VDD, released 2 ps after the entry, since Q's glitch jumps from nothing to a capture within 0.02 ps; hold: with Q already at D's old value the edge is kept out too), and max(8 ps, 20 % of the bench's boundary) nearer the clock it must break it (CLK -> Q more than 10 % over the table, or Q moved by more than 10 % of VDD).  setup + hold >= 0 per edge and recovery + removal >= 0; the rows of tests/fixtures/hold/c-hold.rows (captured or kept) and tests/fixtures/setup/c-setup.rows (CLK -> Q with D near the clock, within 2 % of the range the bench gives 0.5 ps either side of the row's offset) must agree with the bench, and each row bounds the file's entries with no bench: a captured edge after CLK, hold; a kept-out or late one before it, setup |
| libdamage/<case> | tests/cases/libdamage/*.txt: a table of a cell scaled, or one value of it (inv_1 cell_fall x 0.5, x 1.1012 / 0.8995 just past 10 % at the worst of the five points, x 1.0988 / 0.9019 just inside, which must pass; rise_transition x 1.1510 / 0.8489 past 15 %, x 1.1484 / 0.8513 inside; rise_power x 1.1510 / 0.8510 past, x 1.1485 / 0.8533 inside; fall_power at slew 0.01 ns and 0.03 pF alone x 1.4060 past its floor, x 1.4030 inside; nor2_1's rise_power at slew 0.01 ns and 0.0125 pF, a point of the c-power rows resim does not simulate, x 0.8570 / 1.1620 past 15 % of the row, x 0.8590 / 1.1590 inside), resim must fail naming it and no other cell; or a constraint set or swapped, or a pin capacitance scaled or dropped, the constraints, pincap or libparse check must name the expected problem (`# expect: PASS`: it must pass): D's capacitance dropped (libparse), halved, x 0.9105 / 0.9135 and x 1.116 / 1.113 (pincap); hold entries swapped; each of setup rise, setup fall, hold rise, hold fall, recovery and removal just past and just inside its limit at the entry (CLK -> Q 15 % over the table, or Q moved by 10 % of VDD) and just past and just inside its pessimistic limit (the point max(8 ps, 20 %) nearer the clock still within 10 %), each by 0.1 to 0.2 ps; setup + hold of the fall edge -1.1 ps and recovery + removal -0.1 ps |

liberty-parser (and what pip pulls with it: lark, numpy, sympy, mpmath) is the only
Python package the project imports; it lives only in the venv under the build folder.

## Corners and what is left out
char/corners.cfg lists each corner's cells.  tt_025C_0v90 leaves out sti_1 and nti_1
(at 0.9 V sti_1's output stops near 0.46 V and nti_1's rise near 0.07 V: no rail, so no
binary arc); its step is 0.4 ns (nor2_1's rise at 0.9 V needs the longer window).  The
0.4 V corners hold the lvt cells and the physical cells.  The bias corners hold the
ternary cells (the biased cells of the row) with tapbias and biasend.

## reports/cells.md (char/report.py)
`make reports` / fresh/cells: verify/area.py's area table, then an FO4 bench (one
ngspice run at 1.8 V with the kit's inv_1 and nand2_1 beside our cells, both sides
extracted the same way, tcl/pex.tcl, the kit's from its own GDS; the ternary cells
in a second run with a 100 ns period; the lvt cells at 0.4 V in a third, again beside
the two kit cells).  Leakage there is from DC operating points (input low and high), not
from the transient (its current is below the simulator's absolute tolerance).  A
negative rise or fall (nti_1) means the cell switches before its input crosses 50 %.
