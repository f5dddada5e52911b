* SADIE whole macro, one conversion from sleep
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies, clock, reset and request
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vclk clk 0 pulse(0 {vdd_dig} 5u 5n 5n 5u 10u)
vrst rst 0 pwl(0 0 2u 0 2.005u {vdd_dig})
vstart start 0 pwl(0 0 20u 0 20.005u {vdd_dig} 60u {vdd_dig} 60.005u 0)

* sequencer and front end, 1 uF and +400 nA at +0.5 V, kinetic cell at its steady state
.param e=0.5 i=400n rct=1meg rw=10k drift=0
.include $ROOT/benches/cell_ic.spice
xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
* A 1 uF double layer drained by 45 us of sleep needs 118 settling cycles to keep its
* recharge within 0.2 % of full scale (python3 -m sadie.settle_wait), so the logic is built
* with SETTLE = 118.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq_settle118.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl=1u code={trim_code}

.control
set num_threads=1
* Set trtol through xtrtol, because ngspice drops it to 1 for the whole circuit once any XSPICE
* device is present. 20 as in density: against 7 it left every count and density error of this
* bench unchanged at the three corners and cut about a quarter of the run time.
set xtrtol=20
save v(clk_drv) v(ready) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear
tran 10n 3320u 0 1u
write system.raw
eprvcd xseq.dready xseq.d0 xseq.d1 xseq.d2 xseq.d3 xseq.d4 xseq.d5 xseq.d6 xseq.d7 xseq.d8 xseq.d9 xseq.d10 xseq.d11 xseq.d12 > count.vcd
.endc
.end
