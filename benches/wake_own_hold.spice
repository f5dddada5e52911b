* SADIE wake-up with the cell where the part's own hold leaves it
* With asleep = 0 the part is held awake to find its own offsets. With asleep = 1 it wakes at 10 ns, hold
* falls settle cycles later, as the sequencer's SETTLE does it, and the comparator is clocked after that.
* The wake_hot bench sets settle through its row.
.param e=0.5 i=500n rct=1meg rw=10k drift=0 asleep=0 settle=13 cdl=1u
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

vclkref clk_ref 0 pulse(0 {vdd_dig} 10n 5n 5n 5u 10u)
vpd pd_drv 0 pwl(0 {vdd_dig * asleep} 10n {vdd_dig * asleep} 15n 0)
vhold hold_drv 0 pwl(0 {vdd_dig} {settle * 10u + 10n} {vdd_dig} {settle * 10u + 15n} {vdd_dig * (1 - asleep)})
vclk clk_drv 0 pulse(0 {vdd_dig * asleep} {settle * 10u + 10.01u} 5n 5n 5u 10u)
vset eset 0 {e}

* The offsets are found with a 10 nF cell and read after 150 us, because a sample whose
* operating point needs gmin or source stepping takes up to 100 us to settle in hold.
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl={asleep > 0.5 ? cdl : 10n}
+ code={trim_code}
.include $ROOT/benches/cell_ic.spice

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
