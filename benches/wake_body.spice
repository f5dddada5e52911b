* Wake-up bench body: the front end asleep with its cell, released at 10 ns
* The cell's initial state puts the double layer at the set potential, and the front end starts from its
* power-down operating point, so the release finds the double layer where the specification states it.
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}

* release at 10 ns, hold falls 13 cycles later as the sequencer does it at its SETTLE floor, comparator
* clocked after that
vclkref clk_ref 0 pulse(0 {vdd_dig} 10n 5n 5n 5u 10u)
vpd pd_drv 0 pwl(0 {vdd_dig} 10n {vdd_dig} 15n 0)
vhold hold_drv 0 pwl(0 {vdd_dig} 130.01u {vdd_dig} 130.015u 0)
vclk clk_drv 0 pulse(0 {vdd_dig} 140.01u 5n 5n 5u 10u)
vset eset 0 {e}

xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl={cell_cdl} code={trim_code}

* cell at its steady state
.include $ROOT/benches/cell_ic.spice

.control
set num_threads=1
save v(we) v(re) v(clk_ref) v(pd_drv) v(hold_drv) v(eset) i(v.xb.xcell.vfar) i(v.xb.vwe) v(ce)
option method=gear
tran 10n 550.01u 0 100n
write wake.raw
.endc
