* ----------------------------------------------------------------------
* lairs_top.spice    LAIRS converter with its controller
* ----------------------------------------------------------------------

* The deck defines the model lairs_ctrl_cosim, a d_cosim of the controller
* library, because its path is known only where the deck runs.

.subckt lairs_top vin vrefp vrefn clk rst_n start pd d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy
+ vdda vssa vddd vssd

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------

* Bridges switch at half of VDDD. Their 10 ps delays are far below the
* clock period, so the controller behaves as zero-delay logic.
.model ctrl_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

Ain   [clk rst_n start dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 pd]
+     [clk_q rst_q start_q cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 pd_q] ctrl_in

* Vectors are listed from the most significant bit down.
Actrl [pd_q cn15 cn14 cn13 cn12 cn11 cn10 cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 start_q rst_q clk_q]
+     [pda_q rdy_q eoc_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q rs15_q rs14_q rs13_q rs12_q rs11_q rs10_q rs9_q rs8_q rs7_q rs6_q rs5_q rs4_q rs3_q rs2_q rs1_q rs0_q allow_q sample_q]
+     lairs_ctrl_cosim

Aout  [sample_q allow_q pda_q rs0_q rs1_q rs2_q rs3_q rs4_q rs5_q rs6_q rs7_q rs8_q rs9_q rs10_q rs11_q rs12_q rs13_q rs14_q rs15_q]
+     [sample_c allow_c pd_a_c rowsel0_c rowsel1_c rowsel2_c rowsel3_c rowsel4_c rowsel5_c rowsel6_c rowsel7_c rowsel8_c rowsel9_c rowsel10_c rowsel11_c rowsel12_c rowsel13_c rowsel14_c rowsel15_c] ctrl_out
Adata [d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q eoc_q rdy_q]
+     [d0 d1 d2 d3 d4 d5 d6 d7 eoc rdy] ctrl_out

* ----------------------------------------------------------------------
* Drivers to the level shifters
* ----------------------------------------------------------------------

Xbuf_sample  sample_d   sample_c   vddd vssd sg13g2_buf_4
Xbuf_allow   allow_d    allow_c    vddd vssd sg13g2_buf_4
Xbuf_pd      pd_a_d     pd_a_c     vddd vssd sg13g2_buf_4
Xbuf_row0   rowsel0_d   rowsel0_c   vddd vssd sg13g2_buf_4
Xbuf_row1   rowsel1_d   rowsel1_c   vddd vssd sg13g2_buf_4
Xbuf_row2   rowsel2_d   rowsel2_c   vddd vssd sg13g2_buf_4
Xbuf_row3   rowsel3_d   rowsel3_c   vddd vssd sg13g2_buf_4
Xbuf_row4   rowsel4_d   rowsel4_c   vddd vssd sg13g2_buf_4
Xbuf_row5   rowsel5_d   rowsel5_c   vddd vssd sg13g2_buf_4
Xbuf_row6   rowsel6_d   rowsel6_c   vddd vssd sg13g2_buf_4
Xbuf_row7   rowsel7_d   rowsel7_c   vddd vssd sg13g2_buf_4
Xbuf_row8   rowsel8_d   rowsel8_c   vddd vssd sg13g2_buf_4
Xbuf_row9   rowsel9_d   rowsel9_c   vddd vssd sg13g2_buf_4
Xbuf_row10  rowsel10_d  rowsel10_c  vddd vssd sg13g2_buf_4
Xbuf_row11  rowsel11_d  rowsel11_c  vddd vssd sg13g2_buf_4
Xbuf_row12  rowsel12_d  rowsel12_c  vddd vssd sg13g2_buf_4
Xbuf_row13  rowsel13_d  rowsel13_c  vddd vssd sg13g2_buf_4
Xbuf_row14  rowsel14_d  rowsel14_c  vddd vssd sg13g2_buf_4
Xbuf_row15  rowsel15_d  rowsel15_c  vddd vssd sg13g2_buf_4

* The drives cross from the logic to the analog core.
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

* ----------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------

Xcore        vdda vssa vddd vssd vin vrefp vrefn sample_d allow_d pd_a_d
+            rowsel0_d rowsel1_d rowsel2_d rowsel3_d rowsel4_d rowsel5_d rowsel6_d rowsel7_d rowsel8_d rowsel9_d rowsel10_d rowsel11_d rowsel12_d rowsel13_d rowsel14_d rowsel15_d
+            dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 core

.ends lairs_top
