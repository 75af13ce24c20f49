* lustick_dycml_buf_1: the first two cycles of buf.sp at a 1 ps step, read by .meas

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}

* ---- stimulus of buf.sp, A = 1 0 ----
Vdd   VDD  0  {vdd}
Vclk  CLK  0  pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Va    A    0  pwl(0 {vhigh}  2.5n {vhigh}  2.52n {vlow}  4n {vlow}  4.02n {vhigh})
Va_n  A_N  0  pwl(0 {vhigh}  0.5n {vhigh}  0.52n {vlow}  2n {vlow}  2.02n {vhigh})

* ---- cell, loads and kit reference ----
Xdut  A A_N CLK CLKO Y Y_N VDD 0  lustick_dycml_buf_1
Cy    Y     0  {cload_y}
Cy_n  Y_N   0  {cload_y_n}
Cclko CLKO  0  {cload_clko}
Xkit  kout CLK VDD 0  sg13g2_inv_1
Ckit  kout  0  {cload_y}

.control
tran 1p 5n
let vhalf  = 0.5 * v(vdd)[0]
let vswing = 0.7 * v(vdd)[0]

* cycle 0, A = 1, Y_N discharges
meas tran y_end0    find v(y)    at=2.01n
meas tran y_n_end0  find v(y_n)  at=2.01n
meas tran y_min0    min  v(y)    from=1.01n to=2.01n
meas tran y_lift0   max  v(y)    from=1.01n to=1.06n
meas tran fall0     trig v(clk) val=$&vhalf rise=1 targ v(y_n) val=$&vswing fall=1
meas tran rise0     trig v(clk) val=$&vhalf fall=1 targ v(y_n) val=$&vswing rise=1
meas tran t_c0      trig v(clk) val=$&vhalf rise=1 targ v(clko) val=$&vhalf rise=1
meas tran t_r0      trig v(clk) val=$&vhalf fall=1 targ v(clko) val=$&vhalf fall=1
meas tran clko_e0   find v(clko) at=2.01n
meas tran kit0      trig v(clk) val=$&vhalf rise=1 targ v(kout) val=$&vhalf fall=1
meas tran kit_up0   trig v(clk) val=$&vhalf fall=1 targ v(kout) val=$&vhalf rise=1

* cycle 1, A = 0, Y discharges
meas tran clko_p1   find v(clko) at=3.01n
meas tran y_end1    find v(y)    at=4.01n
meas tran y_n_end1  find v(y_n)  at=4.01n
meas tran y_n_min1  min  v(y_n)  from=3.01n to=4.01n
meas tran y_n_lift1 max  v(y_n)  from=3.01n to=3.06n
meas tran fall1     trig v(clk) val=$&vhalf rise=2 targ v(y) val=$&vswing fall=1
meas tran rise1     trig v(clk) val=$&vhalf fall=2 targ v(y) val=$&vswing rise=1
meas tran t_c1      trig v(clk) val=$&vhalf rise=2 targ v(clko) val=$&vhalf rise=2
meas tran t_r1      trig v(clk) val=$&vhalf fall=2 targ v(clko) val=$&vhalf fall=2
meas tran clko_e1   find v(clko) at=4.01n
meas tran kit1      trig v(clk) val=$&vhalf rise=2 targ v(kout) val=$&vhalf fall=2
meas tran kit_up1   trig v(clk) val=$&vhalf fall=2 targ v(kout) val=$&vhalf rise=2
.endc
.end
