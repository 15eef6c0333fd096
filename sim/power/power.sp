* ----------------------------------------------------------------------
* power.sp    Converter power with the controller on transistors
* ----------------------------------------------------------------------

.include $ROOT/design/ladder/ladder.spice
.include $ROOT/design/bank/bank.spice
.include $ROOT/design/core/core.spice
.include $ROOT/design/lairs_top/lairs_top.spice
.include $ROOT/build/ctrl/lairs_ctrl.spice

.model lairs_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/lairs_cosim.so"

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

.param fclk  = 4e6
.param per   = '1/fclk'
.param tedge = 1n
.param tramp = 200n
.param vref  = 1.2
.param lsb   = 'vref/256'

* Clock edge n rises at (n + 0.5) periods. Start is seen on edge 9, so
* conversion k samples on edge 12 + 4k and its data is taken on edge
* 15 + 4k. The window runs from the middle of conversion 0's coarse step
* to the middle of conversion 4's, so every edge of a conversion (sample,
* coarse and fine capture, row select, eoc rise and fall) falls in it
* exactly four times. Conversions 0 to 3 end inside the run.
.param first = 8
.func  edge(n)   '(n + 0.5)*per'
.func  smpl(k)   'edge(first + 4 + 4*k)'
.func  centre(c) '(c + 0.5)*lsb'
.func  change(k) 'smpl(k - 1) + 1.5*per'

.param tbegin = 'smpl(0) + per/2'
.param tend   = 'smpl(4) + per/2'
.param tstop  = 'tend'

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* The whole converter has no usable operating point, so the run starts
* from zero with uic and every supply ramps up.
Vdda   vdda   0  pwl(0 0 {tramp} {vdd})
Vssa   vssa   0  0
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vssd   vssd   0  0
Vrefp  refp   0  pwl(0 0 {tramp} {vref})
Vrefn  refn   0  0
Rrefp  refp   vrefp  1
Rrefn  refn   vrefn  1

* Own supplies of the transistor controller and of its load copies
Vctrl  vddd_ctrl  0  pwl(0 0 {tramp} {vddd})
Vload  vddd_load  0  pwl(0 0 {tramp} {vddd})

* The clock edges take 4 ns. With faster edges straight from the source
* the flip-flops of the transistor controller stopped the run at a clock
* edge with "timestep too small".
.param tclk = 4n
Vclk   clk    0  pulse(0 {vddd} {per/2 - tclk/2 + 7p} {tclk} {tclk} {per/2 - tclk} {per})
Vrst   rst_n  0  pwl(0 0  {edge(2) + per/4} 0  {edge(2) + per/4 + tedge} {vddd})
Vstart start  0  pwl(0 0  {edge(first) + per/4} 0  {edge(first) + per/4 + tedge} {vddd})

* First four code centres of the sweep
Vsrc   src    0  pwl(0 {centre(0)}
+  {change(1)}  {centre(0)}    {change(1)+tedge}  {centre(255)}
+  {change(2)}  {centre(255)}  {change(2)+tedge}  {centre(15)}
+  {change(3)}  {centre(15)}   {change(3)+tedge}  {centre(240)})
Rsrc   src    vin  1k

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------

Xadc   vin vrefp vrefn clk rst_n start d0 d1 d2 d3 d4 d5 d6 d7 eoc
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

* ----------------------------------------------------------------------
* Controller on transistors
* ----------------------------------------------------------------------

* The synthesised controller runs beside the d_cosim one on the same
* clock, reset, start and level_down outputs, and drives copies of the
* switch buffers with their wires. With it driving the core itself,
* every run stopped with "timestep too small".
Xctrl  clk rst_n start
+      xadc.dn1 xadc.dn2 xadc.dn3 xadc.dn4 xadc.dn5 xadc.dn6 xadc.dn7 xadc.dn8
+      xadc.dn9 xadc.dn10 xadc.dn11 xadc.dn12 xadc.dn13 xadc.dn14 xadc.dn15
+      sample_c allow_c
+      rowsel0_c rowsel1_c rowsel2_c rowsel3_c rowsel4_c rowsel5_c rowsel6_c rowsel7_c
+      rowsel8_c rowsel9_c rowsel10_c rowsel11_c rowsel12_c rowsel13_c rowsel14_c rowsel15_c
+      q0 q1 q2 q3 q4 q5 q6 q7 qeoc
+      vddd_ctrl vssd lairs_ctrl

Cq0    q0    0  10f
Cq1    q1    0  10f
Cq2    q2    0  10f
Cq3    q3    0  10f
Cq4    q4    0  10f
Cq5    q5    0  10f
Cq6    q6    0  10f
Cq7    q7    0  10f
Cqeoc  qeoc  0  10f

