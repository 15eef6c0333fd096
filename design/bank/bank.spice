* ----------------------------------------------------------------------
* bank.spice    Bank of 15 comparators with level_down outputs
* ----------------------------------------------------------------------

.subckt bank vdda vssa vddd vssd vin vcm vbn az1 az1_n az2 az2_n smp cmp pd
+ ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15

* ----------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------

* The input line runs past all 15 comparators (about 300 um of metal 2).
Cvin_wire    vin   vssa  40f

* ----------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------

Xcmp1   vdda vssa vin ref1   vcm vbn az1 az1_n az2 az2_n smp cmp out1   pd  comparator
Xcmp2   vdda vssa vin ref2   vcm vbn az1 az1_n az2 az2_n smp cmp out2   pd  comparator
Xcmp3   vdda vssa vin ref3   vcm vbn az1 az1_n az2 az2_n smp cmp out3   pd  comparator
Xcmp4   vdda vssa vin ref4   vcm vbn az1 az1_n az2 az2_n smp cmp out4   pd  comparator
Xcmp5   vdda vssa vin ref5   vcm vbn az1 az1_n az2 az2_n smp cmp out5   pd  comparator
Xcmp6   vdda vssa vin ref6   vcm vbn az1 az1_n az2 az2_n smp cmp out6   pd  comparator
Xcmp7   vdda vssa vin ref7   vcm vbn az1 az1_n az2 az2_n smp cmp out7   pd  comparator
Xcmp8   vdda vssa vin ref8   vcm vbn az1 az1_n az2 az2_n smp cmp out8   pd  comparator
Xcmp9   vdda vssa vin ref9   vcm vbn az1 az1_n az2 az2_n smp cmp out9   pd  comparator
Xcmp10  vdda vssa vin ref10  vcm vbn az1 az1_n az2 az2_n smp cmp out10  pd  comparator
Xcmp11  vdda vssa vin ref11  vcm vbn az1 az1_n az2 az2_n smp cmp out11  pd  comparator
Xcmp12  vdda vssa vin ref12  vcm vbn az1 az1_n az2 az2_n smp cmp out12  pd  comparator
Xcmp13  vdda vssa vin ref13  vcm vbn az1 az1_n az2 az2_n smp cmp out13  pd  comparator
Xcmp14  vdda vssa vin ref14  vcm vbn az1 az1_n az2 az2_n smp cmp out14  pd  comparator
Xcmp15  vdda vssa vin ref15  vcm vbn az1 az1_n az2 az2_n smp cmp out15  pd  comparator

* ----------------------------------------------------------------------
* Level_down and the route to the controller
* ----------------------------------------------------------------------

Xdn1    vddd vssd out1   dn1   level_down
Xdn2    vddd vssd out2   dn2   level_down
Xdn3    vddd vssd out3   dn3   level_down
Xdn4    vddd vssd out4   dn4   level_down
Xdn5    vddd vssd out5   dn5   level_down
Xdn6    vddd vssd out6   dn6   level_down
Xdn7    vddd vssd out7   dn7   level_down
Xdn8    vddd vssd out8   dn8   level_down
Xdn9    vddd vssd out9   dn9   level_down
Xdn10   vddd vssd out10  dn10  level_down
Xdn11   vddd vssd out11  dn11  level_down
Xdn12   vddd vssd out12  dn12  level_down
Xdn13   vddd vssd out13  dn13  level_down
Xdn14   vddd vssd out14  dn14  level_down
Xdn15   vddd vssd out15  dn15  level_down

Cout1   out1   vssa  5f
Cout2   out2   vssa  5f
Cout3   out3   vssa  5f
Cout4   out4   vssa  5f
Cout5   out5   vssa  5f
Cout6   out6   vssa  5f
Cout7   out7   vssa  5f
Cout8   out8   vssa  5f
Cout9   out9   vssa  5f
Cout10  out10  vssa  5f
Cout11  out11  vssa  5f
Cout12  out12  vssa  5f
Cout13  out13  vssa  5f
Cout14  out14  vssa  5f
Cout15  out15  vssa  5f

Cdn1    dn1    vssd  20f
Cdn2    dn2    vssd  20f
Cdn3    dn3    vssd  20f
Cdn4    dn4    vssd  20f
Cdn5    dn5    vssd  20f
Cdn6    dn6    vssd  20f
Cdn7    dn7    vssd  20f
Cdn8    dn8    vssd  20f
Cdn9    dn9    vssd  20f
Cdn10   dn10   vssd  20f
Cdn11   dn11   vssd  20f
Cdn12   dn12   vssd  20f
Cdn13   dn13   vssd  20f
Cdn14   dn14   vssd  20f
Cdn15   dn15   vssd  20f

.ends bank
