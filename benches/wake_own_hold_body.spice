* Own-hold wake body: the front end with its cell, released where the part's own hold left it
* Needs .param e, i, rct, rw, drift, asleep and settle. With asleep = 0 the part is held awake to find
* its own offsets. With asleep = 1 it wakes at 10 ns, hold falls settle cycles later, as the sequencer's
* SETTLE does it, and the comparator is clocked after that.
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
