* ----------------------------------------------------------------------
* startup.sp    Bias, vcm and auto-zero start-up after supply ramps
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param tfast = 1u
.param tslow = 100u
.param tstop = 125u
.param vin   = 0.6
.param band  = 0.01

.csparam vddc  = 'vdd'
.csparam bandc = 'band'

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

.subckt startup_cell vdda vddd vssa vbn vcm
Xbias  vdda vssa vbn vcm vssa  bias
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

Xcmp   vdda vssa vin ref vcm vbn az1 az1_n az2 az2_n smp cmp out vssa  comparator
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
.ends startup_cell

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vssa   vssa   0  0
Vdda0  vdda0  0  {vdd}
Vddd0  vddd0  0  {vddd}
Vdda1  vdda1  0  pwl(0 0 {tfast} {vdd})
Vddd1  vddd1  0  pwl(0 0 {tfast} {vddd})
Vdda2  vdda2  0  pwl(0 0 {tslow} {vdd})
Vddd2  vddd2  0  pwl(0 0 {tslow} {vddd})

* ----------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------

* Copy 0 sits on steady supplies and gives the final value of each node.
* Copies 1 and 2 ramp their supplies.
X0     vdda0 vddd0 vssa vbn0 vcm0  startup_cell
X1     vdda1 vddd1 vssa vbn1 vcm1  startup_cell
X2     vdda2 vddd2 vssa vbn2 vcm2  startup_cell
X3     vdda0 vddd0 vssa vbn3 vcm3  startup_cell

* A ramp pulls the mirror gate below VDDA through the device capacitances,
* which starts the reference without help. Copy 3 is released at t = 0
* from the zero-current state on steady supplies, so only the start-up
* branch can bring it up.
.ic v(x3.xbias.vbp)={vdd} v(vbn3)=0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* KLU is left out, as it was slower here and moved settle_us with its time points.

* The run starts from the initial conditions (uic), since the operating
* point of the ramped copies fails and ngspice's transient operating
* point ignores .ic. Every copy is judged against the final state of
* copy 0, read at the end of the run.
.tran 10n {tstop} 0 100n uic
.save v(vdda1) v(vdda2)
+     v(vbn0) v(vcm0) v(x0.xcmp.ginv) v(x0.xcmp.x)
+     v(vbn1) v(vcm1) v(x1.xcmp.ginv) v(x1.xcmp.x)
+     v(vbn2) v(vcm2) v(x2.xcmp.ginv) v(x2.xcmp.x)
+     v(vbn3) v(vcm3) v(x3.xcmp.ginv) v(x3.xcmp.x)

.control
run

* Final values
let last       = length(time) - 1
let vbn_final  = v(vbn0)[last]
let vcm_final  = v(vcm0)[last]
let ginv_final = v(x0.xcmp.ginv)[last]
let x_final    = v(x0.xcmp.x)[last]
let vbn_zero   = v(vbn3)[0]

* Worst relative error of each copy
let e1 = abs(v(vbn1)/vbn_final - 1)
let e1 = 0.5*(e1 + abs(v(vcm1)/vcm_final - 1) + abs(e1 - abs(v(vcm1)/vcm_final - 1)))
let e1 = 0.5*(e1 + abs(v(x1.xcmp.ginv)/ginv_final - 1) + abs(e1 - abs(v(x1.xcmp.ginv)/ginv_final - 1)))
let e1 = 0.5*(e1 + abs(v(x1.xcmp.x)/x_final - 1) + abs(e1 - abs(v(x1.xcmp.x)/x_final - 1)))
let e2 = abs(v(vbn2)/vbn_final - 1)
let e2 = 0.5*(e2 + abs(v(vcm2)/vcm_final - 1) + abs(e2 - abs(v(vcm2)/vcm_final - 1)))
let e2 = 0.5*(e2 + abs(v(x2.xcmp.ginv)/ginv_final - 1) + abs(e2 - abs(v(x2.xcmp.ginv)/ginv_final - 1)))
let e2 = 0.5*(e2 + abs(v(x2.xcmp.x)/x_final - 1) + abs(e2 - abs(v(x2.xcmp.x)/x_final - 1)))
let e3 = abs(v(vbn3)/vbn_final - 1)
let e3 = 0.5*(e3 + abs(v(vcm3)/vcm_final - 1) + abs(e3 - abs(v(vcm3)/vcm_final - 1)))
let e3 = 0.5*(e3 + abs(v(x3.xcmp.ginv)/ginv_final - 1) + abs(e3 - abs(v(x3.xcmp.ginv)/ginv_final - 1)))
let e3 = 0.5*(e3 + abs(v(x3.xcmp.x)/x_final - 1) + abs(e3 - abs(v(x3.xcmp.x)/x_final - 1)))

* Last time outside the band, and VDDA at 99 %. A copy that never
* settles reads the end of the run.
let tin_fast = vecmax(time*(e1 gt bandc))
let tin_slow = vecmax(time*(e2 gt bandc))
let tin_zero = vecmax(time*(e3 gt bandc))
let t99_fast = vecmin(time + 1*(v(vdda1) lt 0.99*vddc))
let t99_slow = vecmin(time + 1*(v(vdda2) lt 0.99*vddc))

let settle_fast_us = 1e6*(tin_fast - t99_fast)
let settle_slow_us = 1e6*(tin_slow - t99_slow)
let settle_zero_us = 1e6*tin_zero
let settle_us      = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
if settle_zero_us > settle_us
  let settle_us = settle_zero_us
end

print vbn_final vcm_final ginv_final x_final vbn_zero
print t99_fast t99_slow tin_fast tin_slow tin_zero
print settle_fast_us settle_slow_us settle_zero_us settle_us
quit
.endc

.end
