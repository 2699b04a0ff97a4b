* dfrtp_1_func.sp -- functional transient of the schematic netlists/dfrtp_1.spice
* (no layout parasitics).  Run from sim/:  ngspice -b dfrtp_1_func.sp
* U1: D pattern + asynchronous reset pulses.  U2: divide-by-2 (D = !Q through vb__inv_1).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlists/dfrtp_1.spice
.include ../netlists/inv_1.spice
.option gmin=1e-15
.temp 27
VDD vdd 0 1.8
* clock 100 MHz, 50 ps edges, first rising edge at 5 ns
VCLK clk 0 PULSE(0 1.8 5n 50p 50p 4.95n 10n)
* D: 1 at 2-12 ns and 22-52 ns, else 0 (changes mid-low-phase, away from rising edges)
VD d 0 PWL(0 0 2n 0 2.05n 1.8 12n 1.8 12.05n 0 22n 0 22.05n 1.8 52n 1.8 52.05n 0)
* RESET_B: low 0-1 ns (power-on), 37-39 ns (CLK high, Q=1: async clear), 51-52 ns (CLK low, Q=1)
VR rb 0 PWL(0 0 1n 0 1.05n 1.8 37n 1.8 37.05n 0 39n 0 39.05n 1.8 51n 1.8 51.05n 0 52n 0 52.05n 1.8)
XU1 clk d rb 0 0 vdd vdd q1 vb__dfrtp_1
XU2 clk d2 rb 0 0 vdd vdd q2 vb__dfrtp_1
XI2 q2 0 0 vdd vdd d2 vb__inv_1
.tran 10p 80n
.control
run
* sample Q1 just before each rising edge (t = 10k+4.8 ns) and 1 ns after (10k+6 ns)
let k = 0
while k < 8
  let ta = 10n*k + 4.8n
  let tb = 10n*k + 6n
  meas tran qa find v(q1) at=$&ta
  meas tran qb find v(q1) at=$&tb
  meas tran da find v(d) at=$&tb
  meas tran q2b find v(q2) at=$&tb
  echo "edge $&k : D=$&da  Q1 before=$&qa after=$&qb   Q2(div2) after=$&q2b"
  let k = k + 1
end
meas tran q1_rst find v(q1) at=38.5n
meas tran q1_rel find v(q1) at=44n
meas tran q1_rst2 find v(q1) at=51.8n
meas tran q1_pre find v(q1) at=50.9n
meas tran tcq trig v(clk) val=0.9 rise=3 targ v(q1) val=0.9 rise=2
echo "Q1 during reset pulse (38.5 ns) = $&q1_rst ; after release, before next edge = $&q1_rel"
echo "Q1 at 50.9 ns (CLK low, before 2nd reset) = $&q1_pre ; during 2nd reset (51.8 ns) = $&q1_rst2"
.endc
.end
