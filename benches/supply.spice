* SADIE supply current while converting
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

xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench
+ e={icell > 0 ? 0.5 : -0.5} icell={icell} cdl=100n code={trim_code}

.control
set num_threads=1
save v(clk_drv) i(vdda)
option method=gear
tran 10n 275u 0 100n
write supply.raw
.endc
.end
