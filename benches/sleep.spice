* SADIE power-down current with the sequencer clock running
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* supplies, clock with 5 ns edges through 50 ohm, no request
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vclk clk_src 0 pulse(0 {vdd_dig} 5u 5n 5n 5u 10u)
rclk clk_src clk 50
cclk clk 0 2p
vrst rst 0 pwl(0 0 2u 0 2.005u {vdd_dig})
vstart start 0 0

xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e=0.5 icell=500n cdl=100n code={trim_code}

.control
set num_threads=1
save i(vdda)
option method=gear
tran 10n 150u 0 100n
write sleep.raw
.endc
.end
