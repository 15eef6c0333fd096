* ----------------------------------------------------------------------
* wake_codes.sp    First conversions after a wake from power-up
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
.param tramp = 1u
.param vref  = 1.2
.param lsb   = 'vref/256'

* Clock edge n rises at (n + 0.5) periods. Reset is released after edge
* 1, while the supplies still ramp, with pd high, so the analog ramps up
* in power-down. pd falls after edge release, the synchronised pd wakes
* the analog three edges later, and rdy rises wake_cycles edges after
* that, on edge ready. Start is held high, so conversion k runs from edge
* ready + 1 + 4k and samples on edge ready + 2 + 4k.
.param release = 12
.param ready   = 'release + 3 + wake_cycles'
.func  edge(n)   '(n + 0.5)*per'
.func  smpl(k)   'edge(ready + 2 + 4*k)'
.func  centre(c) '(c + 0.5)*lsb'
.func  change(k) 'smpl(k - 1) + 1.5*per'
.param tstop = 'smpl(3) + 4*per'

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

Vclk   clk    0  pulse(0 {vddd} {per/2 - tedge/2 + 7p} {tedge} {tedge} {per/2 - tedge} {per})
Vrst   rst_n  0  pwl(0 0  {edge(1) + per/4} 0  {edge(1) + per/4 + tedge} {vddd})
Vpd    pd     0  pwl(0 0  {tramp} {vddd}  {edge(release) + per/4} {vddd}  {edge(release) + per/4 + tedge} 0)
Vstart start  0  pwl(0 0  {tramp} {vddd})

* Centres of codes 16r and 16r + 15 in rows 5 (drawn mirrored) and 10,
* alternating ends of the scale so that each fine step follows a coarse
* step driven far into saturation
Vsrc   src    0  pwl(0 {centre(80)}
+  {change(1)}  {centre(80)}   {change(1)+tedge}  {centre(175)}
+  {change(2)}  {centre(175)}  {change(2)+tedge}  {centre(95)}
+  {change(3)}  {centre(95)}   {change(3)+tedge}  {centre(160)})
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
.save v(src) v(vrefp) v(vrefn) v(clk) v(pd) v(rdy) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+     v(xadc.dn1)  v(xadc.dn2)  v(xadc.dn3)  v(xadc.dn4)  v(xadc.dn5)
+     v(xadc.dn6)  v(xadc.dn7)  v(xadc.dn8)  v(xadc.dn9)  v(xadc.dn10)
+     v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)

.control
set xtrtol=7
run
set filetype=binary
write wake_codes.raw v(src) v(vrefp) v(vrefn) v(clk) v(pd) v(rdy) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xadc.dn1) v(xadc.dn2) v(xadc.dn3) v(xadc.dn4) v(xadc.dn5) v(xadc.dn6) v(xadc.dn7) v(xadc.dn8)
+ v(xadc.dn9) v(xadc.dn10) v(xadc.dn11) v(xadc.dn12) v(xadc.dn13) v(xadc.dn14) v(xadc.dn15)
quit
.endc

.end
