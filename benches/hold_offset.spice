* SADIE cell potential offset in hold
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* awake and held, comparator clock stopped as the sequencer leaves it in hold
vpd pd_drv 0 0
vhold hold_drv 0 {vdd_dig}
vclk clk_drv 0 0

* cell at E = 0 with no faradaic current
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e=0 icell=0 cdl=10n code={trim_code}

.control
set num_threads=1
save v(we) v(re) v(xb.vwes) v(xb.vres)
option method=gear

* Read the offsets after 150 us of transient, because a failed operating point silently
* becomes a transient one, and such a sample takes up to 100 us to settle in hold.
tran 1u 200u
meas tran we_avg avg v(we) from=150u to=200u
meas tran re_avg avg v(re) from=150u to=200u
meas tran vwes_avg avg v(xb.vwes) from=150u to=200u
meas tran vres_avg avg v(xb.vres) from=150u to=200u
let ctia_vos_mv = 1e3 * (we_avg - vwes_avg)
let ca_vos_mv = 1e3 * (re_avg - vres_avg)
let e_offset_mv = ctia_vos_mv - ca_vos_mv
echo "ctia_vos_mv = $&ctia_vos_mv"
echo "ca_vos_mv = $&ca_vos_mv"
echo "e_offset_mv = $&e_offset_mv"
.endc
.end
