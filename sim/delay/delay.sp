* ----------------------------------------------------------------------
* delay.sp    Comparator decision and saturation recovery in the core
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice
.include $ROOT/design/bank/bank.spice
.include $ROOT/design/core/core.spice
.include $ROOT/build/rtl/wake_cycles.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param per    = 250n
.param tconv  = '4*per'
.param tedge  = 100p
.param tramp  = 200n
.param twake  = 700n
.param tidle  = 'twake + (wake_cycles + 1)*per'
.param vref   = 1.2
.param od     = 1m

* The controller leaves reset in power-down and wakes at twake, as after
* a reset release, and the first conversion starts one period after rdy.
* Conversion k starts at t0(k) with cycle 0. Sample falls one period
* later, and the reference lines move into the selected row after two.
.func  t0(k)    'tidle + k*tconv'
.func  tcoarse(k) 't0(k) + per'
.func  tfine(k)   't0(k) + 2*per'

* Conversion 0 decides 1 mV on coarse line 1 (tap 16). Conversion 1
* saturates line 1 far below the input and then decides 1 mV on tap 255
* in row 15. Conversion 2 saturates line 15 far above the input and then
* decides 1 mV on tap 15 in row 0. Conversion 3 repeats conversion 1 in
* row 11, where the ladder settles slowest (tap 191). Rows 15 and 11 are
* odd and drawn mirrored, so line 1 lands on their top taps.
.param tap0 = 16
.param tap1 = 255
.param tap2 = 15
.param tap3 = 191
.param band = 'vref/256/10'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* The supplies ramp up from zero and the run starts from that state (uic),
* as in the sweep.
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* Input set from the reference pins, so that the overdrive is exact at
* the taps. It changes half way through the fine step before, while S1
* is open.
Vtap   tap    0  pwl(0 {tap0}
+                    {t0(0) + 2.5*per} {tap0}  {t0(0) + 2.5*per + 1n} {tap1}
+                    {t0(1) + 2.5*per} {tap1}  {t0(1) + 2.5*per + 1n} {tap2}
+                    {t0(2) + 2.5*per} {tap2}  {t0(2) + 2.5*per + 1n} {tap3})
Vsign  sign   0  pwl(0 -1
+                    {t0(1) + 2.5*per} -1  {t0(1) + 2.5*per + 1n} 1
+                    {t0(2) + 2.5*per}  1  {t0(2) + 2.5*per + 1n} -1)
Bin    src    0  v = v(vrefn) + (v(vrefp) - v(vrefn))*v(tap)/256 + {od}*v(sign)
Rin    src    vin  1k

* Controller outputs as lairs_ctrl gives them through its d_cosim bridge:
* pd_a high until the wake, sample high in cycle 0 and while idle, allow
* low and one row selected in cycles 2 and 3.
Vpd_a    pd_a_c    0  pwl(0 0 {tramp} {vddd} {twake} {vddd} {twake + tedge} 0)
Vsample  sample_c  0  pwl(0 0 {twake} 0 {twake + tedge} {vddd}
+   {tcoarse(0)} {vddd} {tcoarse(0) + tedge} 0  {t0(1)} 0 {t0(1) + tedge} {vddd}
+   {tcoarse(1)} {vddd} {tcoarse(1) + tedge} 0  {t0(2)} 0 {t0(2) + tedge} {vddd}
+   {tcoarse(2)} {vddd} {tcoarse(2) + tedge} 0  {t0(3)} 0 {t0(3) + tedge} {vddd}
+   {tcoarse(3)} {vddd} {tcoarse(3) + tedge} 0  {t0(4)} 0 {t0(4) + tedge} {vddd})
Vallow   allow_c   0  pwl(0 0 {twake} 0 {twake + tedge} {vddd}
+   {tfine(0)} {vddd} {tfine(0) + tedge} 0  {t0(1)} 0 {t0(1) + tedge} {vddd}
+   {tfine(1)} {vddd} {tfine(1) + tedge} 0  {t0(2)} 0 {t0(2) + tedge} {vddd}
+   {tfine(2)} {vddd} {tfine(2) + tedge} 0  {t0(3)} 0 {t0(3) + tedge} {vddd}
+   {tfine(3)} {vddd} {tfine(3) + tedge} 0  {t0(4)} 0 {t0(4) + tedge} {vddd})
Vrow0    row0_c    0  pwl(0 0
+   {tfine(0)} 0 {tfine(0) + tedge} {vddd}  {t0(1)} {vddd} {t0(1) + tedge} 0
+   {tfine(2)} 0 {tfine(2) + tedge} {vddd}  {t0(3)} {vddd} {t0(3) + tedge} 0)
Vrow15   row15_c   0  pwl(0 0
+   {tfine(1)} 0 {tfine(1) + tedge} {vddd}  {t0(2)} {vddd} {t0(2) + tedge} 0)
Vrow11   row11_c   0  pwl(0 0
+   {tfine(3)} 0 {tfine(3) + tedge} {vddd}  {t0(4)} {vddd} {t0(4) + tedge} 0)

