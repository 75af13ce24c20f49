* lustick_dycml_buf_1: supply current over whole CLK cycles, Y discharging

.option method=gear

* ---- levels and clock, 500 MHz ----
.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}
.param ramp  = {slew / 0.4}

Vdd   VDD  0  {vdd}
Vclk  CLK  0  pulse(0 {vdd} 200p {ramp} {ramp} 1n 2n)
Va    A    0  {vlow}
Va_n  A_N  0  {vhigh}

* ---- cell, every output at the least load ----
Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cy    Y     0  {load}
Cy_n  Y_N   0  {load}
Cclko CLKO  0  {load}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 1p 4.3n
wrdata energy.txt v(clk) v(y) v(y_n) i(vdd)
.endc
.end
