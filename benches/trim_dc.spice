* Reference currents into we at every trim code

.include $ROOT/benches/iref_source.spice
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

* decode the trim code from one swept source
vcode code 0 0
bt0 t0 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2 + 0.01))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bt3 t3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bt4 t4 0 v = {vdd} * floor(v(code) / 16 + 0.01)

* hold we at 1.0 V
vwe we 0 1.0

xsource vdda vddb iref_pin iref_source
viref iref_pin iref 0
xbias vdda 0 pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias
xtrim vdda 0 iref t0 t1 t2 t3 t4 itrim ib_trim pd pdb sadie_trim
xref vdda 0 itrim we bit bitb hold holdb ib_ref pd pdb sadie_refsw

* load the amplifier bias outputs with their input diodes
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=0.91 l=4 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xload_ctia ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_01v8 w=0.59 l=4 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* Go straight to gmin stepping, because every sweep point fails its direct Newton solve
* and falls back to a full operating point.
.option noopiter

.control
set num_threads=1

* sweep the source into we with bit high
dc vcode 0 31 1
let iref_na = 1e9 * i(viref)[16]
echo "iref_na = $&iref_na"
let isrc = 1e9 * i(vwe)
let index = 0
repeat 32
  let value = isrc[index]
  echo "isrc_$&index = $&value"
  let index = index + 1
end

* sweep the sink from we with bit low
let high = v(vdda)[0]
alter vbit dc = 0
alter vbitb dc = $&high
dc vcode 0 31 1
let isink = -1e9 * i(vwe)
let index = 0
repeat 32
  let value = isink[index]
  echo "isink_$&index = $&value"
  let index = index + 1
end
.endc
.end
