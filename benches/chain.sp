* lustick chain block: four buffers clocked by completion, eight cycles
*
* The routed block, with its wiring from OpenRCX's SPEF, runs a fixed pattern
* at the period {period}, which lustick/chain.py sets. The block's inputs are
* full swing and change in the middle of each precharge; every later stage is
* clocked by the CLKO of the one before it and fed by its outputs, which
* return high when it precharges. lustick/measure.py reduces chain.txt.

.include $ROOT/build/block/chain/chain.spice

.param tedge = 20p
.param t0    = {period / 2}
.csparam tstop = {8.5 * period}

* ---- supply and clock ----
Vdd   VDD  0  {vdd}
Vss   VSS  0  0
Vclk  CLK  0  pulse(0 {vdd} {t0} {tedge} {tedge} {period / 2 - tedge} {period})

* ---- data, A = 1 0 0 1 1 0 1 0, one value a cycle ----
Va    A    0  pwl(0 {vdd}
+               {1.25 * period} {vdd}  {1.25 * period + tedge} 0
+               {3.25 * period} 0      {3.25 * period + tedge} {vdd}
+               {5.25 * period} {vdd}  {5.25 * period + tedge} 0
+               {6.25 * period} 0      {6.25 * period + tedge} {vdd}
+               {7.25 * period} {vdd}  {7.25 * period + tedge} 0)
Va_n  A_N  0  pwl(0 0
+               {1.25 * period} 0      {1.25 * period + tedge} {vdd}
+               {3.25 * period} {vdd}  {3.25 * period + tedge} 0
+               {5.25 * period} 0      {5.25 * period + tedge} {vdd}
+               {6.25 * period} {vdd}  {6.25 * period + tedge} 0
+               {7.25 * period} 0      {7.25 * period + tedge} {vdd})

* ---- block and its loads, one buffer's pins each as in chain.sdc ----
Xchain CLK A A_N Y Y_N CLKO VDD VSS chain
Cy     Y     0  1.1f
Cy_n   Y_N   0  1.1f
Cclko  CLKO  0  18.4f

.control
set wr_vecnames
set wr_singlescale
option numdgt=10
tran 5p $&tstop
wrdata chain.txt v(vdd) v(clk) v(a) v(a_n)
+ v(xchain.u1__clk) v(xchain.u1__y) v(xchain.u1__y_n)
+ v(xchain.u2__clk) v(xchain.u2__y) v(xchain.u2__y_n)
+ v(xchain.u3__clk) v(xchain.u3__y) v(xchain.u3__y_n)
+ v(xchain.u4__clk) v(xchain.u4__y) v(xchain.u4__y_n) v(xchain.u4__clko)
.endc
