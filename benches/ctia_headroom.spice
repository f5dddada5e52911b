* CTIA headroom over the VWES range
.include $ROOT/spice/sadie_ctia_amp.spice
.param vwes=1.0

* supplies, bias and power-down levels
vdda vdda 0 {vdd}
iib vdda ib 250n
vpd pd 0 0
vpdb pdb 0 {vdd}

* set voltage through its source impedance
vwes_src wes_src 0 {vwes}
rwes wes_src vwes 1k

* amplifier
xamp vdda 0 vwes we out ib pd pdb starting sadie_ctia_amp

* DC feedback with the output parked at the edge of its range
* The output sits 0.3 V beyond VWES at either end of the sweep (0.45 V at 0.75 V, 1.55 V at 1.25 V) and carries
* the cell current plus one reference packet, 1.1 uA, as it does while integrating at E = +/-0.5 V.
vshift out fb {1.2 * (vwes - 1.0)}
lfb fb we 1e12
iload out 0 {4.4u * (vwes - 1.0)}
cout out 0 0.6p

* open-loop gain probe
vtest test 0 dc 0 ac 1
ctest test we 1

.control
set num_threads=1
set pair_worst = 1000
set tail_worst = 1000
set gain_worst = 1000
set pair_at = none
set gain_at = none

* sweep VWES, one operating point and one low-frequency gain each
foreach setting 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25
  alterparam vwes = $setting
  reset
  op
  let margin_n = v(xamp.foldl) - v(xamp.tail) - @m.xamp.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_p = v(xamp.foldr) - v(xamp.tail) - @m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = margin_n
  if margin_p < margin_n
    let margin = margin_p
  end
  let tail_margin = v(xamp.tail) - @m.xamp.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
  let out_level = v(out)
  let we_error = v(we) - v(vwes)
  if margin < $pair_worst
    set pair_worst = "$&margin"
    set pair_at = $setting
  end
  if tail_margin < $tail_worst
    set tail_worst = "$&tail_margin"
  end
  echo "vwes $setting V: out $&out_level V, WE error $&we_error V, pair margin $&margin V, tail margin $&tail_margin V"
  ac lin 1 10m 10m
  let gain = db(v(out) / v(we))
  if gain < $gain_worst
    set gain_worst = "$&gain"
    set gain_at = $setting
  end
  echo "vwes $setting V: open-loop gain $&gain dB"
end

* report the worst points
echo "worst pair margin at vwes $pair_at V, lowest gain at vwes $gain_at V"
let pair_margin_mv = 1e3 * $pair_worst
let tail_margin_mv = 1e3 * $tail_worst
let gain_db = $gain_worst
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "gain_db = $&gain_db"
.endc
.end
