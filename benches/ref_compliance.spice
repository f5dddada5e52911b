* Reference currents against the working-electrode voltage

.include $ROOT/benches/iref_source.spice
.include $ROOT/benches/trim_code.spice
.include $ROOT/spice/sadie_trim.spice
.include $ROOT/spice/sadie_refsw.spice

vsupply vdda 0 {vdd}
vbench vddb 0 {vdd}
* power up, run, steer by bit alone
vpd pd 0 0
vpdb pdb 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vbit bit 0 {vdd}
vbitb bitb 0 0

* committed trim code
bt0 t0 0 v = {vdd_dig * (trim_code - 2 * floor(trim_code / 2 + 0.01))}
bt1 t1 0 v = {vdd_dig * (floor(trim_code / 2 + 0.01) - 2 * floor(trim_code / 4 + 0.01))}
bt2 t2 0 v = {vdd_dig * (floor(trim_code / 4 + 0.01) - 2 * floor(trim_code / 8 + 0.01))}
bt3 t3 0 v = {vdd_dig * (floor(trim_code / 8 + 0.01) - 2 * floor(trim_code / 16 + 0.01))}
bt4 t4 0 v = {vdd_dig * floor(trim_code / 16 + 0.01)}

* we at the set voltages of E = -0.5, 0 and +0.5 V
vwe we 0 1.0

xsource vdda vddb iref iref_source
xbias vdda 0 pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias
xtrim vdda 0 iref t0 t1 t2 t3 t4 itrim ib_trim pd pdb sadie_trim
xref vdda 0 itrim we bit bitb hold holdb ib_ref pd pdb sadie_refsw

* load the amplifier bias outputs with their input diodes
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=0.91 l=4 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xload_ctia ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_01v8 w=0.59 l=4 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

.control
set num_threads=1

* source into we with bit high
dc vwe 0.75 1.25 0.25
let isrc = 1e9 * i(vwe)
let source_na = isrc[1]
let source_change_pct = 100 * abs(isrc[2] - isrc[1]) / abs(isrc[1])
echo "source_na = $&source_na"
echo "source_change_pct = $&source_change_pct"

* sink from we with bit low
let high = v(vdda)[0]
alter vbit dc = 0
alter vbitb dc = $&high
dc vwe 0.75 1.25 0.25
let isink = -1e9 * i(vwe)
let sink_na = isink[1]
let sink_change_pct = 100 * abs(isink[0] - isink[1]) / abs(isink[1])

echo "sink_na = $&sink_na"
echo "sink_change_pct = $&sink_change_pct"
.endc
.end
