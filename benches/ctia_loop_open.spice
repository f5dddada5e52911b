* CTIA loop gain with the working electrode open, as before an electrode is connected
* With a cell on WE the loop gain stays low, so a compensation error hardly shows there. Here WE carries
* only Cint, the hold switch, the parked reference pair and its wire, and the loop gain is the amplifier's
* own. Hold and integrate modes at VWES = 0.75, 1.0 and 1.25 V, the ends and middle of the set range.
.control
set sweep = vwes
set cases = ( "0.75" "1.0" "1.25" )
.endc
.include $ROOT/benches/ctia_loop_body.spice

* No cell: the control amplifier follows VRES through a resistor of R_CE's value from CE to RE, so it
* stays out of its rails and shares only the bias block with the CTIA.
rfollow ce re 2k
.end
