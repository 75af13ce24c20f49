* lustick_dycml_buf_1: charge of C1 and of Y's own capacitance against their voltages

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

* ---- Y alone, in evaluation ----
* Both inputs are off so that no charge leaves Y through the pull-down, and
* Y_N is held high as the output that stays high is.
Vdd   VDD  0  {vdd}
Vclk  CLK  0  {vdd}
Va    A    0  0
Va_n  A_N  0  0
Vy_n  Y_N  0  {vdd}
Vy    Y    0  pwl(0 {vdd}  0.1n {vdd}  4.1n 0)
Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cclko CLKO 0  {cload_clko}

* ---- C1 alone, as drawn in the cell ----
Xc1   VDD dc VDD VDD  sg13_lv_pmos w={c1_w} l={c1_l} ng={c1_ng}
Vdc   dc   0  pwl(0 0  0.1n 0  4.1n {vdd})

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 2p 4.1n
wrdata buf_caps.txt v(y) i(vy) v(dc) i(vdc)
.endc
.end
