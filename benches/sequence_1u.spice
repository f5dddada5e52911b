* SADIE two conversions at 1 uF with a 10 ms sleep between them
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies, clock, reset and two requests 10 ms apart after the first READY
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vclk clk 0 pulse(0 {vdd_dig} 5u 5n 5n 5u 10u)
vrst rst 0 pwl(0 0 2u 0 2.005u {vdd_dig})
vstart start 0 pwl(0 0 20u 0 20.005u {vdd_dig} 60u {vdd_dig} 60.005u 0
+ 18900u 0 18900.005u {vdd_dig} 18940u {vdd_dig} 18940.005u 0)

* +300 nA in the first conversion, -200 nA from the sleep between them on, kinetic cell
.param e=0 i=300n rct=1meg rw=10k drift=0
.include $ROOT/benches/cell_ic.spice
xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
* A 1 uF double layer drained for 10 ms needs 681 settling cycles to keep its recharge
* within 0.2 % of full scale (python3 -m sadie.settle_wait), so the logic is built with SETTLE = 681.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq_settle681.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} icell2=-200n tchange=9500u
+ cdl=1u code={trim_code}

.control
set num_threads=1
save v(clk_drv) v(ready) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear
tran 10n 27900u 0 1u
write sequence.raw
eprvcd xseq.dready xseq.d0 xseq.d1 xseq.d2 xseq.d3 xseq.d4 xseq.d5 xseq.d6 xseq.d7 xseq.d8 xseq.d9 xseq.d10 xseq.d11 xseq.d12 > count.vcd
.endc
.end
