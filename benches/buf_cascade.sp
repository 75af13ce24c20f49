* lustick_dycml_buf_1 in a chain clocked by completion, at 500 MHz
*
* A driver buffer, clocked by CLK, feeds the buffer under test, which is
* clocked by the driver's CLKO and drives three buffers clocked by its own
* CLKO, with routed wire on each net. The last stage (xlast) is the one judged.
* The driver's inputs are driven as in buf.sp; every later input returns high
* when its driver precharges. lustick/measure.py reduces buf_cascade.txt.

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}

* ---- supply and clock ----
Vdd   VDD  0  {vdd}
Vclk  CLK  0  pulse(0 {vdd} 1n 20p 20p 0.98n 2n)

* ---- data, A = 1 0 0 1 1 0 ----
Va    A    0  pwl(0 {vhigh}
+               2.5n {vhigh}  2.52n {vlow}   4n {vlow}    4.02n {vhigh}
+               4.5n {vhigh}  4.52n {vlow}   6n {vlow}    6.02n {vhigh}
+              10.5n {vhigh} 10.52n {vlow}  12n {vlow}   12.02n {vhigh})
Va_n  A_N  0  pwl(0 {vhigh}
+               0.5n {vhigh}  0.52n {vlow}   2n {vlow}    2.02n {vhigh}
+               6.5n {vhigh}  6.52n {vlow}   8n {vlow}    8.02n {vhigh}
+               8.5n {vhigh}  8.52n {vlow}  10n {vlow}   10.02n {vhigh})

* ---- driver ----
Xdrive A  A_N  CLK  clk2  y1 y1_n  VDD 0  lustick_dycml_buf_1
Cw1    y1    0  {cwire}
Cw1_n  y1_n  0  {cwire}
Cw2    clk2  0  {cwire}

* ---- cell under test, fan-out of three ----
Xdut   y1 y1_n clk2  clk3  y2 y2_n  VDD 0  lustick_dycml_buf_1
Cw3    y2    0  {cwire}
Cw3_n  y2_n  0  {cwire}
Cw4    clk3  0  {cwire}

* ---- loads of the cell under test ----
Xlast  y2 y2_n clk3  clko3 y3 y3_n  VDD 0  lustick_dycml_buf_1
Xside1 y2 y2_n clk3  clko4 y4 y4_n  VDD 0  lustick_dycml_buf_1
Xside2 y2 y2_n clk3  clko5 y5 y5_n  VDD 0  lustick_dycml_buf_1
Cy3    y3    0  {cload_y}
Cy3_n  y3_n  0  {cload_y_n}
Cclko3 clko3 0  {cload_clko}
Cy4    y4    0  {cload_y}
Cy4_n  y4_n  0  {cload_y_n}
Cclko4 clko4 0  {cload_clko}
Cy5    y5    0  {cload_y}
Cy5_n  y5_n  0  {cload_y_n}
Cclko5 clko5 0  {cload_clko}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 5p 13n
wrdata buf_cascade.txt v(vdd) v(clk) v(a) v(a_n) v(clk2) v(clk3) v(y3) v(y3_n) v(clko3)
.endc
.end
