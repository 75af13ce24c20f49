* lustick_dycml_buf_1: input capacitance as charge over swing
*
* In precharge A and then A_N fall from vdd - 0.1 V to 0.4 x vdd and return,
* and the charge each edge draws is divided by that swing. CLK then rises and
* falls rail to rail with A_N low. Each figure is the larger of its two edges,
* in fF. The outputs carry their max_capacitance.

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}

Vdd   VDD  0  {vdd}
Vclk  CLK  0  pwl(0 0  2n 0  2.02n {vdd}  3n {vdd}  3.02n 0)
Va    A    0  pwl(0 {vhigh}  0.2n {vhigh}  0.22n {vlow}  0.6n {vlow}  0.62n {vhigh})
Va_n  A_N  0  pwl(0 {vhigh}  1.0n {vhigh}  1.02n {vlow}  1.4n {vlow}  1.42n {vhigh}
+                             1.6n {vhigh}  1.62n {vlow})

Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cy    Y     0  {cload_y}
Cy_n  Y_N   0  {cload_y_n}
Cclko CLKO  0  {cload_clko}

.control
tran 1p 4n
meas tran qa_fall  integ i(Va)   from=0.15n to=0.55n
meas tran qa_rise  integ i(Va)   from=0.55n to=0.95n
meas tran qan_fall integ i(Va_n) from=0.95n to=1.35n
meas tran qan_rise integ i(Va_n) from=1.35n to=1.55n
meas tran qck_rise integ i(Vclk) from=1.95n to=2.95n
meas tran qck_fall integ i(Vclk) from=2.95n to=3.95n
meas tran vdd_now  find v(vdd) at=0.1n
* the larger of two charges, as (x + y + |x - y|) / 2
let swing  = vdd_now * 0.6 - 0.1
let a_ff   = 0.5e15 * (abs(qa_fall) + abs(qa_rise) + abs(abs(qa_fall) - abs(qa_rise))) / swing
let a_n_ff = 0.5e15 * (abs(qan_fall) + abs(qan_rise) + abs(abs(qan_fall) - abs(qan_rise))) / swing
let clk_ff = 0.5e15 * (abs(qck_rise) + abs(qck_fall) + abs(abs(qck_rise) - abs(qck_fall))) / vdd_now
print a_ff a_n_ff clk_ff
.endc
.end
