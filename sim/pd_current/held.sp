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
.param trst  = 300n
.param tread = 10u
.param tfrom = 8u
.param tstop = 12u
.param tramp = 200n


* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* The supplies ramp up from zero with reset held and pd high, so the
* whole converter powers up in power-down, as after a long power-down
* with no state of its own. Reset is then released with the clock
* stopped, so the controller stays in power-down.
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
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

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu method=gear
.tran 10n {tstop} 0 50n uic
.save vdda#branch vddd#branch vrefp#branch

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
