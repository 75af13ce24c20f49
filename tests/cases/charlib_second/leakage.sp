* lustick_dycml_buf_1: supply current with CLK stopped low after one evaluation

.option method=gear

.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}

Vdd   VDD  0  {vdd}
Vclk  CLK  0  pwl(0 0  0.2n 0  0.22n {vdd}  1.22n {vdd}  1.24n 0)
Va    A    0  {vlow}
Va_n  A_N  0  {vhigh}

Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cy    Y     0  1f
Cy_n  Y_N   0  1f
Cclko CLKO  0  1f

* The tail node recharges through the pair below threshold, so the supply
* current takes microseconds, not nanoseconds, to fall to its DC value.
.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 1n 20u 0 200n
wrdata leakage.txt v(vdd) v(clk) v(a) v(a_n) i(vdd) i(vclk) i(va) i(va_n)
.endc
.end
