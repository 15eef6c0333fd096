* ----------------------------------------------------------------------
* offset.sp    Comparator offset after auto-zero, at level_down
* ----------------------------------------------------------------------

* The drivers are included here so that the deck also runs where the
* comparator is the only listed cell. signoff drops these copies where a
* configuration lists the cells itself.
.include $ROOT/build/netlist/level_up.spice
.include $ROOT/build/netlist/phase_gen.spice
.include $ROOT/build/netlist/level_down.spice
.include $ROOT/build/netlist/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param vtop   = 1.2
.param vlevel = 'vtop/2'
.param span   = 5m
.param per    = 250n
.param tlogic = 100p
.param tramp  = 500n

* With coarse = 1 or -1 the reference line sits on the top or bottom
* coarse tap until the end of the coarse period, as for a comparator
* that the coarse step drives into saturation, and then moves to its
* own tap. With coarse = 0 it stays on its own tap.
.param coarse = 0

* One auto-zero period, one coarse period, then the reference ramps up
* through the trip point and back down
.param tsmp  = 'per'
.param tfine = 'tsmp + per'
.param tup   = 'tfine + 50n'
.param tpeak = 'tup + tramp'
.param tdown = 'tpeak + tramp'

.param far_hi = '(coarse > 0)*vddd'
.param far_lo = '(coarse < 0)*vddd'
.param near   = '(coarse == 0)*vddd'

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

Vdda   vdda   0  {vdd}
Vssa   vssa   0  0
Vddd   vddd   0  {vddd}
Vssd   vssd   0  0

* ----------------------------------------------------------------------
* Controller drives
* ----------------------------------------------------------------------

Vsample  sample_c  0  pwl(0 {vddd}   {tsmp}  {vddd}   {tsmp + tlogic}  0)
Vnear    near_c    0  pwl(0 {near}   {tfine} {near}   {tfine + tlogic} {vddd})
Vfarhi   farhi_c   0  pwl(0 {far_hi} {tfine} {far_hi} {tfine + tlogic} 0)
Vfarlo   farlo_c   0  pwl(0 {far_lo} {tfine} {far_lo} {tfine + tlogic} 0)

Xbuf     sample_d  sample_c  vddd  vssd  sg13g2_buf_4
Xbnear   near_d    near_c    vddd  vssd  sg13g2_buf_4
Xbfarhi  farhi_d   farhi_c   vddd  vssd  sg13g2_buf_4
Xbfarlo  farlo_d   farlo_c   vddd  vssd  sg13g2_buf_4
Cwsd     sample_d  vssd  30f
Cwnd     near_d    vssd  30f
Cwhd     farhi_d   vssd  30f
Cwld     farlo_d   vssd  30f

Xup      vdda  vddd  vssa  sample_d  sample  level_up
Xunear   vdda  vddd  vssa  near_d    near    level_up
Xufarhi  vdda  vddd  vssa  farhi_d   farhi   level_up
Xufarlo  vdda  vddd  vssa  farlo_d   farlo   level_up
Cwnear   near   vssa  100f
Cwfarhi  farhi  vssa  100f
Cwfarlo  farlo  vssa  100f

Xphase   vdda  vssa  sample  az1 az1_n az2 az2_n smp cmp  phase_gen

* Phase, bias and vcm lines run the length of the bank
Cwaz1    az1    vssa  100f
Cwaz1n   az1_n  vssa  100f
Cwaz2    az2    vssa  100f
Cwaz2n   az2_n  vssa  100f
Cwsmp    smp    vssa  100f
Cwcmp    cmp    vssa  100f
Cwvbn    vbn    vssa  100f
Cwvcm    vcm    vssa  100f

Xbias    vdda  vssa  vbn  vcm  vssa  bias

* ----------------------------------------------------------------------
* Input and reference
* ----------------------------------------------------------------------

Vin      src   0     {vlevel}
Rin      src   vin   1k
Cwvin    vin   vssa  40f

