* ----------------------------------------------------------------------
* ladder.spice    256-unit reference ladder in 16 rows
* ----------------------------------------------------------------------

.subckt ladder vssa vrefp vrefn rowsel0 rowsel1 rowsel2 rowsel3 rowsel4 rowsel5 rowsel6 rowsel7 rowsel8 rowsel9 rowsel10 rowsel11 rowsel12 rowsel13 rowsel14 rowsel15 allow
+ ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15

* ----------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------

* Row r spans junctions r and r+1, and its coarse switch drives ref(r+1).
* Row 15 has no coarse line, so its allow gate is held off.
* Odd rows are drawn mirrored so that each row links to the next at the
* same end. Tap j of an odd row then sits under line 16-j, and its fine
* ports take the lines in reverse order.
Xrow0   vssa vrefn j1    rowsel0  allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref1     ladder_row
Xrow1   vssa j1    j2    rowsel1  allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref2     ladder_row
Xrow2   vssa j2    j3    rowsel2  allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref3     ladder_row
Xrow3   vssa j3    j4    rowsel3  allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref4     ladder_row
Xrow4   vssa j4    j5    rowsel4  allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref5     ladder_row
Xrow5   vssa j5    j6    rowsel5  allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref6     ladder_row
Xrow6   vssa j6    j7    rowsel6  allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref7     ladder_row
Xrow7   vssa j7    j8    rowsel7  allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref8     ladder_row
Xrow8   vssa j8    j9    rowsel8  allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref9     ladder_row
Xrow9   vssa j9    j10   rowsel9  allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref10    ladder_row
Xrow10  vssa j10   j11   rowsel10 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref11    ladder_row
Xrow11  vssa j11   j12   rowsel11 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref12    ladder_row
Xrow12  vssa j12   j13   rowsel12 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref13    ladder_row
Xrow13  vssa j13   j14   rowsel13 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref14    ladder_row
Xrow14  vssa j14   j15   rowsel14 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref15    ladder_row
Xrow15  vssa j15   vrefp rowsel15 vssa
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 coarse15 ladder_row

* ----------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------

* Each reference line passes 16 rows and the bank, about 400 um of metal 2.
Cwire_ref1    ref1   vssa  50f
Cwire_ref2    ref2   vssa  50f
Cwire_ref3    ref3   vssa  50f
Cwire_ref4    ref4   vssa  50f
Cwire_ref5    ref5   vssa  50f
Cwire_ref6    ref6   vssa  50f
Cwire_ref7    ref7   vssa  50f
Cwire_ref8    ref8   vssa  50f
Cwire_ref9    ref9   vssa  50f
Cwire_ref10   ref10  vssa  50f
Cwire_ref11   ref11  vssa  50f
Cwire_ref12   ref12  vssa  50f
Cwire_ref13   ref13  vssa  50f
Cwire_ref14   ref14  vssa  50f
Cwire_ref15   ref15  vssa  50f

* Row junctions and ladder ends
Cwire_j1      j1     vssa  20f
Cwire_j2      j2     vssa  20f
Cwire_j3      j3     vssa  20f
Cwire_j4      j4     vssa  20f
Cwire_j5      j5     vssa  20f
Cwire_j6      j6     vssa  20f
Cwire_j7      j7     vssa  20f
Cwire_j8      j8     vssa  20f
Cwire_j9      j9     vssa  20f
Cwire_j10     j10    vssa  20f
Cwire_j11     j11    vssa  20f
Cwire_j12     j12    vssa  20f
Cwire_j13     j13    vssa  20f
Cwire_j14     j14    vssa  20f
Cwire_j15     j15    vssa  20f
Cwire_vrefp   vrefp  vssa  20f
Cwire_vrefn   vrefn  vssa  20f

.ends ladder
