* ----------------------------------------------------------------------
* ladder.sp    Ladder resistance and reference line settling
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param vtop  = 1.2
.param rsrc  = 10
.param rgate = 200
.param tedge = 2n
.param tgap  = 3n
.param tfine = 100n
.param tstop = 400n
.param band  = '0.1*vtop/256'

* ----------------------------------------------------------------------
* Comparator load on one reference line
* ----------------------------------------------------------------------

* S2 held closed into C1, which ends on the floating gate of an input
* device. Rgate only sets that gate at its auto-zero level of about
* VDDA/2. A plain 0.5 pF to vssa takes about four times the charge.
.subckt line_load vssa line cmp vgate
Xs2    line  cmp   cin   vssa  sg13_hv_nmos  w=2u   l=0.45u  ng=1  m=1
Xc1    cin   gate  cap_cmim  w=18u  l=18u  m=1
Xgate  vssa  gate  vssa  vssa  sg13_hv_nmos  w=40u  l=1u     ng=4  m=1
Rgate  gate  vgate  1G
Cwire  line  vssa   20f
.ends line_load

.subckt bank_load vssa cmp vgate ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
Xl1   vssa  ref1   cmp  vgate  line_load
Xl2   vssa  ref2   cmp  vgate  line_load
Xl3   vssa  ref3   cmp  vgate  line_load
Xl4   vssa  ref4   cmp  vgate  line_load
Xl5   vssa  ref5   cmp  vgate  line_load
Xl6   vssa  ref6   cmp  vgate  line_load
Xl7   vssa  ref7   cmp  vgate  line_load
Xl8   vssa  ref8   cmp  vgate  line_load
Xl9   vssa  ref9   cmp  vgate  line_load
Xl10  vssa  ref10  cmp  vgate  line_load
Xl11  vssa  ref11  cmp  vgate  line_load
Xl12  vssa  ref12  cmp  vgate  line_load
Xl13  vssa  ref13  cmp  vgate  line_load
Xl14  vssa  ref14  cmp  vgate  line_load
Xl15  vssa  ref15  cmp  vgate  line_load
.ends bank_load

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

Vssa     vssa      0  0
Vdda     vdda      0  {vdd}
Vrefp    vrefp_s   0  {vtop}
Vrefn    vrefn_s   0  0
Vallow   allow_s   0  pulse({vdd} 0 {tfine} {tedge} {tedge} 1 2)
Vrowsel  rowsel_s  0  pulse(0 {vdd} 'tfine+tgap' {tedge} {tedge} 1 2)
Rcmp     vdda      cmp  1k
Vgate    vgate     0  'vdd/2'

* ----------------------------------------------------------------------
* Row 4: switched ladder and settled copy
* ----------------------------------------------------------------------

Rtop_sw4    vrefp_s   sw4_top  {rsrc}
Rbot_sw4    vrefn_s   sw4_bot  {rsrc}
Rtop_fin4   vrefp_s   fin4_top  {rsrc}
Rbot_fin4   vrefn_s   fin4_bot  {rsrc}
Rallow4    allow_s   allow4   {rgate}
Rsel4      rowsel_s  sel4     {rgate}
Ron4       vdda      on4      {rgate}
Callow4    allow4      vssa  100f
Csel4      sel4        vssa  100f

Xsw4  vssa sw4_top sw4_bot
+ vssa vssa vssa vssa sel4 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa allow4
+ sw4_ref1 sw4_ref2 sw4_ref3 sw4_ref4 sw4_ref5 sw4_ref6 sw4_ref7 sw4_ref8 sw4_ref9 sw4_ref10 sw4_ref11 sw4_ref12 sw4_ref13 sw4_ref14 sw4_ref15 ladder
Xsw4_load  vssa cmp vgate sw4_ref1 sw4_ref2 sw4_ref3 sw4_ref4 sw4_ref5 sw4_ref6 sw4_ref7 sw4_ref8 sw4_ref9 sw4_ref10 sw4_ref11 sw4_ref12 sw4_ref13 sw4_ref14 sw4_ref15 bank_load
Xfin4  vssa fin4_top fin4_bot
+ vssa vssa vssa vssa on4 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ fin4_ref1 fin4_ref2 fin4_ref3 fin4_ref4 fin4_ref5 fin4_ref6 fin4_ref7 fin4_ref8 fin4_ref9 fin4_ref10 fin4_ref11 fin4_ref12 fin4_ref13 fin4_ref14 fin4_ref15 ladder
Xfin4_load  vssa cmp vgate fin4_ref1 fin4_ref2 fin4_ref3 fin4_ref4 fin4_ref5 fin4_ref6 fin4_ref7 fin4_ref8 fin4_ref9 fin4_ref10 fin4_ref11 fin4_ref12 fin4_ref13 fin4_ref14 fin4_ref15 bank_load

