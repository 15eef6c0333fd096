* ----------------------------------------------------------------------
* transitions.sp    Whole converter at known distances from transitions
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

.param fclk  = 4e6
.param per   = '1/fclk'
.param tedge = 1n
.param vref  = 1.2
.param lsb   = 'vref/256'
.param tramp = 200n
.param count = 25

* The ladder current drops a little across the reference's 1 Ohm at each
* pin. The inputs are placed against the pins with this estimate of the
* ladder resistance, and the post script reads their real distances.
.param rladder = 7k
.param drop    = 'vref/(rladder + 2)'
.param lsbpin  = '(vref - 2*drop)/256'

* Clock edge n rises at (n + 0.5) periods. Reset is released after edge
* 2 and rdy rises on edge wake_cycles + 5. Start rises after edge
* first, so conversion k samples on edge first + 4 + 4k, back to back.
.param first = 'wake_cycles + 6'
.func  edge(n)    '(n + 0.5)*per'
.func  smpl(k)    'edge(first + 4 + 4*k)'
.func  centre(c)  '(c + 0.5)*lsb'
.func  near(k, d) 'drop + k*lsbpin + d*1e-3'
.func  change(k)  'smpl(k - 1) + 1.5*per'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* Supplies ramp from zero and the run starts from that state (uic)
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* Clock edges 7 ps off the stimulus times, as in the sweep
Vclk   clk    0  pulse(0 {vddd} {per/2 - tedge/2 + 7p} {tedge} {tedge} {per/2 - tedge} {per})
Vrst   rst_n  0  pwl(0 0  {edge(2) + per/4} 0  {edge(2) + per/4 + tedge} {vddd})
Vstart start  0  pwl(0 0  {edge(first) + per/4} 0  {edge(first) + per/4 + tedge} {vddd})
Vpd    pd     0  0

* Conversion 0 warms up at a code centre. The others sit 0.25, 0.5 and
* 1 mV below and above transitions 8, 72, 128 (a row boundary) and 247,
* and no input follows one near the same transition.
Vsrc   src    0  pwl(0 {centre(127)}
+  {change(1)}  {centre(127)}       {change(1)+tedge}  {near(8,-1.0)}
+  {change(2)}  {near(8,-1.0)}      {change(2)+tedge}  {near(247,+1.0)}
+  {change(3)}  {near(247,+1.0)}    {change(3)+tedge}  {near(72,-0.5)}
+  {change(4)}  {near(72,-0.5)}     {change(4)+tedge}  {near(128,+0.5)}
+  {change(5)}  {near(128,+0.5)}    {change(5)+tedge}  {near(8,+0.5)}
+  {change(6)}  {near(8,+0.5)}      {change(6)+tedge}  {near(247,-0.5)}
+  {change(7)}  {near(247,-0.5)}    {change(7)+tedge}  {near(128,-1.0)}
+  {change(8)}  {near(128,-1.0)}    {change(8)+tedge}  {near(72,+1.0)}
+  {change(9)}  {near(72,+1.0)}     {change(9)+tedge}  {near(247,-1.0)}
+  {change(10)} {near(247,-1.0)}    {change(10)+tedge} {near(8,+1.0)}
+  {change(11)} {near(8,+1.0)}      {change(11)+tedge} {near(128,-0.5)}
+  {change(12)} {near(128,-0.5)}    {change(12)+tedge} {near(72,+0.5)}
+  {change(13)} {near(72,+0.5)}     {change(13)+tedge} {near(247,+0.5)}
+  {change(14)} {near(247,+0.5)}    {change(14)+tedge} {near(8,-0.5)}
+  {change(15)} {near(8,-0.5)}      {change(15)+tedge} {near(128,+1.0)}
+  {change(16)} {near(128,+1.0)}    {change(16)+tedge} {near(72,-1.0)}
+  {change(17)} {near(72,-1.0)}     {change(17)+tedge} {near(247,-0.25)}
+  {change(18)} {near(247,-0.25)}   {change(18)+tedge} {near(8,+0.25)}
+  {change(19)} {near(8,+0.25)}     {change(19)+tedge} {near(128,-0.25)}
+  {change(20)} {near(128,-0.25)}   {change(20)+tedge} {near(72,+0.25)}
+  {change(21)} {near(72,+0.25)}    {change(21)+tedge} {near(8,-0.25)}
+  {change(22)} {near(8,-0.25)}     {change(22)+tedge} {near(247,+0.25)}
+  {change(23)} {near(247,+0.25)}   {change(23)+tedge} {near(72,-0.25)}
+  {change(24)} {near(72,-0.25)}    {change(24)+tedge} {near(128,+0.25)} )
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

.options klu
.tran 10n {smpl(count) + per/2} uic
.save v(src) v(vrefp) v(vrefn) v(clk) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

.control
set xtrtol=7
run
set filetype=binary
write transitions.raw v(src) v(vrefp) v(vrefn) v(clk) v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
quit
.endc

.end
