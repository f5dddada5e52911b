* SADIE one conversion from sleep with a 10 nF cell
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

* sequencer at its default SETTLE, +400 nA at +0.5 V, kinetic cell at its steady state
.param e=0.5 i=400n rct=1meg rw=10k drift=0
.include $ROOT/benches/cell_ic.spice
xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl=10n code={trim_code}

.control
set num_threads=1
save v(clk_drv) v(ready) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear

* report progress every tenth of the record
let tstop = 2300u
let step = 1
let mark = tstop / 10
stop when time > $&mark
tran 10n 2300u 0 1u
repeat 9
  let percent = 10 * step
  let simulated = 1e6 * mark
  echo "progress $&percent % ($&simulated us of 2300 us simulated)"
  let step = step + 1
  let mark = step * tstop / 10
  delete all
  stop when time > $&mark
  resume
end
write conversion.raw
eprvcd xseq.dready xseq.d0 xseq.d1 xseq.d2 xseq.d3 xseq.d4 xseq.d5 xseq.d6 xseq.d7 xseq.d8 xseq.d9 xseq.d10 xseq.d11 xseq.d12 > count.vcd
.endc
.end
