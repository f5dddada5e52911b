* SADIE wake-up with the cell where the part's own hold leaves it
.param e=0.5 i=500n rct=1meg rw=10k drift=0 asleep=0 settle=12
.include $ROOT/benches/wake_own_hold_body.spice

.control
set num_threads=1
save v(we) v(re) v(xb.vwes) v(xb.vres) v(clk_ref) v(pd_drv) v(hold_drv) v(eset) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear

* find where this part holds each electrode
tran 0.2u 200u
meas tran we_avg avg v(we) from=150u to=200u
meas tran re_avg avg v(re) from=150u to=200u
meas tran vwes_avg avg v(xb.vwes) from=150u to=200u
meas tran vres_avg avg v(xb.vres) from=150u to=200u
let we_offset = we_avg - vwes_avg
let re_offset = re_avg - vres_avg
let ctia_vos_mv = 1e3 * we_offset
let ca_vos_mv = 1e3 * re_offset
echo "ctia_vos_mv = $&ctia_vos_mv"
echo "ca_vos_mv = $&ca_vos_mv"

* start the sleeping cell there and wake the part
* A reset re-loads the circuit and drops its saves and options, so both are given again.
alterparam we_shift = $&we_offset
alterparam re_shift = $&re_offset
alterparam asleep = 1
reset
save v(we) v(re) v(clk_ref) v(pd_drv) v(hold_drv) v(eset) i(v.xb.xcell.vfar) i(v.xb.vwe) v(ce)
option method=gear
tran 10n 550.01u 0 100n
write wake.raw
.endc
.end