Xload_sample  sample_l    sample_c    vddd_load vssd sg13g2_buf_4
Xload_allow   allow_l     allow_c     vddd_load vssd sg13g2_buf_4
Xload_row0    rowsel0_l   rowsel0_c   vddd_load vssd sg13g2_buf_4
Xload_row1    rowsel1_l   rowsel1_c   vddd_load vssd sg13g2_buf_4
Xload_row2    rowsel2_l   rowsel2_c   vddd_load vssd sg13g2_buf_4
Xload_row3    rowsel3_l   rowsel3_c   vddd_load vssd sg13g2_buf_4
Xload_row4    rowsel4_l   rowsel4_c   vddd_load vssd sg13g2_buf_4
Xload_row5    rowsel5_l   rowsel5_c   vddd_load vssd sg13g2_buf_4
Xload_row6    rowsel6_l   rowsel6_c   vddd_load vssd sg13g2_buf_4
Xload_row7    rowsel7_l   rowsel7_c   vddd_load vssd sg13g2_buf_4
Xload_row8    rowsel8_l   rowsel8_c   vddd_load vssd sg13g2_buf_4
Xload_row9    rowsel9_l   rowsel9_c   vddd_load vssd sg13g2_buf_4
Xload_row10   rowsel10_l  rowsel10_c  vddd_load vssd sg13g2_buf_4
Xload_row11   rowsel11_l  rowsel11_c  vddd_load vssd sg13g2_buf_4
Xload_row12   rowsel12_l  rowsel12_c  vddd_load vssd sg13g2_buf_4
Xload_row13   rowsel13_l  rowsel13_c  vddd_load vssd sg13g2_buf_4
Xload_row14   rowsel14_l  rowsel14_c  vddd_load vssd sg13g2_buf_4
Xload_row15   rowsel15_l  rowsel15_c  vddd_load vssd sg13g2_buf_4

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

* The transistor controller stops the run with "timestep too small" at
* its clock edges under trap, and under gear with longer steps or with no
* capacitance on its inner nodes. Gear with steps of up to 10 ns and 1 fF
* from every node to ground (cshunt) runs through.
.options klu method=gear cshunt=1e-15
.tran 10n {tstop} uic
.save vdda#branch vddd#branch vrefp#branch vctrl#branch
+     v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+     v(qeoc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

.meas tran i_vdda  avg i(vdda)  from=tbegin to=tend
.meas tran i_vddd  avg i(vddd)  from=tbegin to=tend
.meas tran i_vrefp avg i(vrefp) from=tbegin to=tend
.meas tran i_vctrl avg i(vctrl) from=tbegin to=tend

.meas tran analog_mw     param='-i_vdda*vdd*1e3'
.meas tran drivers_mw    param='-i_vddd*vddd*1e3'
.meas tran reference_mw  param='-i_vrefp*vref*1e3'
.meas tran controller_mw param='-i_vctrl*vddd*1e3'
.meas tran total_mw      param='analog_mw + drivers_mw + reference_mw + controller_mw'

* ----------------------------------------------------------------------
* Controller agreement
* ----------------------------------------------------------------------

* Both controllers must raise eoc exactly once for each of the four
* conversions, and at the middle of every eoc of the d_cosim controller
* the transistor controller must hold eoc high and the same eight bits,
* each clear of its threshold by a third of it.
.csparam threshold   = 'vddd/2'
.csparam margin      = 'vddd/6'
.csparam half_period = 'per/2'
.csparam conversions = 4

.control
set xtrtol=7
run

let cosim_high = v(eoc) gt threshold
let gates_high = v(qeoc) gt threshold
let last       = length(cosim_high) - 1
let before     = last - 1
let cosim_rise = cosim_high[1,$&last] gt cosim_high[0,$&before]
let gates_rise = gates_high[1,$&last] gt gates_high[0,$&before]
let ctrl_eocs  = floor(mean(cosim_rise)*length(cosim_rise) + 0.5)
let gates_eocs = floor(mean(gates_rise)*length(gates_rise) + 0.5)
let ctrl_match = (ctrl_eocs eq conversions) and (gates_eocs eq conversions)

if ctrl_match
  let number = 1
  repeat $&conversions
    meas tran eoc_rise when v(eoc)=$&threshold rise=$&number
    let middle = eoc_rise + half_period
    meas tran gates_eoc find v(qeoc) at=$&middle
    let ctrl_match = ctrl_match and (gates_eoc gt threshold + margin)
    foreach bit 0 1 2 3 4 5 6 7
      meas tran cosim_bit find v(d$bit) at=$&middle
      meas tran gates_bit find v(q$bit) at=$&middle
      let ctrl_match = ctrl_match and (abs(gates_bit - threshold) gt margin)
      let ctrl_match = ctrl_match and ((cosim_bit gt threshold) eq (gates_bit gt threshold))
    end
    let number = number + 1
  end
end

print ctrl_eocs gates_eocs ctrl_match
quit
.endc

.end
