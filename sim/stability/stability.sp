* ----------------------------------------------------------------------
* stability.sp    Phase margin of both comparator auto-zero loops
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param vlevel = 0.6
.param rphase = 1k

* ----------------------------------------------------------------------
* Opened copy of the comparator
* ----------------------------------------------------------------------

* A probe must cut the net inside the cell, so this copy of comparator.sch
* brings the gate of M2 out as g2 and the gates of M6 and M7 as g6. Keep
* it in step with the schematic. copy_error_mv compares it with the real
* cell at DC.
.subckt comparator_open vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp out pd
+ ginv g2 x g6
XMS1    vin   smp    cin   vssa  sg13_hv_nmos  w=2u    l=0.45u  ng=1  m=1
XMS2    vref  cmp    cin   vssa  sg13_hv_nmos  w=2u    l=0.45u  ng=1  m=1
XC1     ginv  cin    cap_cmim  w=18u  l=18u  m=1
XC1b    gnon  vssa   cap_cmim  w=18u  l=18u  m=1
XMS3    po    az1    ginv  vssa  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1  m=1
XMS3d   ginv  az1_n  ginv  vssa  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1  m=1
XMS3p   po    az1_n  ginv  vdda  sg13_hv_pmos  w=0.9u  l=0.4u   ng=1  m=1
XMS3pd  ginv  az1    ginv  vdda  sg13_hv_pmos  w=0.45u l=0.4u   ng=1  m=1
XMS3b   vcm   az1    gnon  vssa  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1  m=1
XMS3bd  gnon  az1_n  gnon  vssa  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1  m=1
XMS3bp  vcm   az1_n  gnon  vdda  sg13_hv_pmos  w=0.9u  l=0.4u   ng=1  m=1
XMS3bpd gnon  az1    gnon  vdda  sg13_hv_pmos  w=0.45u l=0.4u   ng=1  m=1
XM1     mir   gnon   tail  vssa  sg13_hv_nmos  w=40u   l=1u     ng=4  m=1
XM2     po    g2     tail  vssa  sg13_hv_nmos  w=40u   l=1u     ng=4  m=1
XM3     mir   mir    vdda  vdda  sg13_hv_pmos  w=8u    l=2u     ng=2  m=1
XM4     po    mir    vdda  vdda  sg13_hv_pmos  w=8u    l=2u     ng=2  m=1
XM5     tail  vbn    vssa  vssa  sg13_hv_nmos  w=10u   l=2u     ng=1  m=1
XC2     po    x      cap_cmim  w=10u  l=10u  m=1
XM6     y     g6     vdda  vdda  sg13_hv_pmos  w=0.5u  l=1u     ng=1  m=1
XM7     y     g6     vssa  vssa  sg13_hv_nmos  w=0.5u  l=2u     ng=1  m=1
XMS5    y     az2    x     vssa  sg13_hv_nmos  w=1u    l=0.45u  ng=1  m=1
XMS5d   x     az2_n  x     vssa  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  m=1
XM8     out   y      vdda  vdda  sg13_hv_pmos  w=0.5u  l=1u     ng=1  m=1
XM9     out   y      vssa  vssa  sg13_hv_nmos  w=0.5u  l=2u     ng=1  m=1
XMPD    x     pd     vssa  vssa  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1  m=1
.ends

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vdda   vdda   0  {vdd}
Vssa   vssa   0  0
Vddd   vddd   0  {vddd}

Vin    src    0  {vlevel}
Rin    src    vin  1k
Vref   rsrc   0  {vlevel}
Rref   rsrc   vref  1k

* Tail bias and vcm from the bias cell of the bank
Xbias  vdda   vssa  vbn  vcm  vssa  bias

* Auto-zero state held as DC levels
Vhigh  phigh  0  {vdd}
Vlow   plow   0  0
Raz1   phigh  az1    {rphase}
Raz1n  plow   az1_n  {rphase}
Raz2   phigh  az2    {rphase}
Raz2n  plow   az2_n  {rphase}
Rsmp   phigh  smp    {rphase}
Rcmp   plow   cmp    {rphase}

