* ----------------------------------------------------------------------
* core.spice    Analog core: ladder, bank, bias, phases, shifters
* ----------------------------------------------------------------------

.subckt core vdda vssa vddd vssd vin vrefp vrefn sample_d allow_d pd_d
+ rowsel0_d rowsel1_d rowsel2_d rowsel3_d rowsel4_d rowsel5_d rowsel6_d rowsel7_d rowsel8_d rowsel9_d rowsel10_d rowsel11_d rowsel12_d rowsel13_d rowsel14_d rowsel15_d
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15

* ----------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------

Xup_sample   vdda vddd vssa sample_d   sample   level_up
Xup_allow    vdda vddd vssa allow_d    allow    level_up
Xup_pd       vdda vddd vssa pd_d       pd       level_up
Xup_row0    vdda vddd vssa rowsel0_d   rowsel0   level_up
Xup_row1    vdda vddd vssa rowsel1_d   rowsel1   level_up
Xup_row2    vdda vddd vssa rowsel2_d   rowsel2   level_up
Xup_row3    vdda vddd vssa rowsel3_d   rowsel3   level_up
Xup_row4    vdda vddd vssa rowsel4_d   rowsel4   level_up
Xup_row5    vdda vddd vssa rowsel5_d   rowsel5   level_up
Xup_row6    vdda vddd vssa rowsel6_d   rowsel6   level_up
Xup_row7    vdda vddd vssa rowsel7_d   rowsel7   level_up
Xup_row8    vdda vddd vssa rowsel8_d   rowsel8   level_up
Xup_row9    vdda vddd vssa rowsel9_d   rowsel9   level_up
Xup_row10   vdda vddd vssa rowsel10_d  rowsel10  level_up
Xup_row11   vdda vddd vssa rowsel11_d  rowsel11  level_up
Xup_row12   vdda vddd vssa rowsel12_d  rowsel12  level_up
Xup_row13   vdda vddd vssa rowsel13_d  rowsel13  level_up
Xup_row14   vdda vddd vssa rowsel14_d  rowsel14  level_up
Xup_row15   vdda vddd vssa rowsel15_d  rowsel15  level_up

* ----------------------------------------------------------------------
* Bias and phases
* ----------------------------------------------------------------------

Xbias        vdda vssa vbn vcm pd bias
Xphase       vdda vssa sample az1 az1_n az2 az2_n smp cmp phase_gen

* Each phase line and the power-down line run the length of the bank.
Cwire_az1    az1    vssa  100f
Cwire_az1_n  az1_n  vssa  100f
Cwire_az2    az2    vssa  100f
Cwire_az2_n  az2_n  vssa  100f
Cwire_smp    smp    vssa  100f
Cwire_cmp    cmp    vssa  100f
Cwire_pd     pd     vssa  100f

* The tail bias and vcm lines also run the length of the bank.
Cwire_vbn    vbn    vssa  100f
Cwire_vcm    vcm    vssa  100f

* ----------------------------------------------------------------------
* Ladder and comparator bank
* ----------------------------------------------------------------------

Xladder      vssa vrefp vrefn rowsel0 rowsel1 rowsel2 rowsel3 rowsel4 rowsel5 rowsel6 rowsel7 rowsel8 rowsel9 rowsel10 rowsel11 rowsel12 rowsel13 rowsel14 rowsel15 allow
+            ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ladder

* Reference lines from the ladder to their comparators, about 150 um of
* Metal3 each, and the ladder's ends to the pins
Cwire_ref1   ref1    vssa  20f
Cwire_ref2   ref2    vssa  20f
Cwire_ref3   ref3    vssa  20f
Cwire_ref4   ref4    vssa  20f
Cwire_ref5   ref5    vssa  20f
Cwire_ref6   ref6    vssa  20f
Cwire_ref7   ref7    vssa  20f
Cwire_ref8   ref8    vssa  20f
Cwire_ref9   ref9    vssa  20f
Cwire_ref10  ref10   vssa  20f
Cwire_ref11  ref11   vssa  20f
Cwire_ref12  ref12   vssa  20f
Cwire_ref13  ref13   vssa  20f
Cwire_ref14  ref14   vssa  20f
Cwire_ref15  ref15   vssa  20f
Cwire_vrefp   vrefp  vssa  20f
Cwire_vrefn   vrefn  vssa  20f

Xbank        vdda vssa vddd vssd vin vcm vbn az1 az1_n az2 az2_n smp cmp pd
+            ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
+            dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 bank

.ends core
