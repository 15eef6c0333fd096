* ----------------------------------------------------------------------
* noise.sp    Input-referred comparator noise, compare state
* ----------------------------------------------------------------------

* level_down and bias are included here so that the deck also runs where
* the comparator is the only listed cell.
.include $ROOT/build/netlist/level_down.spice
.include $ROOT/build/netlist/bias.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param vlevel = 0.6
.param rphase = 1k
.param rhold  = 100Meg
.param boltz  = 1.380649e-23

* Band of the noise integral. Noise below flow is removed by the
* auto-zero, whose sample lies at most 0.75 us before the last decision.
.param flow   = 100k
.param fhigh  = 10g

.csparam vddc   = 'vdd'
.csparam flowc  = 'flow'
.csparam fhighc = 'fhigh'
.csparam kboltz = 'boltz'

* KLU breaks .noise. The fast vcm divider of bias floats between its
* open switches in normal operation, and at ss_cold the operating point
* failed without a path of 1e15 Ohm from every node to ground.
.options sparse rshunt=1e15

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vdda   vdda   0  {vdd}
Vssa   vssa   0  0
Vddd   vddd   0  {vddd}

* vin is sampled, vref is the signal input while S2 is closed
Vin    src    0  {vlevel}
Rin    src    vin  1k
Vref   rsrc   0  dc {vlevel} ac 1
XRref  rsrc   vref  vssa  rppd  w=1u  l=8u  b=0  m=1

* Tail bias and vcm from the bias cell of the bank
Xbias  vdda   vssa  vbn  vcm  vssa  bias

* Phases, auto-zero levels first, set to the compare state by alter
Vaz1   paz1   0  {vdd}
Vaz1n  paz1n  0  0
Vaz2   paz2   0  {vdd}
Vaz2n  paz2n  0  0
Vsmp   psmp   0  {vdd}
Vcmp   pcmp   0  0
Raz1   paz1   az1    {rphase}
Raz1n  paz1n  az1_n  {rphase}
Raz2   paz2   az2    {rphase}
Raz2n  paz2n  az2_n  {rphase}
Rsmp   psmp   smp    {rphase}
Rcmp   pcmp   cmp    {rphase}

* ----------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------

Xdut   vdda vssa vin vref vcm vbn az1 az1_n az2 az2_n smp cmp out vssa  comparator
Xshift vddd vssa out dout  level_down
Cout   out    vssa  5f

* The floating gates hold their auto-zero levels through noiseless
* 100 MOhm resistors, which must beat the leakage of the open switches at
* 125 C. The noise sampled on the gates is added below, and the high-pass
* that the resistors form with C1 lies near 3 kHz, well below flow. The
* resistors reach the inner nets by their flattened names.
Vhinv  hinv   0  0
Vhnon  hnon   0  0
Vhx    hx     0  0
Rhinv  hinv   xdut.ginv  {rhold}  noisy=0
Rhnon  hnon   xdut.gnon  {rhold}  noisy=0
Rhx    hx     xdut.x     {rhold}  noisy=0

* Kit copies of C1 and C2 to read their value at the corner
Vc1    nc1    0  dc 0 ac 1
Vc2    nc2    0  dc 0 ac 1
XCm1   nc1    vssa  cap_cmim  w=18u  l=18u  m=1
XCm2   nc2    vssa  cap_cmim  w=10u  l=10u  m=1

* Temperature in C as a node voltage
Btemp  tcel   0  v=temper

* Charge left on C1 against that on C1b when S3 and S3b open, as a
* voltage. It drives nothing.
Bheld  held   0  v=v(xdut.ginv) - v(xdut.cin) - v(xdut.gnon)

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.save v(xdut.ginv) v(xdut.gnon) v(xdut.x) v(xdut.po) v(xdut.y) v(out)
+     v(tcel) i(vc1) i(vc2) onoise_spectrum inoise_spectrum onoise_total inoise_total

* ngspice has no periodic noise analysis. The figure is an estimate: the
* .noise of the held compare state, integrated from flow to fhigh at the
* preamp output and referred to vref by the gain at flow, plus the noise
* sampled at the end of auto-zero. For the first stage that is the .noise
* of the auto-zero state across C1 against C1b over the same band, which
* holds the closed preamp loop's own noise as well as the switches'. For
* the second stage it is the kT/C of C2 referred through the preamp.
.control
op
let hold_inv = v(xdut.ginv)
let hold_non = v(xdut.gnon)
let hold_x   = v(xdut.x)
let az_po    = v(xdut.po)
let tkelvin  = v(tcel) + 273.15
set az_po   = $&az_po
set tkelvin = $&tkelvin
alter vhinv dc = hold_inv
alter vhnon dc = hold_non
alter vhx   dc = hold_x

noise v(held) vref dec 20 $&flowc $&fhighc
let held_sq = onoise_total^2
set held_sq = $&held_sq

alter vaz1  dc = 0
alter vaz1n dc = vddc
alter vaz2  dc = 0
alter vaz2n dc = vddc
alter vsmp  dc = 0
alter vcmp  dc = vddc
op
let cmp_po_mv = 1e3*(v(xdut.po) - $az_po)
let cmp_x     = v(xdut.x)
let cmp_y     = v(xdut.y)
print cmp_po_mv cmp_x cmp_y

ac lin 1 $&flowc $&flowc
let a_pre  = mag(v(xdut.po))
let d_gate = mag(v(xdut.ginv))
let c1     = mag(i(vc1))/(2*pi*flowc)
let c2     = mag(i(vc2))/(2*pi*flowc)
set a_pre  = $&a_pre
set d_gate = $&d_gate
set c1     = $&c1
set c2     = $&c2

noise v(xdut.po) vref dec 20 $&flowc $&fhighc
let kt = kboltz*$tkelvin
let noise_thermal_mv_rms = 1e3*onoise_total/$a_pre
let noise_sample_mv_rms  = 1e3*sqrt($held_sq)
let noise_c2_mv_rms      = 1e3*sqrt(kt/($c2*$a_pre^2))
let noise_ktc1_mv_rms    = 1e3*sqrt(2*kt/$c1)
let noise_mv_rms = sqrt(noise_thermal_mv_rms^2 + noise_sample_mv_rms^2 + noise_c2_mv_rms^2)
let temp_c = $tkelvin - 273.15
let c1_pf = 1e12*$c1
let c2_pf = 1e12*$c2
let gate_divider   = $d_gate
let preamp_gain_db = db($a_pre)

print temp_c c1_pf c2_pf gate_divider preamp_gain_db
print noise_ktc1_mv_rms
print noise_thermal_mv_rms noise_sample_mv_rms noise_c2_mv_rms noise_mv_rms
quit
.endc

.end