* The coarse taps of the ladder: 16 rows of 16 units as one rppd each,
* with the coarse switch and the line's wire at every tap. Both ends
* move together, so every tap ramps by the same amount. The comparator
* under test sits on the middle tap, where the ladder's own resistance is
* highest.
Vtop     top   0  pwl(0 {vtop - span} {tup} {vtop - span} {tpeak} {vtop + span} {tdown} {vtop - span})
Vbot     bot   0  pwl(0 {-span}       {tup} {-span}       {tpeak} {span}        {tdown} {-span})

.subckt coarse_row vssa gate lo hi line
XR     hi    lo    vssa  rppd          w=12u  l=20u  b=0  m=1
XMtap  hi    gate  line  vssa  sg13_hv_nmos  w=2u   l=0.45u  ng=1  m=1
Cwire  line  vssa  50f
.ends coarse_row

Xrow0    vssa  vdda  bot  j1   ref1   coarse_row
Xrow1    vssa  vdda  j1   j2   ref2   coarse_row
Xrow2    vssa  vdda  j2   j3   ref3   coarse_row
Xrow3    vssa  vdda  j3   j4   ref4   coarse_row
Xrow4    vssa  vdda  j4   j5   ref5   coarse_row
Xrow5    vssa  vdda  j5   j6   ref6   coarse_row
Xrow6    vssa  vdda  j6   j7   ref7   coarse_row
Xrow7    vssa  near  j7   j8   vref   coarse_row
Xrow8    vssa  vdda  j8   j9   ref9   coarse_row
Xrow9    vssa  vdda  j9   j10  ref10  coarse_row
Xrow10   vssa  vdda  j10  j11  ref11  coarse_row
Xrow11   vssa  vdda  j11  j12  ref12  coarse_row
Xrow12   vssa  vdda  j12  j13  ref13  coarse_row
Xrow13   vssa  vdda  j13  j14  ref14  coarse_row
Xrow14   vssa  vdda  j14  j15  ref15  coarse_row
XRrow15  top   j15   vssa  rppd  w=12u  l=20u  b=0  m=1

* The DUT's line also reaches the end taps, as a row switch would
XMfarhi  j15   farhi  vref  vssa  sg13_hv_nmos  w=2u  l=0.45u  ng=1  m=1
XMfarlo  j1    farlo  vref  vssa  sg13_hv_nmos  w=2u  l=0.45u  ng=1  m=1

* ----------------------------------------------------------------------
* DUT and the rest of the bank
* ----------------------------------------------------------------------

Xdut     vdda vssa vin vref  vcm vbn az1 az1_n az2 az2_n smp cmp out    vssa  comparator
Xdown    vddd vssd out dout  level_down
Cout     out   vssa  5f
Cdout    dout  vssd  20f