* Worst distance of a line from its settled value
Berr4  err4  0  v = max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(v(sw4_ref1)-v(fin4_ref1)),
+ abs(v(sw4_ref2)-v(fin4_ref2))),
+ abs(v(sw4_ref3)-v(fin4_ref3))),
+ abs(v(sw4_ref4)-v(fin4_ref4))),
+ abs(v(sw4_ref5)-v(fin4_ref5))),
+ abs(v(sw4_ref6)-v(fin4_ref6))),
+ abs(v(sw4_ref7)-v(fin4_ref7))),
+ abs(v(sw4_ref8)-v(fin4_ref8))),
+ abs(v(sw4_ref9)-v(fin4_ref9))),
+ abs(v(sw4_ref10)-v(fin4_ref10))),
+ abs(v(sw4_ref11)-v(fin4_ref11))),
+ abs(v(sw4_ref12)-v(fin4_ref12))),
+ abs(v(sw4_ref13)-v(fin4_ref13))),
+ abs(v(sw4_ref14)-v(fin4_ref14))),
+ abs(v(sw4_ref15)-v(fin4_ref15)))

* ----------------------------------------------------------------------
* Row 8: switched ladder and settled copy
* ----------------------------------------------------------------------

Rtop_sw8    vrefp_s   sw8_top  {rsrc}
Rbot_sw8    vrefn_s   sw8_bot  {rsrc}
Rtop_fin8   vrefp_s   fin8_top  {rsrc}
Rbot_fin8   vrefn_s   fin8_bot  {rsrc}
Rallow8    allow_s   allow8   {rgate}
Rsel8      rowsel_s  sel8     {rgate}
Ron8       vdda      on8      {rgate}
Callow8    allow8      vssa  100f
Csel8      sel8        vssa  100f

Xsw8  vssa sw8_top sw8_bot
+ vssa vssa vssa vssa vssa vssa vssa vssa sel8 vssa vssa vssa vssa vssa vssa vssa allow8
+ sw8_ref1 sw8_ref2 sw8_ref3 sw8_ref4 sw8_ref5 sw8_ref6 sw8_ref7 sw8_ref8 sw8_ref9 sw8_ref10 sw8_ref11 sw8_ref12 sw8_ref13 sw8_ref14 sw8_ref15 ladder
Xsw8_load  vssa cmp vgate sw8_ref1 sw8_ref2 sw8_ref3 sw8_ref4 sw8_ref5 sw8_ref6 sw8_ref7 sw8_ref8 sw8_ref9 sw8_ref10 sw8_ref11 sw8_ref12 sw8_ref13 sw8_ref14 sw8_ref15 bank_load
Xfin8  vssa fin8_top fin8_bot
+ vssa vssa vssa vssa vssa vssa vssa vssa on8 vssa vssa vssa vssa vssa vssa vssa vssa
+ fin8_ref1 fin8_ref2 fin8_ref3 fin8_ref4 fin8_ref5 fin8_ref6 fin8_ref7 fin8_ref8 fin8_ref9 fin8_ref10 fin8_ref11 fin8_ref12 fin8_ref13 fin8_ref14 fin8_ref15 ladder
Xfin8_load  vssa cmp vgate fin8_ref1 fin8_ref2 fin8_ref3 fin8_ref4 fin8_ref5 fin8_ref6 fin8_ref7 fin8_ref8 fin8_ref9 fin8_ref10 fin8_ref11 fin8_ref12 fin8_ref13 fin8_ref14 fin8_ref15 bank_load

* Worst distance of a line from its settled value
Berr8  err8  0  v = max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(v(sw8_ref1)-v(fin8_ref1)),
+ abs(v(sw8_ref2)-v(fin8_ref2))),
+ abs(v(sw8_ref3)-v(fin8_ref3))),
+ abs(v(sw8_ref4)-v(fin8_ref4))),
+ abs(v(sw8_ref5)-v(fin8_ref5))),
+ abs(v(sw8_ref6)-v(fin8_ref6))),
+ abs(v(sw8_ref7)-v(fin8_ref7))),
+ abs(v(sw8_ref8)-v(fin8_ref8))),
+ abs(v(sw8_ref9)-v(fin8_ref9))),
+ abs(v(sw8_ref10)-v(fin8_ref10))),
+ abs(v(sw8_ref11)-v(fin8_ref11))),
+ abs(v(sw8_ref12)-v(fin8_ref12))),
+ abs(v(sw8_ref13)-v(fin8_ref13))),
+ abs(v(sw8_ref14)-v(fin8_ref14))),
+ abs(v(sw8_ref15)-v(fin8_ref15)))

* ----------------------------------------------------------------------
* Row 15: switched ladder and settled copy
* ----------------------------------------------------------------------

