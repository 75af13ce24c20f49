* lustick_dycml_buf_1: evaluation, precharge and completion at max_capacitance

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

* ---- input levels and load ----
.param low_frac   = 0.4
.param high_drop  = 0.1
.param load_scale = 1
* signoff --at finds a parameter only where a brace opens with its name
.param vhigh      = {high_drop * (-1) + vdd}
.param vlow       = {low_frac * vdd}

* ---- supply and clock ----
Vdd   VDD  0  {vdd}
Vclk  CLK  0  pulse(0 {vdd} 1n 20p 20p 0.98n 2n)

* ---- data, A = 1 0 0 1 1 0 ----
* Both inputs sit high in precharge. The low side falls halfway through
* precharge and returns as CLK falls, as a driving stage's outputs do.
Va    A    0  pwl(0 {vhigh}
+               2.5n {vhigh}  2.52n {vlow}   4n {vlow}    4.02n {vhigh}
+               4.5n {vhigh}  4.52n {vlow}   6n {vlow}    6.02n {vhigh}
+              10.5n {vhigh} 10.52n {vlow}  12n {vlow}   12.02n {vhigh})
Va_n  A_N  0  pwl(0 {vhigh}
+               0.5n {vhigh}  0.52n {vlow}   2n {vlow}    2.02n {vhigh}
+               6.5n {vhigh}  6.52n {vlow}   8n {vlow}    8.02n {vhigh}
+               8.5n {vhigh}  8.52n {vlow}  10n {vlow}   10.02n {vhigh})

* ---- cell under test and its loads ----
Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cy    Y     0  {load_scale * cload_y}
Cy_n  Y_N   0  {load_scale * cload_y_n}
Cclko CLKO  0  {cload_clko}

* ---- kit reference, same clock and load ----
Xkit  kout CLK VDD 0  sg13g2_inv_1
Ckit  kout  0  {load_scale * cload_y}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 5p 13n
wrdata buf.txt v(vdd) v(clk) v(a) v(a_n) v(y) v(y_n) v(clko) v(kout)
.endc
.end
