* SADIE first conversion and the sleep after it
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

* +300 nA in the conversion, -200 nA from 2240 us in the sleep, kinetic cell
* The run stops 85 us into the sleep, at the state that the sequence bench starts from. The post
* script prints that state as an .ic line, which make sequence-state writes to sequence_state.spice.
.param e=0 i=300n rct=1meg rw=10k drift=0
.include $ROOT/benches/cell_ic.spice
xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} icell2=-200n tchange=2240u
+ cdl=10n code={trim_code}

.control
set num_threads=1
* Set trtol through xtrtol, because ngspice drops it to 1 for the whole circuit once any XSPICE
* device is present. 20 as in density: against 7 it left every count and density error of this
* bench unchanged at the three corners and cut about a quarter of the run time.
set xtrtol=20
save v(clk_drv) v(ready) i(v.xb.xcell.vfar) i(v.xb.vwe) v(we) v(re) v(xb.xcell.dl) v(xb.xcell.w0) v(xb.xcell.w1) v(xb.xcell.w2) v(xb.xcell.w3) v(xb.xcell.w4) v(xb.xcell.wr)
option method=gear
tran 10n 2270u 0 1u
write sequence_first.raw
eprvcd xseq.dready xseq.d0 xseq.d1 xseq.d2 xseq.d3 xseq.d4 xseq.d5 xseq.d6 xseq.d7 xseq.d8 xseq.d9 xseq.d10 xseq.d11 xseq.d12 > count.vcd
.endc
.end