Rtop_sw15   vrefp_s   sw15_top  {rsrc}
Rbot_sw15   vrefn_s   sw15_bot  {rsrc}
Rtop_fin15  vrefp_s   fin15_top  {rsrc}
Rbot_fin15  vrefn_s   fin15_bot  {rsrc}
Rallow15   allow_s   allow15   {rgate}
Rsel15     rowsel_s  sel15     {rgate}
Ron15      vdda      on15      {rgate}
Callow15   allow15     vssa  100f
Csel15     sel15       vssa  100f

Xsw15  vssa sw15_top sw15_bot
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa sel15 allow15
+ sw15_ref1 sw15_ref2 sw15_ref3 sw15_ref4 sw15_ref5 sw15_ref6 sw15_ref7 sw15_ref8 sw15_ref9 sw15_ref10 sw15_ref11 sw15_ref12 sw15_ref13 sw15_ref14 sw15_ref15 ladder
Xsw15_load  vssa cmp vgate sw15_ref1 sw15_ref2 sw15_ref3 sw15_ref4 sw15_ref5 sw15_ref6 sw15_ref7 sw15_ref8 sw15_ref9 sw15_ref10 sw15_ref11 sw15_ref12 sw15_ref13 sw15_ref14 sw15_ref15 bank_load
Xfin15  vssa fin15_top fin15_bot
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa on15 vssa
+ fin15_ref1 fin15_ref2 fin15_ref3 fin15_ref4 fin15_ref5 fin15_ref6 fin15_ref7 fin15_ref8 fin15_ref9 fin15_ref10 fin15_ref11 fin15_ref12 fin15_ref13 fin15_ref14 fin15_ref15 ladder
Xfin15_load  vssa cmp vgate fin15_ref1 fin15_ref2 fin15_ref3 fin15_ref4 fin15_ref5 fin15_ref6 fin15_ref7 fin15_ref8 fin15_ref9 fin15_ref10 fin15_ref11 fin15_ref12 fin15_ref13 fin15_ref14 fin15_ref15 bank_load

* Worst distance of a line from its settled value
Berr15  err15  0  v = max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(v(sw15_ref1)-v(fin15_ref1)),
+ abs(v(sw15_ref2)-v(fin15_ref2))),
+ abs(v(sw15_ref3)-v(fin15_ref3))),
+ abs(v(sw15_ref4)-v(fin15_ref4))),
+ abs(v(sw15_ref5)-v(fin15_ref5))),
+ abs(v(sw15_ref6)-v(fin15_ref6))),
+ abs(v(sw15_ref7)-v(fin15_ref7))),
+ abs(v(sw15_ref8)-v(fin15_ref8))),
+ abs(v(sw15_ref9)-v(fin15_ref9))),
+ abs(v(sw15_ref10)-v(fin15_ref10))),
+ abs(v(sw15_ref11)-v(fin15_ref11))),
+ abs(v(sw15_ref12)-v(fin15_ref12))),
+ abs(v(sw15_ref13)-v(fin15_ref13))),
+ abs(v(sw15_ref14)-v(fin15_ref14))),
+ abs(v(sw15_ref15)-v(fin15_ref15)))

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.options klu
.tran 50p {tstop} 0 200p
.save v(sel4) v(err4) v(sel8) v(err8) v(sel15) v(err15) v(fin15_top) v(fin15_bot) v(vrefp_s)

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

.meas tran vtop_ladder find v(fin15_top) at={tstop}
.meas tran vbot_ladder find v(fin15_bot) at={tstop}
.meas tran i_ladder    param='(vtop-vtop_ladder)/rsrc'
.meas tran ladder_r_kohm   param='(vtop_ladder-vbot_ladder)/i_ladder*1e-3'
.meas tran ladder_unit_ohm param='ladder_r_kohm*1e3/256'
.meas tran ladder_mw       param='vtop*i_ladder*1e3'
.meas tran t_sel4   when v(sel4)='vdd/2' rise=1
.meas tran t_in4    when v(err4)={band} fall=last
.meas tran t_sel8   when v(sel8)='vdd/2' rise=1
.meas tran t_in8    when v(err8)={band} fall=last
.meas tran t_sel15  when v(sel15)='vdd/2' rise=1
.meas tran t_in15   when v(err15)={band} fall=last
.meas tran settle4_ns param='(t_in4-t_sel4)*1e9'
.meas tran settle8_ns param='(t_in8-t_sel8)*1e9'
.meas tran settle15_ns param='(t_in15-t_sel15)*1e9'
.meas tran ladder_settle_ns param='max(max(settle4_ns, settle8_ns), settle15_ns)'

* Quit after run, or batch mode runs the analysis again and every
* param measure of the second pass fails.
.control
run
quit
.endc

.end
