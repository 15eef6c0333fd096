* ----------------------------------------------------------------------
* ladder.spice    256-unit reference ladder in 16 rows
* ----------------------------------------------------------------------

.subckt ladder vssa vrefp vrefn rowsel0 rowsel1 rowsel2 rowsel3 rowsel4 rowsel5 rowsel6 rowsel7 rowsel8 rowsel9 rowsel10 rowsel11 rowsel12 rowsel13 rowsel14 rowsel15 allow
+ ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15

* ----------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------

* Row r spans junctions r and r+1, and its coarse switch drives ref(r+1).
* Row 15 has no coarse line, so its allow gate is held off. Odd rows are
* drawn flipped, so tap k of an odd row sits under line 16-k and its
* ports meet the lines in reverse order.
Xrow0   vssa vrefn j1 rowsel0 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref1
+        ladder_row
Xrow1   vssa j1 j2 rowsel1 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref2
+        ladder_row
Xrow2   vssa j2 j3 rowsel2 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref3
+        ladder_row
Xrow3   vssa j3 j4 rowsel3 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref4
+        ladder_row
Xrow4   vssa j4 j5 rowsel4 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref5
+        ladder_row
Xrow5   vssa j5 j6 rowsel5 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref6
+        ladder_row
Xrow6   vssa j6 j7 rowsel6 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref7
+        ladder_row
Xrow7   vssa j7 j8 rowsel7 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref8
+        ladder_row
Xrow8   vssa j8 j9 rowsel8 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref9
+        ladder_row
Xrow9   vssa j9 j10 rowsel9 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref10
+        ladder_row
Xrow10  vssa j10 j11 rowsel10 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref11
+        ladder_row
Xrow11  vssa j11 j12 rowsel11 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref12
+        ladder_row
Xrow12  vssa j12 j13 rowsel12 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref13
+        ladder_row
Xrow13  vssa j13 j14 rowsel13 allow
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref14
+        ladder_row
Xrow14  vssa j14 j15 rowsel14 allow
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 ref15
+        ladder_row
Xrow15  vssa j15 vrefp rowsel15 vssa
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1 coarse15
+        ladder_row

* Dummy rows at both sides, each flipped opposite to its neighbour and
* with both ends on that side's reference, so that no current flows
Xdummy_left  vssa vrefn vrefn vssa vssa
+        ref15 ref14 ref13 ref12 ref11 ref10 ref9 ref8 ref7 ref6 ref5 ref4 ref3 ref2 ref1
+        dummy_left_coarse ladder_row
Xdummy_right vssa vrefp vrefp vssa vssa
+        ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
+        dummy_right_coarse ladder_row

.ends ladder
