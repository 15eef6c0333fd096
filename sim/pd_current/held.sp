* ----------------------------------------------------------------------
* held.sp    Converter current held in power-down, clock stopped
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice
.include $ROOT/design/bank/bank.spice
.include $ROOT/design/core/core.spice
.include $ROOT/design/lairs_top/lairs_top.spice

.model lairs_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/lairs_cosim.so"

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param tedge = 1n
.param vref  = 1.2
.param trst  = 100n
.param tread = 2u
.param tfrom = 1u
.param tstop = 3u

* The second and third stages draw most at their trip point, about half
* of VDDA.
.param vtrip = 'vdd/2'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* Steady supplies. Reset is released with pd high and the clock stopped,
* so the controller stays in power-down.
Vdda   vdda   0  {vdd}
Vssa   vssa   0  0
Vddd   vddd   0  {vddd}
Vssd   vssd   0  0
Vrefp  refp   0  {vref}
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

Vclk   clk    0  0
Vrst   rst_n  0  pwl(0 0 {trst} 0 {trst + tedge} {vddd})
Vstart start  0  0
Vpd    pd     0  {vddd}
Vsrc   src    0  0.3
Rsrc   src    vin  1k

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

* Every comparator starts with its second and third stages at the trip
* point, the worst state that leakage can leave them in. The pd line, vcm
* and the bias lines start in their power-down state. vcm at 0 V matters,
* because its decoupling goes to vdda and would draw microamps from vdda
* while vcm discharged. Every other node starts at zero and settles
* within the first microsecond.
.ic v(xadc.xcore.pd)={vdd} v(xadc.xcore.vcm)=0 v(xadc.xcore.vbn)=0 v(xadc.xcore.xbias.vbp)={vdd}
+    v(xadc.xcore.xbank.xcmp1.x)={vtrip} v(xadc.xcore.xbank.xcmp1.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp2.x)={vtrip} v(xadc.xcore.xbank.xcmp2.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp3.x)={vtrip} v(xadc.xcore.xbank.xcmp3.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp4.x)={vtrip} v(xadc.xcore.xbank.xcmp4.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp5.x)={vtrip} v(xadc.xcore.xbank.xcmp5.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp6.x)={vtrip} v(xadc.xcore.xbank.xcmp6.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp7.x)={vtrip} v(xadc.xcore.xbank.xcmp7.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp8.x)={vtrip} v(xadc.xcore.xbank.xcmp8.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp9.x)={vtrip} v(xadc.xcore.xbank.xcmp9.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp10.x)={vtrip} v(xadc.xcore.xbank.xcmp10.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp11.x)={vtrip} v(xadc.xcore.xbank.xcmp11.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp12.x)={vtrip} v(xadc.xcore.xbank.xcmp12.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp13.x)={vtrip} v(xadc.xcore.xbank.xcmp13.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp14.x)={vtrip} v(xadc.xcore.xbank.xcmp14.y)={vtrip}
+    v(xadc.xcore.xbank.xcmp15.x)={vtrip} v(xadc.xcore.xbank.xcmp15.y)={vtrip}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu method=gear
.tran 10n {tstop} 0 50n uic
.save vdda#branch vddd#branch vrefp#branch v(xadc.pd_a_d) v(xadc.xcore.pd)
+     v(xadc.xcore.xbank.xcmp1.x) v(xadc.xcore.xbank.xcmp8.x) v(xadc.xcore.xbank.xcmp15.x)

.meas tran i_vdda_read  find i(vdda)  at=tread
.meas tran i_vddd_read  find i(vddd)  at=tread
.meas tran i_vrefp_read find i(vrefp) at=tread
.meas tran i_vdda_low   min  i(vdda)  from=tfrom to=tstop
.meas tran i_vddd_low   min  i(vddd)  from=tfrom to=tstop

* Source currents are negative when the supply delivers.
.meas tran analog_ua     param='-i_vdda_read*1e6'
.meas tran logic_ua      param='-i_vddd_read*1e6'
.meas tran reference_ua  param='-i_vrefp_read*1e6'
.meas tran analog_max_ua param='-i_vdda_low*1e6'
.meas tran logic_max_ua  param='-i_vddd_low*1e6'

.control
set xtrtol=7
run
quit
.endc

.end