* ----------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------

Xdut   vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp out vssa
+      ginv g2 x g6  comparator_open
Xshift vddd vssa out dout  level_down
Cout   out    vssa  5f

* The other 14 comparators of the bank load vin through their C1, one of
* them being Xref below
XCbank vin    vssa  cap_cmim  w=18u  l=18u  m=13
Cwire  vin    vssa  40f

* Probe of the preamp loop, between S3 and the gate of M2
Vp1    g2     ginv  dc 0 ac 1
Ip1    0      g2    dc 0 ac 0

* Probe of the second-stage loop, between S5 and C2 and the gates of M6, M7
Vp2    g6     x     dc 0 ac 0
Ip2    0      g6    dc 0 ac 0

* Real cell in the same state, for the DC check of the copy
Xref   vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp outref vssa  comparator
Xshref vddd vssa outref drefo  level_down

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* KLU is left out, as it was slower here.

.save v(ginv) v(g2) v(x) v(g6) i(vp1) i(vp2) v(out) v(outref)
+     v(xdut.po) v(xdut.y) v(xref.po) v(xref.x) v(xref.y) v(xref.ginv)

* Middlebrook's double injection at each break gives the loop gain
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(driver)/v(gate) while the
* voltage source is on and Ti = i/(1 - i), i = i(probe), while the
* current source is on. The ideal sources are part of the probe only.
* Plot names are kept in variables because ngspice numbers them across
* analysis types.
.control
op
let dpo  = abs(v(xdut.po) - v(xref.po))
let dx   = abs(v(x) - v(xref.x))
let dy   = abs(v(xdut.y) - v(xref.y))
let dout = abs(v(out) - v(outref))
let copy_error_mv = 1e3*max(max(dpo, dx), max(dy, dout))
let po_v = v(xdut.po)
let x_v  = v(x)
print po_v x_v copy_error_mv

ac dec 50 100 20g
let vdrive1 = v(ginv)
let vgate1  = v(g2)
set run1 = $curplot

alter vp1 acmag = 0
alter ip1 acmag = 1
ac dec 50 100 20g
let iprobe1 = i(vp1)
set run2 = $curplot

alter ip1 acmag = 0
alter vp2 acmag = 1
ac dec 50 100 20g
let vdrive2 = v(x)
let vgate2  = v(g6)
set run3 = $curplot

alter vp2 acmag = 0
alter ip2 acmag = 1
ac dec 50 100 20g
let iprobe2 = i(vp2)

let tv1 = -{$run1}.vdrive1/{$run1}.vgate1
let ti1 = {$run2}.iprobe1/(1 - {$run2}.iprobe1)
let t1  = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -{$run3}.vdrive2/{$run3}.vgate2
let ti2 = iprobe2/(1 - iprobe2)
let t2  = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

let t1_mag   = mag(t1)
let t1_phase = 180/pi*cph(t1)
let t2_mag   = mag(t2)
let t2_phase = 180/pi*cph(t2)

meas ac az1_fu when t1_mag = 1 fall = 1
meas ac az1_phase find t1_phase at = $&az1_fu
meas ac az2_fu when t2_mag = 1 fall = 1
meas ac az2_phase find t2_phase at = $&az2_fu

let az1_gain_db      = db(t1_mag[0])
let az2_gain_db      = db(t2_mag[0])
let az1_margin_deg   = 180 + az1_phase
let az2_margin_deg   = 180 + az2_phase
let az1_fu_mhz       = az1_fu/1e6
let az2_fu_mhz       = az2_fu/1e6
let phase_margin_deg = min(az1_margin_deg, az2_margin_deg)

print az1_gain_db az1_fu_mhz az1_margin_deg
print az2_gain_db az2_fu_mhz az2_margin_deg
print phase_margin_deg
quit
.endc

.end
