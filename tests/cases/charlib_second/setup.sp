* lustick_dycml_buf_1: A falling near the CLK rise, one copy an offset

.include $ROOT/build/loads/lustick_dycml_buf_1.sp

* ---- cell at its output limits ----
.subckt loaded a a_n clk y y_n vdd
Xdut  a a_n clk clko y y_n vdd 0  lustick_dycml_buf_1
Cy    y     0  {cload_y}
Cy_n  y_n   0  {cload_y_n}
Cclko clko  0  {cload_clko}
.ends

* ---- levels and edges ----
.param vhigh = {vdd - 0.1}
.param vlow  = {0.4 * vdd}
.param vmid  = {0.7 * vdd}
.param slope = {0.4 * vdd / 240p}
.param ramp  = {slew / 0.4}
.param start = 400p
.param edge  = {start + 0.7 * ramp}

* ---- data crossing vmid x before the CLK edge ----
.subckt falling out x=0
Vdata out 0 pwl(0 {vhigh}  {edge - x - (vhigh - vmid) / slope} {vhigh}  {edge - x + (vmid - vlow) / slope} {vlow})
.ends
.subckt rising out x=0
Vdata out 0 pwl(0 {vlow}  {edge - x - (vmid - vlow) / slope} {vlow}  {edge - x + (vhigh - vmid) / slope} {vhigh})
.ends

* ---- supply, clock and the held input ----
Vdd   VDD  0  {vdd}
Vclk  CLK  0  pwl(0 0  {start} 0  {start + ramp} {vdd}  {start + ramp + 1n} {vdd}  {start + 2 * ramp + 1n} 0)
Va_n  A_N  0  {vhigh}

* ---- one copy an offset; the swapped copies rise through the same crossings ----
Xa_ref          a_ref          falling  x={x_ref}
Xa_safe         a_safe         falling  x={x_safe}
Xa_unsafe       a_unsafe       falling  x={x_unsafe}
Xa_swap_ref     a_swap_ref     rising   x={x_ref}
Xa_swap_safe    a_swap_safe    rising   x={x_safe}
Xa_swap_unsafe  a_swap_unsafe  rising   x={x_unsafe}

Xref          a_ref          A_N CLK y_ref          y_n_ref          VDD  loaded
Xsafe         a_safe         A_N CLK y_safe         y_n_safe         VDD  loaded
Xunsafe       a_unsafe       A_N CLK y_unsafe       y_n_unsafe       VDD  loaded
Xswap_ref     a_swap_ref     A_N CLK y_swap_ref     y_n_swap_ref     VDD  loaded
Xswap_safe    a_swap_safe    A_N CLK y_swap_safe    y_n_swap_safe    VDD  loaded
Xswap_unsafe  a_swap_unsafe  A_N CLK y_swap_unsafe  y_n_swap_unsafe  VDD  loaded

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
tran 2p 1.8n
wrdata setup.txt v(clk)
+ v(a_ref) v(y_ref) v(y_n_ref) v(a_safe) v(y_safe) v(y_n_safe) v(a_unsafe) v(y_unsafe) v(y_n_unsafe)
+ v(a_swap_ref) v(y_swap_ref) v(y_n_swap_ref) v(a_swap_safe) v(y_swap_safe) v(y_n_swap_safe)
+ v(a_swap_unsafe) v(y_swap_unsafe) v(y_n_swap_unsafe)
.endc
.end
