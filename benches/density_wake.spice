* SADIE ones density over 200 cycles counted from power-down release
* The cell starts at its steady state with the front end asleep. pd falls at 10 ns and hold 13 cycles
* later, as the sequencer does it at its SETTLE floor of 13, so the count carries the charge that the wake
* moved.
.param e=0 i=0 rct=1meg rw=10k drift=0 cell_cdl=150n
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* release at 10 ns, hold falls 13 cycles later, comparator clocked after that
vpd pd_drv 0 pwl(0 {vdd_dig} 10n {vdd_dig} 15n 0)
vhold hold_drv 0 pwl(0 {vdd_dig} 130.01u {vdd_dig} 130.015u 0)
vclk clk_drv 0 pulse(0 {vdd_dig} 140.01u 5n 5n 5u 10u)

xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl={cell_cdl} code={trim_code}

* cell at its steady state
.include $ROOT/benches/cell_ic.spice

.control
set num_threads=1
save v(clk_drv) v(bit_out) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear trtol=20
tran 10n 2155u 0 1u
write density_wake.raw
.endc
.end
