* ----------------------------------------------------------------------
* entry.sp    Converter entering power-down from idle
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice
.include $ROOT/design/bank/bank.spice
.include $ROOT/design/core/core.spice
.include $ROOT/design/lairs_top/lairs_top.spice
.include $ROOT/build/rtl/wake_cycles.spice

.model lairs_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/lairs_cosim.so"

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param fclk  = 6e6
.param per   = '1/fclk'
.param tedge = 1n
.param tramp = 200n
.param vref  = 1.2
.param thold = 1u

* Clock edge n rises at (n + 0.5) periods. Reset is released after edge
* 2 and rdy rises on edge wake_cycles + 5. pd rises in the idle state
* after edge enter, and the clock stops after three more edges.
.param enter = 'wake_cycles + 6'
.func  edge(n) '(n + 0.5)*per'
.param tpd   = 'edge(enter) + per/4'
.param toff  = 'edge(enter + 3) + 3*per/4'
.param tstop = 'toff + thold'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* The clock is gated off in a low phase, as the system stops it.
Vfree  clkfree  0  pulse(0 {vddd} {per/2 - tedge/2 + 7p} {tedge} {tedge} {per/2 - tedge} {per})
Vgate  gate     0  pwl(0 1 {toff} 1 {toff + tedge} 0)
Bclk   clk      0  v = v(clkfree)*v(gate)
Vrst   rst_n    0  pwl(0 0  {edge(2) + per/4} 0  {edge(2) + per/4 + tedge} {vddd})
Vstart start    0  0
Vpd    pd       0  pwl(0 0  {tpd} 0  {tpd + tedge} {vddd})
Vsrc   src      0  0.3
Rsrc   src      vin  1k

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------

Xadc   vin vrefp vrefn clk rst_n start pd d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy
+      vdda vssa vddd vssd lairs_top

Cd0    d0   0  10f
Cd1    d1   0  10f
Cd2    d2   0  10f
Cd3    d3   0  10f
Cd4    d4   0  10f
Cd5    d5   0  10f
Cd6    d6   0  10f
Cd7    d7   0  10f
Ceoc   eoc  0  10f
Crdy   rdy  0  10f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu method=gear
.tran 10n {tstop} 0 50n uic

.save v(clk) v(pd) v(rdy) v(eoc) v(xadc.pd_a_d) v(xadc.sample_d) v(xadc.allow_d)
+     v(xadc.rowsel0_d) v(xadc.rowsel1_d) v(xadc.rowsel2_d) v(xadc.rowsel3_d)
+     v(xadc.rowsel4_d) v(xadc.rowsel5_d) v(xadc.rowsel6_d) v(xadc.rowsel7_d)
+     v(xadc.rowsel8_d) v(xadc.rowsel9_d) v(xadc.rowsel10_d) v(xadc.rowsel11_d)
+     v(xadc.rowsel12_d) v(xadc.rowsel13_d) v(xadc.rowsel14_d) v(xadc.rowsel15_d)
+     v(xadc.xcore.pd) v(xadc.xcore.vbn)
+     v(xadc.xcore.xbank.xcmp1.x)  v(xadc.xcore.xbank.xcmp2.x)  v(xadc.xcore.xbank.xcmp3.x)
+     v(xadc.xcore.xbank.xcmp4.x)  v(xadc.xcore.xbank.xcmp5.x)  v(xadc.xcore.xbank.xcmp6.x)
+     v(xadc.xcore.xbank.xcmp7.x)  v(xadc.xcore.xbank.xcmp8.x)  v(xadc.xcore.xbank.xcmp9.x)
+     v(xadc.xcore.xbank.xcmp10.x) v(xadc.xcore.xbank.xcmp11.x) v(xadc.xcore.xbank.xcmp12.x)
+     v(xadc.xcore.xbank.xcmp13.x) v(xadc.xcore.xbank.xcmp14.x) v(xadc.xcore.xbank.xcmp15.x)
+     vdda#branch vddd#branch vrefp#branch

.meas tran pd_us     param='tpd*1e6'
.meas tran clkoff_us param='toff*1e6'
.meas tran end_us    param='tstop*1e6'

.control
set xtrtol=7
run
set filetype=binary
write entry.raw v(clk) v(pd) v(rdy) v(eoc) v(xadc.pd_a_d) v(xadc.sample_d) v(xadc.allow_d)
+ v(xadc.rowsel0_d) v(xadc.rowsel1_d) v(xadc.rowsel2_d) v(xadc.rowsel3_d)
+ v(xadc.rowsel4_d) v(xadc.rowsel5_d) v(xadc.rowsel6_d) v(xadc.rowsel7_d)
+ v(xadc.rowsel8_d) v(xadc.rowsel9_d) v(xadc.rowsel10_d) v(xadc.rowsel11_d)
+ v(xadc.rowsel12_d) v(xadc.rowsel13_d) v(xadc.rowsel14_d) v(xadc.rowsel15_d)
+ v(xadc.xcore.pd) v(xadc.xcore.vbn)
+ v(xadc.xcore.xbank.xcmp1.x)  v(xadc.xcore.xbank.xcmp2.x)  v(xadc.xcore.xbank.xcmp3.x)
+ v(xadc.xcore.xbank.xcmp4.x)  v(xadc.xcore.xbank.xcmp5.x)  v(xadc.xcore.xbank.xcmp6.x)
+ v(xadc.xcore.xbank.xcmp7.x)  v(xadc.xcore.xbank.xcmp8.x)  v(xadc.xcore.xbank.xcmp9.x)
+ v(xadc.xcore.xbank.xcmp10.x) v(xadc.xcore.xbank.xcmp11.x) v(xadc.xcore.xbank.xcmp12.x)
+ v(xadc.xcore.xbank.xcmp13.x) v(xadc.xcore.xbank.xcmp14.x) v(xadc.xcore.xbank.xcmp15.x)
+ vdda#branch vddd#branch vrefp#branch
quit
.endc

.end
