* Cell started at its steady state for the stated current
* The double layer holds the set potential e and the ladder carries i, so the faradaic
* current is the stated one from the first instant even while the electrodes float.
* Needs .param e, i, rct, rw and drift, a shift of the whole cell, with the cell at xb.xcell
* and its electrodes on we and re.
* we_shift moves WE alone and re_shift the solution side with the ladder, so that a bench can
* start the cell where a part's own offsets hold it. The ladder moves with the double layer's
* far plate, because the formal-potential source fixes the voltage between them, and Rct takes
* the difference (2 nA for 2 mV in the kinetic cell).
.param we_shift=0 re_shift=0
.ic v(we)={1.0 + e/2 + drift + we_shift} v(re)={1.0 - e/2 + drift + re_shift}
+ v(xb.xcell.dl)={1.0 - e/2 + i*1k + drift + re_shift}
+ v(xb.xcell.w0)={1.0 + e/2 - i*rct + drift + re_shift} v(xb.xcell.w1)={1.0 + e/2 - i*rct - i*rw/5 + drift + re_shift}
+ v(xb.xcell.w2)={1.0 + e/2 - i*rct - 2*i*rw/5 + drift + re_shift} v(xb.xcell.w3)={1.0 + e/2 - i*rct - 3*i*rw/5 + drift + re_shift}
+ v(xb.xcell.w4)={1.0 + e/2 - i*rct - 4*i*rw/5 + drift + re_shift} v(xb.xcell.wr)={1.0 + e/2 - i*rct - i*rw + drift + re_shift}
