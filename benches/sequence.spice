* SADIE second conversion, woken from the sleep after a first one
.include $ROOT/benches/randles.spice
.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_afe.spice

* The two conversions of a duty cycle run as two benches, because their 448 cycles took 1,176 s in
* one run with every core busy, twice the 10 minutes a run may take. The 200-cycle window and the
* sequencer's SETTLE floor of 13 leave nothing to shorten. This bench resumes the sleep that sequence_first ends 85 us into, with
* t = 0 at 2270 us of that run, and its START at 30 us gives the same 140 us of sleep as one run.
* The front end starts from its power-down operating point and the sequencer from reset, as at
* the end of a sleep, where START clears COUNT and READY.

* supplies, clock, reset and request
vdda vdda 0 {vdd}
vdd vdd 0 {vdd_dig}
vclk clk 0 pulse(0 {vdd_dig} 5u 5n 5n 5u 10u)
vrst rst 0 pwl(0 0 2u 0 2.005u {vdd_dig})
vstart start 0 pwl(0 0 30u 0 30.005u {vdd_dig} 70u {vdd_dig} 70.005u 0)

* -200 nA, kinetic cell where the first conversion and its sleep leave it
* The state is generated from sequence_first at tt (make sequence-state).
.param e=0 i=-200n
.include $ROOT/benches/sequence_state.spice
xseq clk rst start bit_out pd_drv hold_drv clk_drv ready seq_bench
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sadie_seq.vvp"]
xb vdda vdd pd_drv hold_drv clk_drv bit_out we re ce afe_bench e={e} icell={i} cdl=10n code={trim_code}

.control
set num_threads=1
* Restore ngspice's default trtol of 7, which it drops to 1 for the whole circuit once any
* XSPICE device is present. The sequencer's bridges alone would halve every time step.
set xtrtol=7
save v(clk_drv) v(ready) i(v.xb.xcell.vfar) i(v.xb.vwe)
option method=gear
tran 10n 2220u 0 1u
write sequence.raw
eprvcd xseq.dready xseq.d0 xseq.d1 xseq.d2 xseq.d3 xseq.d4 xseq.d5 xseq.d6 xseq.d7 xseq.d8 xseq.d9 xseq.d10 xseq.d11 xseq.d12 > count.vcd
.endc
.end
