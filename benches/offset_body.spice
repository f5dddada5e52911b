* Core alone at zero input with a known current step
.include $ROOT/spice/sadie_core.spice
.include $ROOT/benches/iref_source.spice

* power up with VWES at zero potential
vsupply vdda 0 {vdd}
vbench vddb 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vset vwes 0 1.0

* leave the trim at mid code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* release hold at 5 us
vhold hold 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vholdb holdb 0 pwl(0 0 5u 0 5.005u {vdd})

* alternate bit as at zero input, 50 ns after each 10 us edge
vbit bit_drive 0 pulse(0 {vdd} 10.05u 5n 5n 9.995u 20u)
vbitb bitb_drive 0 pulse({vdd} 0 10.05u 5n 5n 9.995u 20u)
rbit bit_drive bit 1k
rbitb bitb_drive bitb 1k

* feed the bias currents and the bench reference
ictia vdda ib_ctia 250n
itrim vdda ib_trim 250n
iref_bias vdda ib_ref 250n
xsource vdda vddb iref iref_source

* inject a known current into we to measure Cint
iknown 0 we pwl(0 0 {known_on} 0 {known_on + 100n} 10n {known_off} 10n {known_off + 100n} 0)

xcore vdda 0 we vwes out iref t0 t1 t2 t3 t4 bit bitb hold holdb pd pdb ib_ctia ib_trim ib_ref starting sadie_core
