* ----------------------------------------------------------------------
* controller.sp    Synthesised controller on transistors, replayed inputs
* ----------------------------------------------------------------------

.include $ROOT/build/ctrl/lairs_ctrl.spice

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

* power.py adds tbegin and tend, the window of the converter deck. The
* power-down bench sets vstart to VDDD for steady supplies.
.param tramp  = 200n
.param vstart = 0

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------

* Supplies of the controller and of its loads apart, so that only the
* controller's own current is counted here.
Vctrl  vddd_ctrl  0  pwl(0 {vstart} {tramp} {vddd})
Vload  vddd_load  0  pwl(0 {vstart} {tramp} {vddd})
Vssd   vssd       0  0

* Clock, reset, start, pd and the 15 level_down outputs of the converter
* deck, written by power.py as sources Vclk, Vrst, Vstart, Vpd and Vdn1
* to Vdn15 on nodes clk, rst_n, start, pd and dn1 to dn15.
.include stimulus.sp

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------

Xctrl  clk rst_n start pd
+      dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+      sample_c allow_c
+      rowsel0_c rowsel1_c rowsel2_c rowsel3_c rowsel4_c rowsel5_c rowsel6_c rowsel7_c
+      rowsel8_c rowsel9_c rowsel10_c rowsel11_c rowsel12_c rowsel13_c rowsel14_c rowsel15_c
+      d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy pd_a_c
+      vddd_ctrl vssd lairs_ctrl

* ----------------------------------------------------------------------
* Loads as in lairs_top
* ----------------------------------------------------------------------

Xbuf_sample  sample_d    sample_c    vddd_load vssd sg13g2_buf_4
Xbuf_allow   allow_d     allow_c     vddd_load vssd sg13g2_buf_4
Xbuf_pd      pd_a_d      pd_a_c      vddd_load vssd sg13g2_buf_4
Xbuf_row0    rowsel0_d   rowsel0_c   vddd_load vssd sg13g2_buf_4
Xbuf_row1    rowsel1_d   rowsel1_c   vddd_load vssd sg13g2_buf_4
Xbuf_row2    rowsel2_d   rowsel2_c   vddd_load vssd sg13g2_buf_4
Xbuf_row3    rowsel3_d   rowsel3_c   vddd_load vssd sg13g2_buf_4
Xbuf_row4    rowsel4_d   rowsel4_c   vddd_load vssd sg13g2_buf_4
Xbuf_row5    rowsel5_d   rowsel5_c   vddd_load vssd sg13g2_buf_4
Xbuf_row6    rowsel6_d   rowsel6_c   vddd_load vssd sg13g2_buf_4
Xbuf_row7    rowsel7_d   rowsel7_c   vddd_load vssd sg13g2_buf_4
Xbuf_row8    rowsel8_d   rowsel8_c   vddd_load vssd sg13g2_buf_4
Xbuf_row9    rowsel9_d   rowsel9_c   vddd_load vssd sg13g2_buf_4
Xbuf_row10   rowsel10_d  rowsel10_c  vddd_load vssd sg13g2_buf_4
Xbuf_row11   rowsel11_d  rowsel11_c  vddd_load vssd sg13g2_buf_4
Xbuf_row12   rowsel12_d  rowsel12_c  vddd_load vssd sg13g2_buf_4
Xbuf_row13   rowsel13_d  rowsel13_c  vddd_load vssd sg13g2_buf_4
Xbuf_row14   rowsel14_d  rowsel14_c  vddd_load vssd sg13g2_buf_4
Xbuf_row15   rowsel15_d  rowsel15_c  vddd_load vssd sg13g2_buf_4

Cwire_sample    sample_d    vssd  30f
Cwire_allow     allow_d     vssd  30f
Cwire_pd_a      pd_a_d      vssd  30f
Cwire_rowsel0   rowsel0_d   vssd  30f
Cwire_rowsel1   rowsel1_d   vssd  30f
Cwire_rowsel2   rowsel2_d   vssd  30f
Cwire_rowsel3   rowsel3_d   vssd  30f
Cwire_rowsel4   rowsel4_d   vssd  30f
Cwire_rowsel5   rowsel5_d   vssd  30f
Cwire_rowsel6   rowsel6_d   vssd  30f
Cwire_rowsel7   rowsel7_d   vssd  30f
Cwire_rowsel8   rowsel8_d   vssd  30f
Cwire_rowsel9   rowsel9_d   vssd  30f
Cwire_rowsel10  rowsel10_d  vssd  30f
Cwire_rowsel11  rowsel11_d  vssd  30f
Cwire_rowsel12  rowsel12_d  vssd  30f
Cwire_rowsel13  rowsel13_d  vssd  30f
Cwire_rowsel14  rowsel14_d  vssd  30f
Cwire_rowsel15  rowsel15_d  vssd  30f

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

* Gear at reltol 1e-4 with steps of up to 50 ns. Trap, a looser reltol
* (3e-4 on one of two input sets) and a looser chgtol each stopped a run
* with "timestep too small" at a clock edge or near the supply ramp. The
* controller of the mirrored ladder stopped so at a stacked node of a
* mux2 until 0.1 fF was put on every node (cshunt). The run starts from
* its operating point, which is all zero under the ramped supplies of
* the power bench, and the reset state under the steady supplies of the
* power-down bench.
.options klu method=gear reltol=1e-4 cshunt=1e-15
.tran 10n {tend} 0 50n
.save vctrl#branch
+     v(sample_c) v(allow_c)
+     v(rowsel0_c)  v(rowsel1_c)  v(rowsel2_c)  v(rowsel3_c)
+     v(rowsel4_c)  v(rowsel5_c)  v(rowsel6_c)  v(rowsel7_c)
+     v(rowsel8_c)  v(rowsel9_c)  v(rowsel10_c) v(rowsel11_c)
+     v(rowsel12_c) v(rowsel13_c) v(rowsel14_c) v(rowsel15_c)
+     v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc) v(rdy) v(pd_a_c)

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

.meas tran i_vctrl       avg i(vctrl) from=tbegin to=tend
.meas tran controller_mw param='-i_vctrl*vddd*1e3'

.control
run
set filetype=binary
write controller.raw v(sample_c) v(allow_c)
+ v(rowsel0_c) v(rowsel1_c) v(rowsel2_c) v(rowsel3_c)
+ v(rowsel4_c) v(rowsel5_c) v(rowsel6_c) v(rowsel7_c)
+ v(rowsel8_c) v(rowsel9_c) v(rowsel10_c) v(rowsel11_c)
+ v(rowsel12_c) v(rowsel13_c) v(rowsel14_c) v(rowsel15_c)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc) v(rdy) v(pd_a_c) vctrl#branch
quit
.endc

.end
