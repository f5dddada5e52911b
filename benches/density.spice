* SADIE ones density over 200 cycles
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

* anodic current at +0.5 V and cathodic at -0.5 V, where the reference has the least headroom
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench
+ e={iin > 0 ? 0.5 : (iin < 0 ? -0.5 : 0)} icell={iin} cdl=100n code={trim_code}

.control
set num_threads=1
save v(clk_drv) v(bit_out) i(v.xb.xcell.vfar) i(v.xb.vwe) v(xb.iref) i(v.xb.viref)
* trtol=20 takes a third fewer time points and moved no count at any corner or current
option method=gear trtol=20
tran 10n 2175u 0 1u
write density.raw
.endc
.end
