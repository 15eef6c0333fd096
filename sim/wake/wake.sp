* ----------------------------------------------------------------------
* wake.sp    Bias, vcm and auto-zero wake from a long power-down
* ----------------------------------------------------------------------

* Wake count of the controller
.include $ROOT/build/rtl/wake_cycles.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param thold = 0.5u
.param tedge = 5n
.param tstop = 20u
.param vin   = 0.6
.param band  = 0.01
.param fclk  = 6e6

.csparam vddc      = 'vdd'
.csparam bandc     = 'band'
.csparam releasec  = 'thold + tedge/2'
.csparam cyclesc   = 'wake_cycles'
.csparam fclkc     = 'fclk'

* ----------------------------------------------------------------------
* Bank load on vbn and vcm
* ----------------------------------------------------------------------

* One comparator's share of the bias lines: its tail gate on vbn, and
* S3b held closed so its C1b hangs on vcm.
.subckt bank_load vdda vssa vbn vcm az1
Xtail  tail  vbn  vssa  vssa  sg13_hv_nmos  w=10u  l=2u     ng=1  m=1
Rtail  vdda  tail 100k
Xs3b   vcm   az1  gnon  vssa  sg13_hv_nmos  w=2u   l=0.45u  ng=1  m=1
Xc1b   gnon  vssa cap_cmim  w=18u  l=18u  m=1
.ends bank_load

* ----------------------------------------------------------------------
* Bias with one comparator held in auto-zero
* ----------------------------------------------------------------------

* pd comes from its level_up and runs the length of the bank, as in core.
.subckt wake_cell vdda vddd vssa vbn vcm pd_d
Xup    vdda vddd vssa pd_d pd  level_up
Cpd    pd   vssa  100f
Xbias  vdda vssa vbn vcm pd  bias
Cvbn   vbn  vssa  100f
Cvcm   vcm  vssa  100f

Raz1   vdda  az1    1k
Raz2   vdda  az2    1k
Rsmp   vdda  smp    1k
Raz1n  vssa  az1_n  1k
Raz2n  vssa  az2_n  1k
Rcmp   vssa  cmp    1k

Vin    vin_s  vssa  {vin}
Rin    vin_s  vin   1k
Vref   ref_s  vssa  {vin}
Rref   ref_s  ref   2k

Xcmp   vdda vssa vin ref vcm vbn az1 az1_n az2 az2_n smp cmp out pd  comparator
Xdn    vddd vssa out dn  level_down
Cdn    dn   vssa  20f

Xl1    vdda vssa vbn vcm az1  bank_load
Xl2    vdda vssa vbn vcm az1  bank_load
Xl3    vdda vssa vbn vcm az1  bank_load
Xl4    vdda vssa vbn vcm az1  bank_load
Xl5    vdda vssa vbn vcm az1  bank_load
Xl6    vdda vssa vbn vcm az1  bank_load
Xl7    vdda vssa vbn vcm az1  bank_load
Xl8    vdda vssa vbn vcm az1  bank_load
Xl9    vdda vssa vbn vcm az1  bank_load
Xl10   vdda vssa vbn vcm az1  bank_load
Xl11   vdda vssa vbn vcm az1  bank_load
Xl12   vdda vssa vbn vcm az1  bank_load
Xl13   vdda vssa vbn vcm az1  bank_load
Xl14   vdda vssa vbn vcm az1  bank_load
.ends wake_cell

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vssa   vssa  0  0
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vddd}
Vpd0   pd0   0  0
Vpd1   pd1   0  pwl(0 {vddd} {thold} {vddd} {thold + tedge} 0)

* ----------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------

* Copy 0 stays awake and gives the final value of each node. Copy 1
* wakes at thold from the state of a long power-down.
X0     vdda vddd vssa vbn0 vcm0 pd0  wake_cell
X1     vdda vddd vssa vbn1 vcm1 pd1  wake_cell

* A long power-down leaves vcm at vssa through R3, the held gates and x
* at vssa, and the mirror gate at VDDA. Every other node starts at 0 V
* and finds its power-down state during the hold.
.ic v(vdda)={vdd} v(vddd)={vddd} v(pd1)={vddd} v(x1.pd)={vdd}
+   v(vcm1)=0 v(vbn1)=0 v(x1.xbias.vbp)={vdd}
+   v(x1.xcmp.ginv)=0 v(x1.xcmp.gnon)=0 v(x1.xcmp.x)=0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* The run starts from the initial conditions (uic). The supplies are set
* by .ic as well, because uic starts every other node at 0 V and C1 would
* then start without its charge.
.tran 2n {tstop} 0 10n uic
.save v(pd1)
+     v(vbn0) v(vcm0) v(x0.xcmp.ginv) v(x0.xcmp.x)
+     v(vbn1) v(vcm1) v(x1.xcmp.ginv) v(x1.xcmp.x)
+     v(x1.xbias.boost)

.control
run

* Final values
let last       = length(time) - 1
let vbn_final  = v(vbn0)[last]
let vcm_final  = v(vcm0)[last]
let ginv_final = v(x0.xcmp.ginv)[last]
let x_final    = v(x0.xcmp.x)[last]

* Worst relative error of the waking copy
let e1 = abs(v(vbn1)/vbn_final - 1)
let e1 = 0.5*(e1 + abs(v(vcm1)/vcm_final - 1) + abs(e1 - abs(v(vcm1)/vcm_final - 1)))
let e1 = 0.5*(e1 + abs(v(x1.xcmp.ginv)/ginv_final - 1) + abs(e1 - abs(v(x1.xcmp.ginv)/ginv_final - 1)))
let e1 = 0.5*(e1 + abs(v(x1.xcmp.x)/x_final - 1) + abs(e1 - abs(v(x1.xcmp.x)/x_final - 1)))

* Last time outside the band. A copy that never settles reads the end
* of the run.
let tin = vecmax(time*(e1 gt bandc))

* Fast recharge pulse, from the release to its fall through VDDA/2
let boost_on     = v(x1.xbias.boost) gt 0.5*vddc
let boost_us     = 1e6*(vecmax(time*boost_on) - releasec)

let wake_us     = 1e6*(tin - releasec)
let wake_margin = cyclesc/(fclkc*1e-6*wake_us)

print vbn_final vcm_final ginv_final x_final
print boost_us
print wake_us wake_margin
quit
.endc

.end