* ----------------------------------------------------------------------
* Buffers and wires, as in lairs_top
* ----------------------------------------------------------------------

Xbuf_sample  sample_d   sample_c  vddd vssd sg13g2_buf_4
Xbuf_allow   allow_d    allow_c   vddd vssd sg13g2_buf_4
Xbuf_pd      pd_a_d     pd_a_c    vddd vssd sg13g2_buf_4
Xbuf_row0    rowsel0_d  row0_c    vddd vssd sg13g2_buf_4
Xbuf_row11   rowsel11_d row11_c   vddd vssd sg13g2_buf_4
Xbuf_row15   rowsel15_d row15_c   vddd vssd sg13g2_buf_4
Cwire_sample    sample_d    vssd  30f
Cwire_allow     allow_d     vssd  30f
Cwire_pd_a      pd_a_d      vssd  30f
Cwire_rowsel0   rowsel0_d   vssd  30f
Cwire_rowsel11  rowsel11_d  vssd  30f
Cwire_rowsel15  rowsel15_d  vssd  30f

* The other rows stay deselected.
Xcore  vdda vssa vddd vssd vin vrefp vrefn sample_d allow_d pd_a_d
+      rowsel0_d vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd rowsel11_d vssd vssd vssd rowsel15_d
+      dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 core

* Distance of line 1 from tap 191
Bsettle  settle  0  v = abs(v(xcore.ref1) - v(vrefn) - (v(vrefp) - v(vrefn))*{tap3}/256)

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu
.tran 1n {t0(4)} uic
.save v(xcore.cmp) v(xcore.rowsel11) v(dn1) v(dn15) v(settle)

.control
run
quit
.endc

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* Coarse, 1 mV above the input, from S2 closing
.meas tran t_close  when v(xcore.cmp)='vdd/2' rise=1 td={tcoarse(0)}
.meas tran t_coarse when v(dn1)='vddd/2' rise=1 td={tcoarse(0)}
.meas tran delay_ns param='(t_coarse - t_close)*1e9'

* Saturated in the coarse step, then 1 mV the other way in the fine step,
* timed from the row select edge at the buffer input
.meas tran coarse_below  find v(dn1)  at={tfine(1) - 5n}
.meas tran coarse_above  find v(dn15) at={tfine(2) - 5n}
.meas tran t_fine_up  when v(dn1)='vddd/2'  rise=1 td={tfine(1)}
.meas tran t_fine_dn  when v(dn15)='vddd/2' fall=1 td={tfine(2)}
.meas tran t_fine_mid when v(dn1)='vddd/2'  rise=1 td={tfine(3)}
.meas tran recovery_up_ns  param='(t_fine_up - tfine(1))*1e9'
.meas tran recovery_dn_ns  param='(t_fine_dn - tfine(2))*1e9'
.meas tran recovery_mid_ns param='(t_fine_mid - tfine(3))*1e9'
.meas tran recovery_ns     param='max(max(recovery_up_ns, recovery_dn_ns), recovery_mid_ns)'
.meas tran coarse_mid      find v(dn1)  at={tfine(3) - 5n}
.meas tran coarse_ok       param='(coarse_below < vddd/2)*(coarse_above > vddd/2)*(coarse_mid < vddd/2)'

* Line 1 within 0.1 LSB of tap 191, from the row switch gate at half
* swing. The run ends with that fine step, so the last entry counts.
.meas tran t_row11     when v(xcore.rowsel11)='vdd/2' rise=1 td={tfine(3)}
.meas tran t_settled   when v(settle)={band} fall=last
.meas tran ladder_settle_ns param='(t_settled - t_row11)*1e9'

.end
