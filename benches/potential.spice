* SADIE cell potential while converting
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* settled in hold, converting from 5 us
vpd pd_drv 0 0
vhold hold_drv 0 pwl(0 {vdd_dig} 5u {vdd_dig} 5.005u 0)
vclk clk_drv 0 pulse(0 {vdd_dig} 15u 5n 5n 5u 10u)
vset eset 0 {vcell}

* the smallest double layer gives the largest ripple on E
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={vcell} icell={icell} cdl=10n code={trim_code}

.control
set num_threads=1
save v(we) v(re) v(clk_drv) v(eset) v(xb.xafe.integ) v(xb.vwes)
option method=gear
tran 10n 475u 0 250n
write potential.raw
.endc
.end