* The other 14 comparators share the input, phase, bias and vcm lines.
* Their outputs load only their own level_down, which the DUT never sees.
Xcmp1    vdda vssa vin ref1  vcm vbn az1 az1_n az2 az2_n smp cmp out1   vssa  comparator
Xcmp2    vdda vssa vin ref2  vcm vbn az1 az1_n az2 az2_n smp cmp out2   vssa  comparator
Xcmp3    vdda vssa vin ref3  vcm vbn az1 az1_n az2 az2_n smp cmp out3   vssa  comparator
Xcmp4    vdda vssa vin ref4  vcm vbn az1 az1_n az2 az2_n smp cmp out4   vssa  comparator
Xcmp5    vdda vssa vin ref5  vcm vbn az1 az1_n az2 az2_n smp cmp out5   vssa  comparator
Xcmp6    vdda vssa vin ref6  vcm vbn az1 az1_n az2 az2_n smp cmp out6   vssa  comparator
Xcmp7    vdda vssa vin ref7  vcm vbn az1 az1_n az2 az2_n smp cmp out7   vssa  comparator
Xcmp9    vdda vssa vin ref9  vcm vbn az1 az1_n az2 az2_n smp cmp out9   vssa  comparator
Xcmp10   vdda vssa vin ref10 vcm vbn az1 az1_n az2 az2_n smp cmp out10  vssa  comparator
Xcmp11   vdda vssa vin ref11 vcm vbn az1 az1_n az2 az2_n smp cmp out11  vssa  comparator
Xcmp12   vdda vssa vin ref12 vcm vbn az1 az1_n az2 az2_n smp cmp out12  vssa  comparator
Xcmp13   vdda vssa vin ref13 vcm vbn az1 az1_n az2 az2_n smp cmp out13  vssa  comparator
Xcmp14   vdda vssa vin ref14 vcm vbn az1 az1_n az2 az2_n smp cmp out14  vssa  comparator
Xcmp15   vdda vssa vin ref15 vcm vbn az1 az1_n az2 az2_n smp cmp out15  vssa  comparator
Cout1    out1   vssa  5f
Cout2    out2   vssa  5f
Cout3    out3   vssa  5f
Cout4    out4   vssa  5f
Cout5    out5   vssa  5f
Cout6    out6   vssa  5f
Cout7    out7   vssa  5f
Cout9    out9   vssa  5f
Cout10   out10  vssa  5f
Cout11   out11  vssa  5f
Cout12   out12  vssa  5f
Cout13   out13  vssa  5f
Cout14   out14  vssa  5f
Cout15   out15  vssa  5f

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* Start point in the auto-zero state, which ff_cold needs
.nodeset v(sample)={vdd} v(az1)={vdd} v(az1_n)=0 v(az2)={vdd} v(az2_n)=0
+        v(smp)={vdd} v(cmp)=0

* KLU alone lost the operating point in some mismatch draws. A 1e15 ohm
* shunt on every node gives each held gate a path at DC, after which
* KLU found it in all 160 draws (sweep notes, KLU in the offset deck).
.options klu rshunt=1e15
.tran 20n {tdown + 20n}
.save v(vin) v(vref) v(vcm) v(dout) v(az1) v(cmp)

.control
run
quit
.endc

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* Trip points against the input at the comparator's own pins. The mean of
* both ramps is the offset, half their difference the ramp lag.
.meas tran vin_held  find v(vin) at='tpeak'
.meas tran vtrip_up  find v(vref) when v(dout)='vddd/2' rise=1 td='tup'
.meas tran vtrip_dn  find v(vref) when v(dout)='vddd/2' fall=1 td='tpeak'
.meas tran offset_up_mv     param='(vtrip_up - vin_held)*1e3'
.meas tran offset_dn_mv     param='(vtrip_dn - vin_held)*1e3'
.meas tran offset_signed_mv param='(offset_up_mv + offset_dn_mv)/2'
.meas tran ramp_lag_mv      param='(offset_up_mv - offset_dn_mv)/2'
.meas tran offset_mv        param='abs(offset_signed_mv)'

* vcm as the 15 S3b switches open, against its level before
.meas tran t_open      when v(az1)='vdd/2' fall=1
.meas tran vcm_az      find v(vcm) at='tsmp - 5n'
.meas tran vcm_open    find v(vcm) when v(az1)='vdd/2' fall=1
.meas tran vcm_min     min v(vcm) from='tsmp' to='tsmp + 20n'
.meas tran vcm_step_mv param='(vcm_open - vcm_az)*1e3'
.meas tran vcm_dip_mv  param='(vcm_min - vcm_az)*1e3'

* The reference line after S2 closes, against its level before: peak and
* about 100 ns on, in the coarse period while the taps stand still
.meas tran vref_open     find v(vref) at='tsmp'
.meas tran vref_low      min v(vref) from='tsmp' to='tfine'
.meas tran vref_high     max v(vref) from='tsmp' to='tfine'
.meas tran kick_late     find v(vref) at='tsmp + 130n'
.meas tran ref_kick_mv   param='max(vref_high - vref_open, vref_open - vref_low)*1e3'
.meas tran ref_settle_mv param='(kick_late - vref_open)*1e3'

.end
