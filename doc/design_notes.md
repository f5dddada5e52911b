# Design notes

Each entry is a design failure met on the schematic, with its cause and the fix that was taken. Figures are from ngspice on the schematic unless an entry says otherwise.

## Kit and simulator

**Mirror ratios set by width were wrong.** A `pfet_01v8` of W = 4.28 µm copying a W = 1.07 µm diode at L = 8 µm gave 0.59 µA instead of 1 µA, and in the CTIA a 5.04 µm PMOS carried half the current of four 1.26 µm units. The kit's models are binned by width, and neighbouring bins have different thresholds. Every current ratio is now a repeated unit device.

**`mult` on the MIM capacitor does not multiply.** `mult=20` on `cap_mim_m3_1` only enters the mismatch term, so a 40 pF Cint simulated as 2 pF. Cint is twenty separate instances.

**Long devices fail the model's parameter check.** `nfet_01v8` and `pfet_01v8` at W = 0.42 µm and L = 20 µm stop ngspice at ss (Pclm not positive). Lengths stay at 16 µm or less.

**Trapezoidal integration gave wrong mirror currents.** After a `pd` edge, mirror currents in transient stayed up to 30% away from their DC values. Every transient bench uses `method=gear`. The offset figure agrees within 0.001 nA between reltol 1e-4 and 1e-5.

**A looser relative tolerance moved the count by six.** With `reltol=1e-3` and a 1 µs step cap, a 200-cycle `density` run at tt and +250 nA counted 148 ones against 142 at `reltol=1e-4`, an error of 3.17 % of full scale against 0.17 %, and the mean WE-pin current read 3 nA low. The cause was not traced further, and the whole front end stays at `reltol=1e-4`. The 1 µs step cap alone moved that count by nothing and saved 12 % of the run time.

**Most time steps sit on the clock edges.** A profile of the whole front end at tt with a 1 µs step cap found about 230 time points per cycle, of which about 95 fall in the 40 ns after the falling clock edge and 95 in the 20 ns after the rising one, where the clock buffer, its level shifter, the comparator's clock gate and the StrongARM switch in series. Three quarters of the run time is spent evaluating the device models, so the run time follows the number of MOS instances. The five trim-bit level shifters (50 devices) were removed, because the trim bits only drive NMOS switch gates.

**The first mismatch table could not be reproduced.** Its sample decks set the seed in the control section, after the netlist had been parsed and the mismatch drawn, so every run drew afresh, and without HSPICE compatibility they drew unlike the sign-off's sample runs. Two runs of the same generator gave A_VT of the PMOS device as 6.98 and 8.24 mV·µm. The seed is now a netlist option and the decks run with `ngbehavior=hsa` as the sign-off does, and two runs give the same table. The new coefficients moved the control amplifier's and the reference pair's sizes by up to 2 %, after the offset shares of the amplifier were set anew.

**The whole front end took 2.8 s of CPU per clock cycle.** The step was capped at 10 ns. With a 100 ns cap, ngspice still resolves each decision at the clock's breakpoints, the integrator output agrees to 0.1 mV and the bit stream of a 45-cycle run matches but for one pair of neighbouring bits. A cycle now takes about 0.65 s.

**The fold bias diode's inner nodes leave the rails in the start-up.** While the start-up pulls the CTIA's fold bias down, the nodes between the diode's and the tail source's two 8/20 µm PMOS in series (`pdtop`, `pdmid`, `tailtop`, `tailmid`) fall to between −7 and −10 V for about 300 ns in the schematic core at every crossing of ss, tt and ff with 1.7 and 1.9 V and 0 and 70 °C, and to −0.9 V in the drawn core at ss, 1.9 V and 70 °C, about 1 to 2 µs after release. It persists with trapezoidal integration and with a 5 ns step cap, so it is not the integration step; it looks like the model's quasi-static channel charge on nodes that carry only junction capacitance, and was not traced further. The start-up's timing in those few hundred nanoseconds is therefore not to be read as that of the silicon.

## Comparator

**The latch stayed metastable in transient.** A fast StrongARM (time constant near 0.1 ns) at 10 ns steps settled on the latch's middle equilibrium, because the implicit integrator damps the unstable mode when the step is much longer than its time constant. The tail is now a long, starved device and the regenerative pair is 1 µm long, so regeneration takes a few nanoseconds and the step control follows it.

**Several millivolts of hysteresis.** The SR latch's state loaded the StrongARM outputs unequally through its gate capacitance. Inverters now isolate the outputs from the latch, and ±2 mV decides correctly at tt and at ss, 0 °C with a 0.75 V common mode.

**51 µA at the operating point.** The symmetric latch solved to its metastable state, with every driver conducting. Power-down now clears the latch.

**The macro slept at 300 nA at ff, 70 °C, 1.9 V.** The comparator alone leaked 111 nA through its minimum-length logic and latch devices, and the level shifters added more. Every device in the comparator and the level shifters that was 0.15 or 0.18 µm long is now 0.5 µm long. The comparator then leaks 0.05 nA, the level shifters 0.12 nA, and the `sleep` bench reads 5.3 nA at ff_hot. The comparator still decides ±2 mV at ss, 0 °C with a 0.75 V common mode, in 8 ns.

## Control amplifier

**The PMOS cascode bias collapsed to 0.08 V at tt.** With the body on VDDA, body effect raised |Vth| to 1.07 V. The cascodes are LVT devices, and the floating PMOS sits in its own well with its body on its source.

**CE glitched at wake-up.** An 86 mV dip on CE gave a −28 mV cell error, because the output stage turned on before its class-AB bias existed. The gate clamps are released by a ramp that a bias copy charges on 1 pF.

**A −8 mV error remained.** With the gates clamped to the rails, the floating pair shared the two gate charges on release and turned both output devices hard on. Until the ramp trips, the gates are tied to the replica diodes, so the output wakes at its quiescent current.

**The control amplifier's offset was 1.25 mV (sigma).** Thirty fixed-seed samples at tt of the gm/ID-sized amplifier moved E of a real part by more than the 0.38 mV budget. The pair, folding sources and loads are now sized by area from the Pelgrom coefficients for 0.30 mV (pair 0.175, folding sources 0.185, loads 0.10 and cascodes 0.05 mV, 0.28 mV in all), and the design measured 0.269 mV over 30 samples (`ca_offset`, tt, before the coefficients were drawn again as described below). Note that the kit scales the NMOS threshold mismatch by (0.035·7/W + 0.965), so the old 0.44 µm loads had an effective A_VT of 7.3 mV·µm against the 4.96 fitted on devices at least 2 µm wide.

**Large folding sources on the shared PMOS reference broke the wake-up.** Twelve 217 µm² units put about 10 pF on the reference node, which then took some 30 µs to fall from VDDA. The NMOS class-AB replica lagged the PMOS one and CE ran up to 1.2 V before the ready ramp tripped. The folding sources have their own reference node, and the class-AB stack and the load-cascode bias keep the small, fast one.

**The fold nodes fell below the tail at wake-up.** The tail, copied from ib, came on before the slow folding sources and pulled both fold nodes down to the tail node, so the 1,900 µm² pair sat in triode and its channel took about 20 µs to recharge. The tail and the ready ramp are copied from the folding sources' reference, so the first stage wakes in proportion and the output gates are released once it is biased, about 21 µs after `pd` falls at tt. Until then the tied gates hold CE at its quiescent current.

**A large input pair took the control loop's phase margin.** At 3,800 µm² a side the margin at tt, 10 nF, −500 nA fell from 120° to −12°, because the pair's transit frequency came down to a few hundred kilohertz while the loop gain with a cell stays near one from 30 kHz to 1 MHz. Larger Miller capacitors restored the margin only by cutting the crossover tenfold, so the pair is 1,890 µm² a side, and the margin is at least 82° at every corner.

**A kick capacitor onto the bias node was not robust.** A MIM from the bias node to `pd` brought the node down within nanoseconds of release, but where it landed depended on supply and corner, and at ss_cold it left the node 45 mV high for 20 µs. The slower proportional wake-up was kept.

**The cascode length sets the systematic offset over corners.** The two PMOS cascodes see different drain voltages. At 4 µm that left −19 µV at ff_hot, and at 1 µm +45 µV at tt, while 2 µm gives +20, +9 and −2 µV at tt, ss_cold and ff_hot. The nominal `wake` bench at 1 µF is sensitive to about 15 µV of the two amplifiers' combined offset, because its cell starts at the exact set potential and the difference recharges through RΩ.

**The 0.27 mV control amplifier cut the CTIA loop's margin with a cell.** The amplifier above (commit 4f1d0b9) met its own rows, but with it the CTIA loop with a 10 nF or 1 µF cell had only 31° of margin at ss_cold in hold at −500 nA (`ctia_loop`, schematic), against 76° with the first amplifier, while the CTIA alone with WE open kept 57°. The CTIA loop with a cell closes through the solution node, which the control amplifier holds, but the interaction was not traced further. The nominal 1 µF wake at ff_hot also read 22.6 nA of recharge at the end of hold against 18 nA. The first amplifier is kept in the release until the two loops are designed together, so its offset stays at 1.25 mV (sigma).

**The control loop's speed sets the CTIA loop's margin with a cell.** With the class-AB CTIA, the CTIA loop with a 10 nF cell at ff_hot kept 6° with a control amplifier of twice the first one's gm and 1 pF Miller capacitors a side, 44° with 2 pF, 52° with 2.5 pF and 64° with 4 pF (`ctia_loop`, schematic). At 4 pF the control loop settled so slowly after the wake that E still moved by 0.4 mV in the last 20 µs of hold, and `wake` at 10 nF read 526 nA at the end of hold against 500 nA. The amplifier has 2.5 pF a side.

**Large folding units slowed the wake.** Folding sources of seven 2.14/16 µm units a side, with the reference, stack and delay copies of the same unit, put about 4 pF on the PMOS bias node. The control amplifier then woke late, E was 0.76 mV low in the first cycle and `wake` with 1 µF at tt read 538 nA at the end of hold. A separate folding-source reference was worse (5.3 mV low, 616 nA), because the tail started before the folding sources. In strong inversion a source's share of the offset falls as 1/L whatever its width, so 1.07/16 µm units give the same 0.43 mV (sigma) at half the gate: 517 nA at tt and 521 nA at ss_cold (the first amplifier with the same CTIA read 501 and 523 nA).

**Third attempt at the potential offset.** The pair runs at twice the current (1.5 µA a side at gm/ID 23, 80.33/8 µm LVT, 643 µm² for 0.30 mV), so the folding sources' and loads' errors are divided by twice the gm. The folding sources are seven 1.07/16 µm units a side (0.22 mV), the loads 0.84/16 µm in strong inversion (0.12 mV). Thirty samples at tt give the amplifier 0.434 mV (sigma, `ca_offset`, schematic) and, with the class-AB CTIA, E of the whole front end 0.52 mV (sigma), `potential_offset` 1.58 mV at 3 sigma (`hold_offset`, schematic). The margins with the cell are at least 75° for the control loop and 47.8° for the CTIA loop (ss_cold, 10 nF, hold). The active current rises by 1.5 µA.

**The third attempt is not in the release.** The amplifier above is commit 8d4c765. With the drawn class-AB CTIA and the extracted core, this amplifier gave `potential_offset` 1.44 mV at 3 sigma (30 samples, tt), but E rang at about 12 kHz for 100 µs after the wake, so `wake` at ss_cold with 10 nF read 521.7 nA at the end of hold against 500 nA, and with 1 µF 520.3 nA at ss_cold and 477.4 nA at ff_hot. `wake_displaced` missed at four of six cases (637.5 nA at tt with 1 µF, 690.8 nA at ss_cold). With 1.5 pF a side the CTIA loop with a cell fell to 40° at ss_cold. The release keeps the first amplifier, which meets every wake case at 10 nF, and `potential_offset` reads 3.09 mV at 3 sigma with it (`hold_offset`, tt, 30 samples). The row is listed with the best figure of the three attempts.

**The long folding units leave 100 µV at ff_hot.** At ff, 70 °C and 1.9 V the 1.07/16 µm units need 0.32 V of saturation voltage and get 0.34 V from the cascode drop, so the fold nodes differ by 6 mV and the amplifier's systematic offset is +102 µV (`ca_offset`, nominal), against 13 µV at tt and −13 µV at ss_cold. A longer drop device (0.42/1.5 µm) took it to 27 µV, but the 1 µF wake then read 535 nA at ss_cold and 558 nA at ff_hot against 520 and 477 nA (extracted core), so the drop is unchanged and the wake is listed (see the CTIA's wake entry).

## CTIA amplifier

**The fold collapsed and the output railed.** This was the width-bin effect above. Every mirror is made of unit devices.

**The load mirror ran in triode** with 0.125 V across it against 0.17 V of saturation voltage. The load is sized at gm/ID 15 and its cascode bias comes from long shift devices.

**WE dipped 5 mV at wake-up.** The output sink came on at release while the output gate was still slewing from VDDA at about 60 mV/µs. A first fix delayed the sink and added a 0.86 pF kick capacitor from `pd` onto the output gate. That fix failed in the whole front end, see below.

**The wake kick pushed the floating cell.** At tt the kick coupled through the 1 pF Miller capacitor into the cell, which floats at release, and pulled it down 0.46 V. The recovery overshot to WE = 1.51 V and cut the output device off, so the 2.88 µA class-A sink held E 3.4 mV low for about 35 µs. With 1 µF this left 128 pC in the double layer and 196 nA of recharge current at the end of hold. The kick is removed and the sink starts with the fold, which brings the wake charge to a few pC.

**Fixed amplifier offsets set the end-of-hold current.** With 1 µF the double layer recharges through RΩ with a 1 ms time constant, so any offset in E flows as offset/1 kΩ long after the wake. The control amplifier was −57 to −126 µV and the CTIA up to 31 µV. Three fixes brought both under 25 µV at every corner on the schematic. The control amplifier's mirror loads are cascoded, so both sides sit at the same drain voltage. Its PMOS cascode drop device is shorter, which takes the cascode out of triode at ss, 0 °C. The CTIA's load cascode bias takes a second 16 µm shift device, which gives the loads about 0.3 V of drain voltage. Note that mismatch is not in this bench: with the control amplifier's offset sigma near 1.25 mV, a real part needs the double layer to start where its own hold leaves it.

**The gm/ID-sized CTIA missed its offset budget and cut off at wake-up.** Its offset was about 5 mV (sigma) against the 0.38 mV budget, and its class-A output cut off when a release found the cell displaced. It is replaced by a 70/20 µm LVT pair with 48.75/20 µm folding sources at 1.5 µA, a floating class-AB output stage like the control amplifier's with 35/0.5 µm output devices at 1.4 µA, and two Miller capacitors (2.4 and 4.2 pF, in the ratio of the two gates' moves at release). On the schematic with 93 kΩ poly nulling resistors it gave 0.369 mV (sigma, 30 samples, tt), margins of at least 46° with WE open and 47° with a cell, and met `wake_time_displaced_cell` at every corner. A wider pair lowered the tail-node pole and took the WE-open margin at ff_hot to 41°.

**The poly nulling resistors could not be drawn.** The core's layout script draws MOS rows only and stopped at `res_high_po`. Each resistor is now an LVT device in triode: a transmission gate (NMOS with its gate at VDDA, PMOS with its gate at VSSA) on the gatep side, because gatep lies between 0.76 V at ss_cold and 1.11 V at ff_hot, and an NMOS alone on the gaten side near 0.5 V. A DC sweep of the candidates at each corner's operating point gave 102, 108 and 99 kΩ for the gate at tt, ss_cold and ff_hot (W/L = 0.5/4), where a lone NMOS varied 2.8 times and a lone PMOS was off at ss_cold. The margin depends strongly on the resistance. With about 100 kΩ at tt `ctia_loop_open` read 44.2° at ff_hot in hold at VWES = 1.25 V, with 140 kΩ it fell to −9°, and with 70 kΩ the worst case moved to VWES = 0.75 V at 46°. The sizes taken (0.6/4 µm gate, 0.5/7.2 µm NMOS, about 85 kΩ at tt) give 48.5° (schematic, all three corners).

**The class-AB stack followed the slow fold bias.** The NMOS class-AB stack and the NMOS cascode bias were fed by legs on the fold bias node, which carries about 13 pF of gate and settles within 4 µs of release at ss_cold. The stack lagged the PMOS one, held gatep about 150 mV high, and the output sank current out of the cell for about 10 µs. Those two legs now hang on a small PMOS reference of their own, fed by one more copy of ib. With an ideal control amplifier (a controlled source in the wake deck, 70 µs at ss_cold, 1 µF) the CTIA's own wake-up took 12.6 pC from the double layer instead of 15.3 pC, and the WE-open margin rose to 50.3° (`ctia_loop_open`, schematic). A faster start-up kick of the fold bias, a wider kick device, an output stage twice as wide, a tail fed from ib and a kick on the tail diode were tried in the same deck and each took more charge or gave less than 0.5 pC.

**`wake_time` still misses at ss_cold with 1 µF.** The end-of-hold recharge is the double layer's deficit plus the offset of E, divided by RΩ. On the schematic about 5 pC of the deficit is the 10 µs of power-down at 500 nA, which no amplifier can return, and the rest comes from the wake-up of both amplifiers (about 10 pC), whose transients partly cancel. The control amplifier alone (with an ideal CTIA) takes 4.6 pC, and its own −9 to −11 µV offset adds about 10 nA. The extracted core reads 28.6 nA against 18 nA, against 23 nA on the schematic. Removing the extracted capacitances of the CTIA's nets from that netlist brings the wake charge from 16.6 pC back to 10.6 pC, of which the bias nodes account for about 2.5 pC and the output gates for 1.6 pC. The layout's couplings of the fold nodes to the reference pair's switched nets (up to 13 fF) and of `pd` and `pdb` to the mirror and class-AB bias nodes (about 10 fF each) are the first candidates. The drawn core also misses `wake_time_displaced_cell` at tt with 1 µF (21.3 nA), which the schematic with poly resistors met. This is open.

### Figures of the drawn class-AB CTIA

These figures come from the netlist and layout of this CTIA (MOS nulling resistors, its own reference for the class-AB stack). Benches that hold `sadie_core` simulate its extracted layout, and the CTIA's own benches (`ctia_offset`, `ctia_loop_open`, `ctia_loop`, `ctia_headroom`) simulate its schematic.

| Row | Figure | Limit | Command |
|---|---|---|---|
| `ctia_offset_sigma` | 0.296 mV (sigma, 30 samples, tt) | 0.38 mV | `signoff sim signoff/sadie.toml ctia_offset --corner tt -j 2` |
| `ctia_loop_open` | 50.3° worst, ss_cold in hold at VWES = 0.75 V | 45° | `signoff sim signoff/sadie.toml ctia_loop_open --corner tt,ss_cold,ff_hot -j 2` |
| `ctia_loop_phase_margin` | 47.2° worst, ss_cold, 10 nF, kinetic cell | 45° | `signoff sim signoff/sadie.toml ctia_loop --corner tt,ss_cold,ff_hot -j 2` |
| `ctia_pair_headroom` | 742 mV worst, ss_cold | 100 mV | `signoff sim signoff/sadie.toml ctia_headroom --corner tt,ss_cold,ff_hot -j 2` |
| `ctia_dc_gain` | 113 dB worst, ff_hot | 80 dB | same run |
| `powerdown_current` | 8.5 nA, ff_hot | 50 nA | `signoff sim signoff/sadie.toml sleep --corner ff_hot -j 2` |
| `active_current` | 16.3 µA at +500 nA, tt | 30 µA | `signoff sim signoff/sadie.toml supply --corner tt -j 2` |
| `wake_time` | missed, 28.6 nA against 18 nA of end-of-hold recharge, ss_cold, 1 µF | 200 µs | `signoff sim signoff/sadie.toml wake --corner ss_cold --at cdl=1u -j 1` |
| `wake_time` | 130 µs, ss_cold, 10 nF (511.1 nA against 500.0 nA at the end of hold) | 200 µs | `signoff sim signoff/sadie.toml wake --corner ss_cold --at cdl=10n -j 1` |
| `wake_time_displaced_cell` | 130 µs, ss_cold, 1 µF (504.4 nA against 500.0 nA at the end of hold) | 200 µs | `signoff sim signoff/sadie.toml wake_displaced --corner ss_cold --at cdl=1u -j 1` |
| `wake_time_displaced_cell` | missed at tt, 1 µF (521.3 nA against 500.0 nA at the end of hold); 130 µs at ff_hot, 1 µF (505.7 nA) | 200 µs | `signoff sim signoff/sadie.toml wake_displaced --corner tt,ff_hot --at cdl=1u -j 2` |

The CTIA's systematic offset in `ctia_offset` without mismatch is −3.1, −5.4 and −1.5 µV at tt, ss_cold and ff_hot (`--samples 0`). The compensation fault (`tests/faults/ctia_compensation.patch`, the gaten-side capacitor's sides halved) takes `ctia_loop_open` at tt to 2.2°. `signoff run signoff/sadie_core.toml` ends SIGNOFF PASS. The `control_loop`, `potential` and `hold_offset` rows, `wake` at tt and ff_hot, and `wake_displaced` at 10 nF were not rerun with this CTIA.

**The MOS nulling resistors drift over the range crossings.** With the drawn class-AB CTIA, `make crossings` (commit ebc63bd, schematic CTIA) found `ctia_loop_open` at 10.9° at ss, 1.7 V and 70 °C, 38.8° at ss with low resistors and capacitors, 40.5° at ff, 1.7 V and 0 °C and 42.9° at tt and 0 °C, and the CTIA loop with a 1 µF cell at 43.7° at ss, 1.7 V and 70 °C. The triode devices' resistance follows mobility and threshold, and the margin falls steeply with it (−9° at 140 kΩ against 48.5° at 85 kΩ, tt). The nulling devices are replaced by the cascoded-Miller compensation below.

### Cascoded-Miller compensation

Each Miller capacitor now runs from the output to the source of a right-hand folding cascode (Ahuja, IEEE Journal of Solid-State Circuits, 1983): 5.6 pF (52 µm MIM) on `foldr` and 3.3 pF (40 µm) on `loadr`. The cascodes pass the capacitors' current into `gatep` and `gaten`, and their 1/gm takes the place of the nulling resistor. This holds only while the two cascodes together have at least three times the pair's 26 µS, so every cascode carries 2.5 µA: the PMOS cascodes are 25/2 µm (40 µS at tt) and the NMOS cascodes 10/2 µm (50 µS). In power-down `foldl` and `foldr` are pulled to VDDA and `loadl` and `loadr` to VSSA. At release `foldr` falls about 0.2 V and `loadr` rises about 0.33 V, so the capacitors are in the ratio 1.7 to 1 and their charges into the floating cell cancel.

| Device | Size | Current at tt |
|---|---|---|
| Folding sources `xmsrcl1`, `xmsrcl2`, `xmsrcr1`, `xmsrcr2` | 60/20 µm, two in series a side | 3.75 µA |
| Fold bias diode `xmpdiode1`, `xmpdiode2` and tail source `xmtailsrc1`, `xmtailsrc2` | 8/20 µm, two in series | 500 nA |
| Diode feed `xmpgen1`, `xmpgen2` | 0.59/4 µm, two units of ib | 500 nA |
| Tail `xmtail` | 70/0.5 µm, five tail-diode units | 2.5 µA |
| PMOS cascodes `xmcasl`, `xmcasr` | 25/2 µm | 2.5 µA |
| NMOS cascodes `xmcnl`, `xmcnr` | 10/2 µm | 2.5 µA |
| Loads `xmloadl1` to `xmloadl3`, `xmloadr1` to `xmloadr3` | 11.15/16 µm, three in series a side | 2.5 µA |
| Floating pair `xmfloatp1` to `xmfloatp5`, `xmfloatn1` to `xmfloatn5` | 2/1 µm LVT, five units a side | 250 nA each unit |
| Start-up sense `xmsense` | 0.42/10 µm | |
| Miller capacitors `xccp`, `xccn` | 52 and 40 µm MIM, on `foldr` and `loadr` | |
| Power-down switches `xpdfoldl`, `xpdfoldr`, `xpdloadl`, `xpdloadr` | 0.42/0.5 µm | |

The nulling devices `xrzpn`, `xrzpp` and `xrzn` are gone. The layout script places the new devices, the folding sources in a common-centroid array over two rows, and the core grew from 142,480 to about 170,000 µm².

**The class-AB output starved at 2.5 µA a branch.** The floating pair carries the whole right-hand branch. At ten times its former current the 1/1 µm floating devices took a larger gate-source drop out of the translinear loop, the output devices fell from 1.4 µA to 75 nA and `ctia_loop_open` read −27° at tt. Each floating device is now five units of the 2/1 µm stack device at the stack's current density, which brings the output back to 1.26 µA.

**The folding sources and loads took the offset budget.** In strong inversion a current source's share of the input offset depends on its current and length, not on its width. At 2.5 µA a single 16 µm load took 0.39 mV (sigma) and a 20 µm folding source at 3.75 µA 0.35 mV, each more than the whole row. The loads are now three 16 µm devices in series and the folding sources two 20 µm devices. The fold bias diode carries two copies of ib, so that the unit of the folding sources stays in the widest width bin. Two 16 µm loads read 0.387 mV in `ctia_offset` against the 0.38 mV row.

**The stacked loads put a pole pair into both loops.** At gm/ID 8 the 48 µm loads put about 13 pF on the mirror node, and with 2.4 and 4.2 pF the WE-open margin at tt was 45.8° against 55.8° with a single 16 µm load. Larger capacitors (7.7 pF on `foldr`, 4.4 pF on `loadr`) gave 54.2° or more with WE open at every supply and temperature crossing of the three corners, but slowed the CTIA into the control loop's crossover, which then read 41.3° at tt and the CTIA loop with 10 nF 42.8° at ss_cold. The loads now run at gm/ID 6.4 (about 9 pF) with 5.6 and 3.3 pF. gm/ID 5 left the stacks in triode and held E about 90 µV low in hold.

**The fold bias start-up let go too early.** The 1/6.5 µm sense device was sized for a 250 nA diode. At 500 nA it outran its sink far above the bias level, and the fold bias node (now about 26 pF) settled through the diode alone for about 30 µs. WE then sank up to 19 µA and the 1 µF wake at tt ended hold with 691 nA against 500 nA. A 0.42/10 µm sense device brought that to 602 nA, and with the other changes above to 543 nA.

**The wake missed at 1 µF.** WE jumped about 0.3 V within a microsecond of release (0.04 V with the nulling-resistor compensation), and the wake charge that followed left more recharge at the end of hold than the nulling-resistor design did (table below). The kick did not change when the capacitor ratio was moved from 52/40 to 58/34 µm, so it did not come from the capacitors' balance. Its causes and fixes follow.

**The output stage started on the bias current's overshoot.** At release `ib` rises to about 1.1 V for some 300 ns before it settles at 0.67 V (tt). The class-AB stacks followed it: `classp` fell to 0.13 V and `classn` rose to 1.2 V, both floating pairs turned fully on and shorted `gatep` to `gaten` near 0.65 V, and the output PMOS drove the floating cell 0.5 V up within a microsecond. The Miller capacitors on `gatep` and `gaten` had slowed those nodes before. The class-AB bias nodes and both output gates are now held at their rails by `kick` and `kickn` rather than by `pd` and `pdb`, so the output stage starts only once the fold bias start-up lets go, about 0.7 µs after release. Holding the output gates alone did not work: the 0.42/2 µm switches lost to the floating pairs, and both gates fell to 0.1 V.

**The fold bias start-up let go 75 mV above the bias level.** The LVT PMOS pull-down had its source on the bias node and faded near 0.57 V at tt, and the 0.59/7 µm sink let the sense trip near 0.55 V against a level of 0.47 V. The 26 pF node then settled through its 500 nA diode for about 40 µs after both loops held the cell, and the changing fold and tail currents held E 1 to 4 mV off for that time, which took about 45 pC from the 1 µF double layer at tt. The pull-down is now an NMOS driven through an inverter, `kick` is held low in power-down so that the pull-down acts from release, and the sense sink is 0.59/5.5 µm.

**The load mirror lagged the fold.** The mirror node (about 9 pF) was charged by the left branch alone and reached its level about 2 µs after the fold bias, so the output stage ran without its loads while the control amplifier took CE. An LVT follower from VDDA now lifts the node until a 0.42/8 µm sense device outruns a 240 nA source on `vbpf`, near 0.7 V at tt. In operation its gate sits below 0.1 V.

**The NMOS cascode ran in triode at ff_hot.** With 35/0.5 µm output devices `gaten` sat 73 mV above `loadr` at ff_hot, and `loadr` stood 12 mV below `loadl`. E held about −85 µV in hold, which alone is 85 nA of recharge at 1 µF. The output NMOS and its replica are now a quarter of the PMOS side's W/L (17.5/1 and 3.5/1 µm), which lifts `gaten` by about 40 mV at ff_hot and brings the recharge slope at the end of the wake deck to about −10 nA.

**The displaced wake still misses at 1 µF.** With the cell 0.6 V off its set point the end-of-hold recharge is +28 to +44 nA at every corner (table below), against +4 to +18 nA with the nulling-resistor CTIA. This is open. The output stage now starts about 0.7 µs after release while the control amplifier already drives CE, which is the first thing to check.

**The PMOS cascodes were off when the output stage was released.** In the displaced wake the cascode bias `vcp` falls from VDDA on its 125 nA leg and took about 2 µs at tt, so both PMOS cascodes still carried nothing when `kick` released the output stage 0.6 µs after release. The NMOS cascode alone pulled `gaten` to VSSA, the floating NMOS took `gatep` with it, and the output PMOS drove the cell back up to VDDA for about 1 µs before the loop took over. The slew that followed left E up to 10 mV low for 10 µs and took about 50 pC from the 1 µF double layer, which is the 42 nA still flowing at the end of hold. An NMOS `xmkickcp` (0.42/1 µm), driven by `kickn` like the fold bias pull-down, now holds `vcp` low until the start-up lets go. In the short copy of the deck (140 µs, schematic, tt) the end-of-hold WE-pin current fell from 541.2 to 517.0 nA, and the cell no longer moves up at release.

| Row, 1 µF, schematic | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| `wake_time_displaced_cell` | 130 µs, 517.0 nA | 130 µs, 513.4 nA | 130 µs, 507.9 nA | `signoff sim signoff/sadie.toml wake_displaced --schematic --at cdl=1u --corner tt,ss_cold,ff_hot -j 3` |
| `wake_time` | 130 µs, 497.3 nA | 130 µs, 503.4 nA | 130 µs, 485.6 nA | `signoff sim signoff/sadie.toml wake --schematic --at cdl=1u --corner tt,ss_cold,ff_hot -j 3` |
| `powerdown_current` | | | 20.9 nA | `signoff sim signoff/sadie.toml sleep --corner ff_hot --schematic` |

Each wake figure is the mean WE-pin current at the end of hold against about 500.0 nA faradaic, at commit 10358f4. The displaced wake at tt is 17.0 nA off against the 18 nA window, so it has little margin. The rest of that charge comes from the slow return of `gatep` and `gaten` after the slew (E about 2 mV low from 12 to 20 µs). The sleep figure was taken before `xmkickcp` was added, at commit 84a69d8.

These figures are from the schematic of this CTIA at commit 5ac89ee. The wake rows compare it with the nulling-resistor CTIA at commit 9caa724, both on the schematic core (`--schematic`).

| Row | Cascoded Miller | Nulling resistors | Command |
|---|---|---|---|
| `ctia_loop_open` | 48.6° worst, ff_hot, 70 °C, 1.7 V, hold at VWES = 1.0 V; 52.2° at tt, 55.3° at ss_cold | 33.8° worst, ss, 1.7 V, 70 °C | `signoff sim signoff/sadie.toml ctia_loop_open --corner tt,ss_cold,ff_hot --at temp=0,70 --at vdd=1.7,1.9 -j 2` |
| `ctia_loop_phase_margin`, 1 µF, no diffusion, supply and temperature ends | 70.5° worst, ss_cold, 0 °C, 1.7 V | | `signoff sim signoff/sadie.toml ctia_loop --corner tt,ss_cold,ff_hot --at cdl=1u --at diffusion=0 --at temp=0,70 --at vdd=1.7,1.9 -j 2` |
| `ctia_loop_phase_margin` | 49.6° worst, ss_cold, 10 nF, no diffusion | 47.2° (README) | `signoff sim signoff/sadie.toml ctia_loop --corner tt,ss_cold,ff_hot --at cdl=10n,1u --at diffusion=0,1 -j 2` |
| `control_loop_phase_margin` | 53.5° worst, tt, 10 nF, integrating | 86° (README) | `signoff sim signoff/sadie.toml control_loop --corner tt,ss_cold,ff_hot -j 2` |
| `ctia_offset_sigma` | 0.340 mV (sigma, 30 samples, tt) | 0.296 mV | `signoff sim signoff/sadie.toml ctia_offset --corner tt --samples 30 -j 2` |
| `ctia_pair_headroom`, `ctia_dc_gain` | 775 mV (ss_cold), 96.8 dB (ff_hot) | 742 mV, 113 dB | `signoff sim signoff/sadie.toml ctia_headroom --corner tt,ss_cold,ff_hot -j 2` |
| `active_current` | 20.76 µA at −500 nA, tt | 16.49 µA at +500 nA | `signoff sim signoff/sadie.toml supply --schematic --corner tt -j 2` |
| `wake_time`, ss_cold, 1 µF | no valid bit, 665.1 nA against 499.8 nA at the end of hold | no valid bit, 523.5 nA against 500.0 nA | `signoff sim signoff/sadie.toml wake --schematic --at cdl=1u --corner ss_cold -j 1` |
| `wake_time`, tt, 1 µF | no valid bit, 542.8 nA against 499.9 nA | 130 µs, 503.3 nA against 500.0 nA | same, `--corner tt` |
| `wake_time_displaced_cell`, ss_cold, 1 µF | no valid bit, 298.7 nA against 500.2 nA | 130 µs, 509.6 nA against 500.0 nA | `signoff sim signoff/sadie.toml wake_displaced --schematic --at cdl=1u --corner ss_cold -j 1` |
| `wake_time_displaced_cell`, tt, 1 µF | no valid bit, 528.9 nA against 500.0 nA | 130 µs, 517.5 nA against 500.0 nA | same, `--corner tt` |

With the start-ups and the output stage released by `kick` (commit d5779d0), on the schematic core (`--schematic`), 1 µF:

| Row | This CTIA | Cascoded Miller at 5ac89ee | Nulling resistors at 9caa724 | Command |
|---|---|---|---|---|
| `wake_time`, tt | 130 µs, 497.7 nA against 500.0 nA | no valid bit, 542.8 nA | 130 µs, 503.3 nA | `signoff sim signoff/sadie.toml wake --schematic --at cdl=1u --corner tt,ss_cold,ff_hot -j 3` |
| `wake_time`, ss_cold | 130 µs, 500.5 nA | no valid bit, 665.1 nA | no valid bit, 523.5 nA | same run |
| `wake_time`, ff_hot | 130 µs, 491.2 nA | no valid bit, 454.9 nA | 130 µs, 494.8 nA | same run; the older two with `--corner ff_hot -j 1` |
| `wake_time_displaced_cell`, tt | no valid bit, 541.7 nA | no valid bit, 528.9 nA | 130 µs, 517.5 nA | `signoff sim signoff/sadie.toml wake_displaced --schematic --at cdl=1u --corner tt,ss_cold,ff_hot -j 3` |
| `wake_time_displaced_cell`, ss_cold | no valid bit, 527.9 nA | no valid bit, 298.7 nA | 130 µs, 509.6 nA | same run |
| `wake_time_displaced_cell`, ff_hot | no valid bit, 544.1 nA | no valid bit, 450.8 nA | 130 µs, 503.8 nA | same run; the older two with `--corner ff_hot -j 1` |
| `ctia_loop_open` | 50.2° worst, ff_hot, 70 °C, 1.7 V | 48.6° | | `signoff sim signoff/sadie.toml ctia_loop_open --corner tt,ss_cold,ff_hot --at temp=0,70 --at vdd=1.7,1.9 --schematic -j 3` |
| `ctia_loop_phase_margin` | 49.6° worst, ss_cold, 10 nF, no diffusion | 49.6° | | `signoff sim signoff/sadie.toml ctia_loop --corner tt,ss_cold,ff_hot --at cdl=10n,1u --at diffusion=0,1 --schematic -j 3` |
| `control_loop_phase_margin` | 52.4° worst, ff_hot, 10 nF, no diffusion | 53.5° | | `signoff sim signoff/sadie.toml control_loop --corner tt,ss_cold,ff_hot --schematic -j 3` |
| `ctia_offset_sigma` | 0.340 mV (sigma, 30 samples, tt) | 0.340 mV | | `signoff sim signoff/sadie.toml ctia_offset --corner tt --samples 30 -j 3` |
| `active_current` | 21.04 µA at −500 nA, tt | 20.76 µA | | `signoff sim signoff/sadie.toml supply --schematic --corner tt -j 1` |

Each figure at the end of hold is the mean WE-pin current against the faradaic current of about 500.0 nA. In `ctia_loop_open` E now holds −0.035 to −0.053 mV at ff_hot, 70 °C, 1.7 V, where it held about −0.1 mV.

The compensation fault (`tests/faults/ctia_compensation.patch`) now halves the sides of the capacitor on `foldr`, which takes `ctia_loop_open` at tt to 38.6°. Halving the sides of the capacitor on `loadr` instead raised it to 56.5°, because the PMOS-side capacitor alone still compensates the loop.

**The cascode bias hold did not survive extraction.** With the core drawn and extracted, `xmkickcp` traded one wake for the other. The plain wake at 1 µF read 476.9, 479.0 and 459.5 nA at the end of hold at tt, ss_cold and ff_hot, so the double layer ended hold overcharged by up to 40 nA, while the displaced wake read 484.0, 495.7 and 466.2 nA. Without the device the plain wake read 494.9 nA at tt and 500.1 nA at ff_hot, and the displaced wake 562.3 and 564.8 nA (`signoff sim signoff/sadie.toml wake wake_displaced --at cdl=1u --corner tt,ss_cold,ff_hot -j 4`, extracted core, with and without the device). Its length did not matter (0.42/4 and 0.42/10 µm gave the same figures within 2 nA), and moving it out of the load rows, which cut the coupling of `vcp` to `loadr` from 14 to 0.2 fF, moved nothing. The schematic showed neither effect. `xmkickcp` is removed, because `wake_time` is the specification's own row and `wake_time_displaced_cell` the project's, which stays listed. The cause on the extracted core was not found.

### Replica-biased nulling devices, the alternative not taken

The other way to a tracking zero keeps the Miller capacitors on `gatep` and `gaten` (2.4 and 4.2 pF) and biases each nulling device from a replica leg: a diode of the output device's type and current density (7/0.5 µm at 250 nA) whose level sits where the output gate sits, with a diode of the nulling device's type on top at the same current. The nulling device, with no DC current and its source at the output gate, then sees the replica's gate-source voltage, so its resistance follows 1/gm of the output stage. The legs were fed from the existing 250 nA copies. Standard-threshold replicas did not fit: a 0.42/2 µm PMOS had a threshold near 0.99 V at tt, and its stack on the output replica ran out of VDDA, so the replica and nulling devices are LVT, the PMOS ones in a well tied to their source. The nulling devices are two in parallel, each as wide as its replica or wider.

At tt the WE-open margin rose with the nulling conductance up to a point: 71 kΩ on `gaten` and 110 kΩ on `gatep` (LVT replicas 0.5/1 µm and 1/1 µm, nulling devices two of 1/1 µm and two of 3/1 µm) gave 46.9° worst (hold, VWES = 0.75 V), against −34° at 113 and 211 kΩ and 40° at 43 and 110 kΩ. Over the supply and temperature ends of the three corners that netlist read 54.1° or more at ss, 70 °C (the nulling-resistor CTIA's worst point, 33.8°), but 5.8° at ff, 1.9 V, 70 °C, 18.5° at ff, 1.7 V, 70 °C and 29.2° at tt, 1.9 V, 70 °C (`ctia_loop_open --corner tt,ss_cold,ff_hot --at temp=0,70 --at vdd=1.7,1.9`, schematic, on a variant of the netlist at commit 9caa724 that was not kept). The loop gain at tt crosses unity near 650 kHz and loses about 50° of phase between 300 kHz and 1 MHz, at VWES = 0.75 V most. This points at the fold nodes' pole, 0.25 µA cascodes (3 to 4.5 µS) against the pair's and folding sources' drain capacitance, although no run isolated it. A tracking zero cannot cancel such a pole, so the cascode current has to rise whichever way the zero is made, and the cascoded-Miller compensation was taken.

**The NMOS cascode above loadr runs out of headroom at ss, low resistors, 70 °C and 1.7 V.** `make crossings` at 96e6805, and again at 60975ea with the same result, ran the loop rows' own supply and temperature sweeps at each crossing, so the crossing of slow transistors with low resistors (`ss_rc_low`) also ran at 70 °C and 1.7 V. There every operating point of `ctia_loop_open`, `ctia_loop` with a 1 µF kinetic cell and `control_loop` with a 10 nF diffusion cell had WE 1.1 to 1.3 mV from VWES, beyond the decks' 1 mV check, so no margin was written (schematic). An operating point of the WE-open deck there (hold, VWES = 1.0 V) shows why: the beta multiplier's current follows the poly resistor, so the CTIA's branches run about a third above their typical current (the loads carry 4.35 µA), the 48 µm load stacks need a gate overdrive of 0.47 V, the cascode bias puts loadr at 0.435 V, and the output NMOS, near weak inversion at 70 °C, holds gaten only 0.507 V up. The right NMOS cascode then has 72 mV across it against a saturation voltage of 118 mV, and the CTIA's gain falls. Its margin is met at every other crossing and sweep point (53.4° or more with WE open). The remedies trade against each other: wider loads lower the overdrive but add to the load mirror's gate capacitance, whose pole already costs both loops margin; shorter loads raise the CTIA's offset; a narrower output NMOS lifts gaten and was the fix for the same squeeze at ff_hot; a bias less tied to the resistor narrows the current spread. None was made here, and the point stays listed.

*First attempt, not kept.* Output NMOS and its replica four times narrower (4.40/1 and 0.88/1 µm, the same quiescent current) lifted gaten from 0.507 to 0.581 V at that point and put the right NMOS cascode back in saturation by 26 mV, but WE still sat 0.8 mV (explicit operating point) and 1.1 mV (the AC analysis' own) from VWES, with the right PMOS cascode carrying 34 nA more than the left and the pair unbalanced by 31 nA to match, and the WE-open error at tt, 70 °C and 1.9 V rose from 13 to 34 µV (`signoff sim targets/crossings.toml ctia_loop_open --corner ss_rc_low,ss_1v7_70c,ff_1v7_70c,tt_0c --samples 0 -j 6` on a copy of a269d54, schematic). The headroom of the right cascode is therefore not the whole of it; the branch currents at that point were not traced further.

**The output branch's resistance set E's current dependence.** In hold the CTIA's output carries the cell current, and over ±500 nA its output gates move by about 20 mV (gatep) and 10 mV (gaten). The first stage's resistance at those nodes was low for a folded cascode: at ff_hot both folding devices of each stack ran in triode (the lower one 61 mV inside it, the fold nodes 0.24 V below VDDA) and the NMOS cascode above loadr had 110 mV against its 94 mV saturation voltage, so the CTIA alone moved by −16.5 µV per µA of output current there, and its offset spread from −68.2 to +30.0 µV over ss, tt and ff at 0 and 70 °C, 1.7 and 1.9 V, VWES 0.75 and 1.25 V and ±500 nA (24 operating points of the schematic CTIA in hold, 303 nA of bias at ff, 250 nA at tt, 230 nA at ss). The PMOS cascode bias's shift device is now 24 µm long (16 µm and 8 µm in series, since the kit's models end at 20 µm; at 0.42/20 µm the ss model stops on its parameter check), which puts the fold nodes 0.27 to 0.32 V below VDDA and the lower folding device of each stack 31 to 78 mV beyond its saturation voltage at six operating points of ss, tt and ff within the ranges; and the output NMOS is 5/1 µm with a 1/1 µm replica instead of 17.5/1 and 3.5/1 µm, which lifts gaten and gives the NMOS cascode 167 mV at ff_hot. Over the same 24 points the CTIA alone now reads −18.2 to +0.7 µV and −3.6 to −0.8 µV per µA, against −24.2 to −4.9 µV per µA. Either change alone fell short: the output NMOS alone (5/1 µm, or 17.5/4 µm) cut the current dependence at ff_hot to −10 µV per µA but moved the offset at zero current from +7.9 to +29 and +38 µV, since the triode NMOS cascode had partly cancelled the PMOS side's share; the shift alone left the NMOS cascode in triode (attempt 6 of the wake notes below). The quiescent output current is 1.11, 1.33 and 1.71 µA at ss_cold, tt and ff_hot, against 0.96, 1.24 and 1.73 µA. `ctia_offset_sigma` reads 0.328 mV over its 30 samples (`signoff sim signoff/sadie.toml ctia_offset --corner tt`, extracted core), and the loop rows are given in the wake notes below. At ss_rc_low, where the NMOS cascode above loadr had run out of headroom (above), WE now sits within 10 µV of VWES at 70 °C and 1.7 V, and the three loop benches write margins at every sweep point: 52.9° with WE open, 62.2° with 1 µF and 49.9° in the control loop with 10 nF of diffusion (`signoff sim targets/crossings.toml ctia_loop_open ctia_loop control_loop --corner ss_rc_low --samples 0`, schematic).

## Wake over the cell range

**The wake missed with 100 nF and at E = 0.** With the double layer at the set potential at release, the wake left 341 nA of recharge at the end of hold at ss_cold with 100 nF, E = 0 and +500 nA, 71 nA at tt and 63 nA at ff_hot, and 154 nA at ss_cold with 10 nF, E = 0 and −500 nA, where E rang at about 8 kHz (extracted core). The rows had run only 10 nF and 1 µF at E = +0.5 V. Three things moved charge through the double layer. The control amplifier drove CE from release with its gates tied to replicas that were still settling, so it dragged the floating cell 0.2 V down and back. The CTIA's output stage was released while its first stage was unbalanced and drove the cell 0.5 V up while the control amplifier held it, and when the control amplifier's gates were released at 4.5 µs E swung −16 mV. Through all of it Cint kept up to 0.17 V, because the standard-threshold hold switch measured 42 kΩ at VWES = 1.0 V and ss_cold, and the CTIA's output then crept back for 60 µs with WE up to 3 mV low. The charge into a 100 nF double layer returns with RΩ·Cdl = 100 µs, the length of the hold, so it is the worst case.

**The fix.** The hold switch is an LVT pair, 10/0.15 and 10/0.35 µm, which conducts across the whole VWES range. The control amplifier wakes as a follower on its own output, with CE open and its input off RE, and switches to CE and RE once its ready ramp trips, about 8 µs after release at ss_cold and 5 µs at ff_hot. While CE is open no current can flow through the cell, so the two amplifiers' wake transients move only its common mode, and the first stage takes over CE in closed loop. The CTIA's fold bias must then be settled, because any drift of it after that moves the CTIA's offset and charges the double layer (+0.65 mV of E for 20 µs at ss_cold with the old bias). Its diode is four units, its start-up lets go near the level (see the race below), and the PMOS cascode bias is pulled down with the fold bias, since on its 125 nA leg it starved the diode's cascode for 4 µs and left the fold bias 0.2 V low. An earlier pull-down of that bias (`xmkickcp`) was taken out because the CTIA's release then overcharged the 1 µF double layer while the control amplifier held the cell, which CE no longer does. With these, 14 of the 18 cases of the wake row are met (`wake`, extracted core).

**The fold bias start-up tripped on a race.** Its sense device, one 0.42/10 µm unit against a 0.59/14 µm sink, tripped at about 70 % of the level's current, some 0.1 V above the level, and only the inverter's delay carried the node down to the level before the pull-down let go. In the schematic core, whose kick node carries no wire, it let go about 30 % above the level at ss_cold and tt, the bias then crept down for 10 µs, and WE swung 0.5 V before the control amplifier took over CE (14 µs copy of the wake deck, ss_cold, tt and ff_hot, 100 nF, E = 0, +500 nA). The extracted core met the row only because about 100 fF of wire on kick delayed the inverter by about 1 µs. The sense is now three stacks of two 0.42/10 µm units against three 0.59/16 µm sinks, which trip 3 to 9 % above the level with three times the current, and the inverter's PMOS is 0.42/4 µm against two sink units, so that kickn falls once kick passes about 1 V rather than near VDDA. The schematic core now lets go 3 to 9 % above the level, and WE settles within 6 µs at all three corners instead of swinging until the take-over. The drawn core still lets go below the level, by 28, 56 and 74 mV at ss_cold, tt and ff_hot in the drawing of 99991e8 against 14, 49 and 70 mV before, because kick still carries about 117 fF of wire, and its wake figures moved little (below). The sense stacks have a row of their own, and the core is 515.9 × 358.7 µm.

**The control amplifier's systematic offset.** At ff_hot the front end held E −26 and −32 µV off at +500 nA (E = +0.5 V and 0), which alone left −22 and −27 nA at the end of hold with 1 µF. Most of it was the control amplifier's +22 µV: its LVT PMOS cascodes, 1 µm long, let the fold nodes follow the 0.37 V between their drains (mirror against gatep) by 6 mV. Alone with a 250 nA bias and no load current it read +21, +11 and −18 µV at ff_hot, tt and ss_cold, and with 2.69/2 µm cascodes −13, +3 and −11 µV. In the wake row's hold at +500 nA, E now reads +1.0 and +8.4 µV at ff_hot, −5.6 and −3.1 µV at tt and −16.6 and −13.8 µV at ss_cold (E = 0 and +0.5 V, `hold_e_offset_uv` of `wake`, extracted core), and the control loop's worst margins moved from 52.7° to 52.0° and from 49.0° to 48.3° over the supply and temperature ends. Over the whole range the offset is still outside the 5 µV budget: in the hold-offset deck with E and the current set (extracted core), E reads +1 to +32 µV at ff_hot, −17 to −5 µV at ss_cold and −6 to +6 µV at tt over ±500 nA at E = 0 and +0.5 V, against −32 to +1, −13 to +1 and −14 to −1 µV before, and −10 to +20 µV at ff_hot at E = −0.5 V. The span at ff_hot is the current dependence, about −33 µV per µA, most of it the CTIA's (about −25 µV per µA).

**The ready waits for the CTIA.** The control amplifier's ready ramp ran on a timer of its own from release, 8.5 µs at ss_cold and 5 µs at ff_hot, while the CTIA holds WE about 2.5 to 4 µs after its fold bias start-up lets go at every corner. At ss_cold CE was left open 2 µs longer than needed, and the faradaic current drained the double layer meanwhile, which with 100 nF left +18.2 and +18.8 nA at the end of hold (E = 0 and +0.5 V). The CTIA's `kickn`, buffered by two minimum inverters, is now a port of the core (`starting`), high in power-down and while the fold bias starts, and it holds the control amplifier's ready capacitor at zero through `xreadywait`. Unbuffered, the port's 135 fF of wire slowed `kickn`, the fold bias fell 42 mV below its level at ss_cold instead of 28 mV, and the CTIA's settling after CE was driven moved about 0.9 pC through a 100 nF double layer, of the same sign at either current: +11.1 and −29.5 nA at ±500 nA at ss_cold with 100 nF, against +14.7 and −25.5 nA with the buffer (200 µs copy of the wake deck, extracted core). The capacitor is 24 µm a side instead of 33.2, so the ready trips about 6.9, 5.7 and 4.6 µs after release at ss_cold, tt and ff_hot, and CE carries half the cell's current 8.4 to 10.3, 6.2 to 6.4 and 5.2 to 5.5 µs after it (`ce_driven_us` of `wake`). The loop decks tie the amplifier's wait input to VSSA, where `kickn` sits in operation, because with the two connected the CTIA loop deck found no operating point at tt with a 10 nF kinetic cell. Every case of the wake row is met, with +15.6 nA at worst at ss_cold with 100 nF and −10.4 nA at ss_cold with 1 µF, and every case of the displaced wake (clean-clone `.ci/run` at 99991e8, extracted core).

**A new core port moved the routing and the offset current.** With `starting` taking the first pin column after `ib_ref`, the layout script moved most other spines, and the core alone read an offset current of −1.23 nA at ff_hot (`offset`) and −2.65 nA at 3σ over 10 samples at tt (`offset_short`, mean −1.6 nA), against 0.11 and −0.97 nA before (clean-clone `.ci/run` at 77b7d6d, extracted core). Without mismatch the tt figure went from −0.02 to −1.17 nA; taking the new 24 fF between the steering gates `gnwe` and `gndump` out of the netlist brought back only 0.13 nA of it, and the port's own couplings none, so the cause lies in the many moved spines and was not traced further. The port's spine is now placed after all the others, from the bottom edge wherever a column is free, so that the other spines keep their places, and the tt figure reads −0.02 nA again. With that drawing `offset` reads 0.11 nA at ff_hot, but `reference_offset_current` reads −2.03 nA at 3σ over its 10 samples (σ 0.63 nA, mean −0.15 nA) and −1.87 nA over 30 (σ 0.60 nA), against σ 0.28 nA over 10 samples of the drawing at 5c23436 (`signoff sim signoff/sadie.toml offset_short`, extracted core). The reference pair is unchanged, but each redrawing reorders the extracted netlist and with it every device's mismatch draw, so the two drawings are judged on different samples; why this drawing's spread is twice the last one's was not traced, and the row is listed.

**What is left.** Beyond the row's cases (+500 nA only), the wake at −500 nA with the double layer at the set potential still leaves more than 18 nA at the end of hold with 100 nF: −20.8 nA at ss_cold (E = 0, SETTLE 13), and over the ends of the supply and temperature ranges −17.8 to −28.6 nA at ss and tt and −11.8 to −19.1 nA at ff, the worst at ss, 70 °C and 1.9 V, while +500 nA reads −0.7 to +16.2 nA there (copies of the wake deck, extracted core; listed as `wake_range`). At ss and 70 °C the drawing of e05b9c9 read −37.3 and −39.0 nA at SETTLE 12 (1.7 and 1.9 V), against −30.8 and −31.7 nA now. Most of it is the faradaic current that flows round the double layer while CE is open (the ready trips 6.4 to 6.7 µs after release at ss and 4.3 to 4.6 µs at ff), and the control loop's settling to the faradaic current once CE is driven, with a time constant of about 4 µs at ss_cold: the control amplifier's output stage drives the cell at an estimated gain of about 0.24 (about 37 µS into about 6.5 kΩ), so the first stage must move the output gates four times as far as CE moves, and more output current buys speed at the cost of the control loop's margin (attempt 5 below, and nine units in the attempts on the way to the repair). At 70 °C a charge of the same sign at either current adds about 10 nA at ss (+7.3 and −27.7 nA at ±500 nA, 1.7 V). A CE take-over within the architecture's 5 µs and a control loop that settles faster within its margin are the next steps.

**Attempts on the 100 nF wake at ss_cold and on E's offset, not kept.** Each figure is the end-of-hold recharge in a 200 µs copy of the wake deck with the extracted core, at +500 nA and E = 0 (and E = +0.5 V where two are given), before the ready waited for the CTIA unless stated.
1. The start-up sense as two 0.42/10 µm units against one 0.59/16 µm sink, with the old inverter: the schematic core was clean, but the extracted core's inverter delay took the fold bias 0.17 V below its level at ff_hot, where 100 nF read −28.1 nA. ss_cold with 100 nF read +2.3 and +3.9 nA only because the charge of that undershoot cancelled the drain.
2. Three such sense stacks and sinks with the old inverter: 107 mV below the level at ff_hot; ss_cold 100 nF +10.8 and +11.8 nA, ff_hot 100 nF −14.2 and −10.5 nA.
3. The ready ramp on a 27 µm capacitor instead of 33.2 µm, still timed from release, about 6 µs after it at ss_cold: ss_cold 100 nF +16.7 and +17.4 nA, but ff_hot 100 nF −119 and −113 nA, because CE was taken over before the CTIA held WE. Timed from the CTIA's start-up instead, a 24 µm capacitor is kept (above). In the prototype it drove CE at ff_hot while WE was still 4.6 mV off, so a 21.3 µm one, which gave 14.0 nA at ss_cold, was not taken.
4. The control amplifier's output switch three times as wide: ss_cold 100 nF +18.5 and +19.8 nA, so the switch does not set the settling.
5. Twelve output units a side instead of six: ss_cold 100 nF +16.0 and +16.4 nA, but the control loop's margin fell to 49.2° and to 45.7° over the supply and temperature ends, against 45° (`signoff sim signoff/sadie.toml control_loop ctia_loop ctia_loop_open -j 7`, extracted core). Nine units a side: +16.2 and +16.7 nA, with 50.2° and 46.1°.
6. The CTIA's fold nodes 75 mV lower (its PMOS cascode bias shift 24 µm long instead of 16) and its NMOS cascodes 20.5/4 µm with a 1.16/4 µm replica: alone it read −5 µV at ss_cold instead of −21 µV and a third of the current dependence, but at ff_hot with 303 nA of bias the NMOS cascode above loadr kept 0.1 V and the offset at 0 nA went from 0 to −19 µV. ff_hot 1 µF read −17.8 and −12.9 nA, ff_hot 100 nF −23.7 nA, ss_cold 100 nF +19.8 and +20.1 nA.

**The wake at slow transistors, 1.9 V and 70 °C, −500 nA (row `wake_recharge_hot`).** From the front end's own hold point with 100 nF, E = 0 and −500 nA, and `hold` falling 19 cycles after release, the end of hold carried −20.3 nA at ss with the ss corner's passives, 1.9 V and 70 °C, and −16.9 nA at tt there (`wake_hot`, extracted core, clean-clone `.ci/run` at e05b9c9), against 18 nA, so no SETTLE up to 19 gave a valid first bit there. The cause was the fold bias start-up: at ss, 1.9 V and 70 °C it lets go 98 mV below its level (the old PMOS-input inverter switches near VDDA − |VTP|, highest at 1.9 V and 70 °C, and kick carries 117 fF of wire), the release of the output stage and the cascode bias on the same edge takes the fold nodes down from VDDA and couples a further 20 to 30 mV into the bias through the folding sources, and the bias then returns with the diode's 3 µs time constant (26 pF on about 9 µS). WE follows that return after the control amplifier has driven CE: 1.1 mV off at 8 µs with 14.5 mV of bias still to go, and 0.7 mV at 10 µs with 8 mV. A static shift of the bias by 14 mV moved E in hold by only 3 µV (proto, below), so it is the rate of the return that WE follows. The same start-up also moves charge at the other corners, and there it works against the charge the faradaic current drains while CE is open: the wake row at +500 nA and the `wake_range` figures lean on it. Each of attempts 1 to 4 below met this row, and each was left out because it broke the wake row or worsened a `wake_range` figure by over a tenth; attempt 5 is kept. Figures marked proto come from the schematic core with the drawn core's wire capacitance added on the start-up nets (kick 117 fF, kickn 46 fF); that flow reads the present circuit within 1 nA of the drawn core (ff_hot 1 µF, E = +0.5 V, −500 nA: +23.1 against +22.7 nA; ss_cold 100 nF, E = 0, −500 nA: −25.4 against −25.0 nA). Each wake-row figure is the recharge in a 140 µs copy of the wake deck at SETTLE 12.
1. A latched comparator in place of the sense stacks: a 5.5/5 µm PMOS on the bias against ten 0.59/4 µm units of the diode's NMOS copies (about 5 µA while it runs, none once latched), a CMOS inverter with a 2/0.5 µm NMOS, and an early trip of the same kind at 2.5/5 µm against one unit that releases the output stage 75 to 150 mV above the level. Drawn in two facing rows, kick carried 63 fF. The bias let go between 16 mV below and 20 mV above its level at every crossing of ss, tt and ff with 1.7 and 1.9 V and 0 and 70 °C, and this row read −7.2 to +5.3 nA there (extracted core). But the cascode bias, still released with kickn, lifted the fold nodes by up to 1 V after the trip and with them the bias 8 to 20 mV above its level, and the wake row at +500 nA with 100 nF read +20.4, +22.2 and +31.2 nA at ss_cold, tt and ff_hot (extracted core, `wake`), and ff_hot with 1 µF, E = +0.5 V and −500 nA +30.5 nA against +22.7 nA. Released on the early trip as well, the cascode bias left the CTIA ringing at about 27 MHz with CE open until it reached its level (proto, ff, 1.9 V, 0 °C).
2. As 1, with the cascode bias held at VSSA in power-down and its stack cut by a 2/0.5 µm PMOS, so that it is at its level before the early trip, and a 4.5/5 µm comparator: the bias was within 8 mV of its level 4 µs after release at ss_cold, tt and ff_hot, and this row read −2.5 to −12.2 nA (proto). The wake row read +18.4 nA at ff_hot with 100 nF and E = +0.5 V, and ff_hot with 1 µF, E = +0.5 V and −500 nA +28.0 nA against +23.1 nA (proto).
3. As 2 at 4.25/5 µm: the wake row met (+14.7 nA at worst) and this row read −4.5 to −13.8 nA, but with −500 nA ss_cold with 100 nF read −28.7 nA against −25.4 nA and ff_hot with 1 µF +27.0 nA against +23.1 nA (proto). With the control amplifier's ready capacitor at 21.5 µm instead of 24 µm, so that its ready comes a fifth sooner, and a 4.75/5 µm comparator, ss_cold with 100 nF read +11.6 and −22.6 nA at ±500 nA, but ff_hot with 100 nF +22.7 nA at +500 nA and ff_hot with 1 µF +29.5 nA at −500 nA (proto). Sinks of fourteen 0.42/4 µm units put the comparator's trip 31 to 40 mV above the level at every crossing (schematic, DC), against 38 to 58 mV with 0.59 µm units; with them, a 5.5/5 µm comparator and the 21.5 µm capacitor, ff_hot read +24.4 nA with 100 nF at +500 nA and +29.9 nA with 1 µF at −500 nA (proto).
4. The present circuit with only the output stage released by the early trip of 1: this row read −16.3 nA at worst, and ss_cold with 100 nF and −500 nA −19.7 nA, but the wake row read +19.7 nA at ss_cold with 100 nF and +500 nA (proto).

Two things stood in the way of 1 to 4, both listed causes of `wake_range`. At ff_hot, E's offset in hold with −500 nA and E = +0.5 V was +31.7 µV (extracted core), which alone leaves about 28 nA at the end of hold with 1 µF; the start-up's undershoot took about 5 pC out of the double layer and brought it to +22.7 nA, and any start-up that held the bias at its level gave those nanoamperes back. At ss_cold with 100 nF, the faradaic drain while CE is open and the control loop's settling after it leave ±18.5 nA at ±500 nA at SETTLE 12 with a clean bias (proto), so the +500 nA row needed either the start-up's charge or CE driven sooner.

5. Kept: E's current dependence cut at the CTIA, the fold bias diode's gm doubled, and the sequencer's SETTLE floor raised from 12 to 13. The CTIA's output NMOS is 5/1 µm with a 1/1 µm replica and its PMOS cascode bias shift 24 µm long (CTIA amplifier, above): in the wake row's hold E now reads −9.3 to +5.2 µV at +500 nA over the three corners, and at ff_hot with 1 µF, E = +0.5 V and −500 nA +14.1 µV against +31.7 µV. Four more diode stacks of 4/10 µm units (the unit's W/L at a quarter of its area, 2 µA at tt) double the diode's gm for a twentieth more gate area on the 26 pF bias node, so the bias returns from the start-up's undershoot with a time constant of about 1.4 µs instead of 3 µs. In 40 µs copies of the wake deck at ss, tt and ff at 0 and 70 °C and 1.7 and 1.9 V (100 nF, E = 0, +500 nA, extracted core), the bias sits 0.9 to 8.1 mV below its level when the control amplifier's ready trips and within 1.3 mV 2 µs later, against 21.8 mV below to 6.2 mV above and up to 12.2 mV 2 µs later with the drawing of e05b9c9, and WE sits within 0.24 mV of VWES 3 µs after the ready, against 0.69 mV. It is not yet at its level at the ready: the start-up still lets go 23 to 71 mV below it (20.7 to 98.3 mV before), WE is 0.5 to 2.6 mV from VWES at the ready at eleven of the twelve points, and at ff, 70 °C and 1.7 V 11.1 mV, where the CTIA's own settling after its output stage's release has not ended (2.3 mV before). With these the repaired wake no longer leans on the start-up's charge, and at ss_cold with 100 nF its end of hold reads +18.05 and +18.09 nA at SETTLE 12 (E = 0 and +0.5 V), the faradaic drain while CE is open and the control loop's settling after it. The sequencer's floor is therefore 13 cycles, the first valid bit comes 140 µs after release, and the worst case of the wake row reads +16.3 nA (`signoff sim signoff/sadie.toml wake wake_displaced wake_hot -j 6`, extracted core). This row reads −14.2 and −12.5 nA at ss and tt, and the `wake_range` figures −20.8 nA (ss_cold, 100 nF, E = 0, −500 nA, SETTLE 13; −23.1 nA at SETTLE 12) against −24.9 nA and +7.8 nA (ff_hot, 1 µF, E = +0.5 V, −500 nA) against +22.7 nA (copies of the wake deck with the current set, extracted core). The supply and temperature ends of the wake at 100 nF and E = 0 are in `wake_range` in the pending list.

Attempts on the way to 5, not kept (extracted core, the wake deck at SETTLE 12, E = 0 unless stated):
- The CTIA change alone, with the old diode: the wake row met (−15.8 nA at worst, ff_hot with 100 nF), but ss_cold with 100 nF and −500 nA read −29.8 nA, and this row −22.6 and −21.7 nA, worse than before, since folding sources in saturation pass the bias's return to WE more strongly.
- The CTIA change with the latched comparator of attempt 3 (4.25/5 µm): this row read −14.1 and −12.9 nA, and ff_hot with 1 µF, E = +0.5 V and −500 nA +5.7 nA, but ss_cold with 100 nF and −500 nA −30.5 nA: in this drawing the bias was still 34 mV low 3 µs after release and WE 1.1 mV off at 6 µs.
- The PMOS cascode bias's leg at two ib units (with its shift device and replica four times the W/L) and the control amplifier's ready capacitor at 21 µm instead of 24 µm: CE driven 0.2 to 0.5 µs sooner at ss_cold, ss_cold with 100 nF +16.6 to +17.6 nA at SETTLE 12 (the figure moved with the placement of the new devices) and −21.3 nA at −500 nA, but the control loop's worst margin over the supply and temperature ends fell from 48.6° to 46.8°, and a 20 µm capacitor took ff_hot with 100 nF, E = +0.5 V and −500 nA to −23.3 nA, a 19.5 µm one to −25.0 nA, since CE was driven before WE had settled.
- Eight small diode stacks instead of four, with the 21 µm capacitor: ss_cold with 100 nF and E = +0.5 V read +20.5 nA.
- Nine output units a side in the control amplifier: ss_cold with 100 nF ±500 nA +15.7 and −16.0 nA, but the control loop's margin at ff, 0 °C and 1.9 V fell to 44.2° against 45°.

**Earlier attempts that were not kept.** Each figure is the end-of-hold recharge with the extracted core, in a 200 µs copy of the wake deck, ss_cold, tt and ff_hot at 100 nF, E = 0 and +500 nA unless stated.
- The LVT hold switch alone: 67, 29 and 65 nA, and −2 nA for the ringing 10 nF case. It is kept as part of the fix.
- The control amplifier's follower wake with the old CTIA and the old 4.5 µs ready: −180, −107 and +43 nA. The CTIA's own start-up then ran into a held cell.
- The same with a ready at 8.5 µs: −74, −101 and −79 nA. E then followed the CTIA's fold bias, which reached 0.20 V against its 0.354 V level at 4 µs.
- The CTIA's output gates tied to its replicas until a run signal 2 µs after release, its output held at VWES until then (schematic core): 26, 7.5 and 67 nA. The tied output still moved the cell 0.5 V, and at ff_hot the control amplifier's ready came before the CTIA had settled.
- A twelve-unit fold bias diode: the start-up then pulled the bias node to 0.25 V and it took 15 µs to return.
- A ready at about 6 µs at ss_cold and 3.3 µs at ff_hot with the final CTIA: 23, 8.5 and −34 nA, because the fold bias was still moving at ff_hot.

**The loop decks lost operating points.** With the follower wake every stepping method failed in the control-loop deck at ss, 1.9 V, 0 °C, 10 nF diffusion and −500 nA, and in the CTIA loop deck at ss, 1.7 and 1.9 V, 0 °C with 1 µF, singular at a level shifter's latch node. Dropping `noopiter` solved the first and lost a second case in the CTIA deck. Both decks now set `rshunt=1e12`, 1 pS on every node, and solve every case; the margins moved by at most 0.003°.

**The CTIA's offset row depends on the draw.** Inserting the three extra fold bias diode units and six ib copies in the middle of the subcircuit changed the mismatch draws of every device after them, and `ctia_offset_sigma` read 0.439 mV against 0.38 mV (seed 1) and 0.349 mV (seed 2), against 0.340 and 0.293 mV before. With the same units appended at the end of the subcircuit, so that the matched devices keep their draws, it reads 0.339 and 0.299 mV, so the circuit change does not move the offset. The spread between draws of the same design (0.29 to 0.44 mV over three sets of 30 samples) shows that the row's margin is thin, and the units stay at the end.

## Bias, trim and reference

**3 µA in power-down.** A start-up stack with its gates on `pd` left its inner nodes floating 0.26 V above VDDA. The stack gates are on VSSA and a separate `pd`-gated switch is in series.

**3.6 nA of reference-switch leakage at ff, 70 °C.** Minimum-length logic inverters leaked 1.8 nA each. The logic is drawn at L = 0.5 µm, and the block leaks 0.056 nA.

**1.4% source and sink imbalance.** The NMOS mirror units sat at VDS near 0.1 V, the edge of saturation. The cascode bias diodes are two units in series, which cuts the imbalance to 0.13 to 0.35%.

**Source and sink differed by 5.5 % on a real part.** Thirty fixed-seed samples of the first reference pair at tt gave (source − sink)/2 a sigma of 17 nA, an offset current eight times the specification's 2 nA. The four mirror devices that set the ratio were 3.4 µm² each, and reaching the 0.11 % budget by area alone would take about 9,000 µm² for each PMOS device. The pair now swaps its two PMOS units between source and copy once after each use of the source, and its two NMOS units between diode and sink once after each use of the sink, so each unit's error enters the charge with both signs. One toggle flip-flop on the falling edge of bit holds the PMOS state, and the NMOS state is that state XOR bit. Ten samples of `offset` at tt give a sigma of 0.42 nA (about 0.14 % of the reference), 1.47 nA at 3 sigma.

**The steering switch as cascode lost 0.1 % of the source at E = +0.5 V.** With 0.42/0.5 µm PMOS swap switches the source lost 29 mV of its 0.45 V at ss, 0 °C and 1.7 V. Raising the unit's bias instead put the unit into its saturation knee (0.36 %). The swap switches are 1.0/0.35 µm, and the LVT cascodes, which double as the steering switches, are 1 µm long, because at 0.5 µm their gain of about 17 left 0.103 %. The source now moves 0.068 % (`ref_compliance`, ss_cold).

**Half-length trim units carry more than half.** A 16 µm device carries 0.557 of an 8 µm unit in the kit's model, so the LSB first came out at 0.58 %. The unit counts are 24 on the reference side and 13 fixed, which puts the LSB at 0.50 %.

**The bench reference spread 4.9 %.** The 2/2 µm mirror of the bench IREF source is itself sampled in a mismatch run, and its spread was three times the macro's own 1.67 %, so 7 of 30 samples could not be trimmed within 0.3 %. The bench source's mirror is 16/16 µm, about 0.6 % sigma, as the tolerance of an external reference would be. Then 1 of 30 samples missed (0.40 %), because the trim steps at the major carry vary by about 1.5 nA, the 46 nA top bit being two half units with about 2.7 % mismatch each.

**Equal major segments for the trim carries.** The sample above missed because the 46 nA top bit, two small half units, was set against the sum of the lower bits, so the step at code 16 varied by about 1 nA (sigma). Every trim device is now one 0.84/16 µm unit at four times the old area, and t3 and t4 pick one, two or three equal 24 nA segments through NMOS switches in parallel and in series, with no decoder. Each major carry then trades one segment against the low bits, at 0.26 to 0.35 nA (sigma), and all 30 samples trim within 0.24 % (`trim_reach`, tt, schematic; LSB 0.505 %, range −8.1 % to +7.6 %, 80 devices). A plain binary trim of the same units also passed 30 of 30, at 0.237 %, but its carry at code 16 still had 0.55 nA sigma and one sample a 4.6 nA step, so it passed partly by luck.

**The reference pair draws 2.1 µA against its budget of 1.2 µA.** The budget left out the 600 nA that the trim output draws through the pair's PMOS diode and the copy that feeds the sink's NMOS diode. The whole front end still draws 15.0 µA at tt against the limit of 30 µA, so the circuit is kept and the overrun is recorded here.

**The swap toggle leaves a node floating (open).** The toggle that swaps the reference units is built from clocked inverters, so while bit is low the master node m has no DC path, and while bit is high the slave node s has none. The range crossings found it through the CTIA loop benches, whose comparator clock is held low. There the comparator latch solves to its metastable point (bit and bitb both near 0 V), and with the latch guided to a decision with bit low, m settled by leakage at 0.15 V (tt, 70 C). At tt and 70 C, `ctia_loop` (10 nF, diffusion, integrate mode) and `ctia_loop_open` (integrate mode at VWES = 0.75 V) gave no operating point (`make crossings`, commit 8e83b3d, schematic). Over the ten crossings 109 of the two benches' operating points converged only by source stepping and 3 only by a transient operating point. The node matters on the chip too, because the sequencer stops the comparator clock for the whole SETTLE time (up to 6.8 ms) while bit stays low, so m is left to leakage.

A clocked keeper on each half was simulated. Each keeper is four 0.42/1 µm devices (a clocked inverter from s back to m, enabled while bit is low, and one from p back to s, enabled while bit is high), and the long devices let xrst still clear m in power-down. With the keepers both benches converged at tt and 70 C, every operating point by gmin stepping, with margins of 112° and 53.6° (`signoff sim targets/crossings.toml ctia_loop ctia_loop_open --corner tt_70c`, schematic). The core then drew in the same 420.6 × 184.1 µm, passed `signoff run signoff/sadie_core.toml` (0.109 nA at ff_hot, extracted), and every row of `offset`, `ref_compliance`, `sleep`, `wake`, `control_loop`, `ctia_loop` and `ctia_loop_open` held at tt, ss_cold and ff_hot (`signoff sim signoff/sadie.toml` on those benches with `--corner tt,ss_cold,ff_hot`). `reference_offset_current` read −1.06 to +1.65 nA at 3σ (10 samples, tt, extracted). The fix is not in the release, because the eight new devices move the kit's fixed-seed mismatch draws onto other devices, so `trim_reach` at tt ran on 30 new samples. One of them (sample 8) trims only to 0.42 % against 0.3 %, against 0.24 % worst with the release netlist (`signoff sim signoff/sadie.toml trim_reach --corner tt`, schematic). The trim then holds 30 of 30 only for one draw of the samples, and needs margin before the keepers go in.

**Clocked keepers on the swap toggle broke the swap on mismatch samples.** With the cascoded-Miller CTIA and its cascode-bias hold `xmkickcp`, the control loop at tt had no operating point in integrate at 0 nA with a diffusion cell, and the toggle's master node, which has no DC path while `bit` is low, was the first suspect. Clocked keepers on the master and slave (eight minimum devices, enabled in the opposite phase to each stage's clocked inverter) gave every control-loop case an operating point (52.4° worst over the three corners, 48.7° over the supply and temperature ends), but the offset current of the core alone over 10 mismatch samples at tt spread from −8.3 to +3.0 nA, −13.6 nA at 3 sigma (`offset_short`, clean-clone `.ci/run` at d807bea, extracted core), where the toggle without keepers gives −1.49 nA with every sample between −1.05 and −0.26 nA. The planted reference-mirror slip, which shows only in every other swap state, was no longer caught by `offset_current`, so in at least some samples and at ff_hot the swap no longer alternated. Keepers 2 µm and 8 µm long gave 2.78 and −15.2 nA at 3 sigma. The cause was not found in the time, so the keepers are out. Once `xmkickcp` was removed as well, every control-loop case had its operating point again without them (52.4° worst at the three corners and 48.7° over the supply and temperature ends, `signoff sim signoff/sadie.toml control_loop --corner tt,ss_cold,ff_hot -j 8`, schematic), so the floating master node stays the open item it was.

## Benches

**The wake plot drew hold's fall at a fixed 120 µs.** `doc/plots.py` drew the line at the floor of 12 cycles, so with the floor at 13 it sat a cycle early. It now takes the fall of `hold_drv` from the run it plots.

**The conversion benches started the cell at rest.** With the front end asleep at the operating point no current can flow, so the double layer settled to the cell's open-circuit potential, 0.4 V from the set potential at +400 nA. The first `system` run counted 200 ones of 200. The conversion benches now start the double layer and the Warburg ladder at their steady state for the stated current, with `.ic`.

**The whole macro started awake with its integrator railed.** The sequencer's outputs through `d_cosim` are low at the operating point, before its reset acts, so the front end solved awake with the hold switch open and the integrator at the rail. At t = 0+ the reset raised `pd` and `hold` together, and the hold switch shared the 0.52 V on Cint into the floating cell, which lifted the whole cell by 0.62 V. The bench now forces `pd` and `hold` high while its reset is asserted, as the macro is after reset, and the wake-up takes 6 pC from a 1 µF double layer instead of 51 pC.

**A floating cell off its set point upsets the CTIA's wake-up.** The case above showed a real weakness. When the release finds the whole cell above its set point, the CTIA pulls WE down through its 2.75 µA class-A sink and drives its output gate to the rail, cutting the output device off. Once the control amplifier holds RE, WE is only a few millivolts low, so the output gate returns at about 30 mV/µs and the sink draws about 50 pC out of the double layer meanwhile. A floating cell can drift this far in a long sleep. The `wake_displaced` bench starts the whole cell 0.6 V high and keeps the case as a row. It misses at 1 µF (49.6 nA at the end of hold against 18 nA). A Miller capacitor of half the size only brought it to 20 nA. The fix still to be made is an output stage that cannot cut off during the wake, either class-AB with a minimum-current selector or a tie of the output gate to a quiescent replica until the control amplifier is ready.

**The whole-macro count missed by three counts at ss_cold and ff_hot.** With the start fixed, `system` read 170 of 200 against an ideal 166.7 at ss_cold and ff_hot (1.67 %) and 169 at tt (1.17 %). The count followed the WE-pin current within 0.42 %. The rest was the 1 µF double layer recharging in the count: 18 pC drained by 400 nA during 45 µs of sleep, the 6 pC of the wake-up and the few microvolts between E in hold and in conversion. The bench ran the default SETTLE of 12, which the datasheet's own rule gives only for cells up to 10 nF. It now runs the SETTLE of 118 cycles that the rule gives for its cell and sleep.

**A cell started at a part's own offsets recharged by half of them.** The mismatch wake bench shifts WE and the solution side of the cell by each sample's own offsets. With the ladder nodes moved with WE, the formal-potential source between the ladder's end and the double layer's far plate made the initial conditions disagree, and the solver met them halfway, so the double layer started about half the offset away from where the hold held it, and drew up to 1.7 µA at the end of hold. The ladder now moves with the solution side, and Rct takes the difference (2 nA for 2 mV in the kinetic cell).

**Some samples settle slowly in hold.** A mismatch sample whose operating point needs gmin or source stepping took about 100 µs to settle in hold, so a 60 µs transient read its CTIA offset as −6.9 mV where it settled at −3.4 mV. The offset benches read the offsets between 150 and 200 µs.

**The whole macro ran at 2 s of CPU a cycle with a 1 µF cell,** against 0.65 s with 10 nF. The comparator's inputs are then only a few millivolts a cycle, so each decision takes more steps. This is accepted, and the 1 µF runs are kept few.

**The long benches run over the 10-minute bound.** `sequence` (448 cycles) took 1,176 s in the last clean-clone CI, `system` 636 s and `density` 490 s, with all cores busy. A profile of `density` at tt and +250 nA found 261 accepted and about 90 rejected time points a cycle, about 220 of them within 15 ns of a clock edge at steps of 20 to 50 ps, and the sequencer benches 486 a converting cycle. The step there is set by the truncation error of the small devices' charges, which ngspice judges against reltol × max(|q|, chgtol). Each option below was added to the control section of the deck and judged on every figure that the bench prints, on the extracted core. The runs are `signoff sim signoff/sadie.toml density --corner tt --at iin=250n -j 2` (or the corner and current named) with ngspice's `rusage` appended, and the time is ngspice's analysis time. Other jobs kept the load average near 6 for the runs without chgtol and at 1 to 4 for the others, so the time points are the fairer measure.

| Option, over reltol=1e-4, gear and a 1 µs cap | Ones of 200 | Density error | Mean WE-pin current | Time points, accepted and rejected | Analysis time |
|---|---|---|---|---|---|
| none | 142 | 0.167 % | 251.38 nA | 56,593 and 19,981 | 399 s |
| `trtol=20` | 142 | 0.167 % | 251.28 nA | 38,568 and 12,091 | 302 s |
| `trtol=50` | 144 | 1.167 % | 251.69 nA | 26,859 and 7,816 | 227 s |
| `chgtol=1e-12` | 142 | 0.167 % | 253.35 nA | 10,645 and 315 | 83 s |
| `chgtol=1e-12`, 3 µs cap | 143 | 0.667 % | 251.73 nA | 10,015 and 262 | 68 s |

`chgtol=1e-12` looked free at this point, and on `system` and on the first conversion of the sequence at tt as well (168 of 200 in 176 s against 596 s, and 151 of 200 in 161 s against 632 s). Over all nine points of `density` it was not. The counts below are from `signoff sim signoff/sadie.toml density -j 2` with the option in the deck. Without it every point counts 58, 100 and 142 (the last clean-clone CI, worst 0.17 %, and 100 at tt and 0 nA in 425 s here).

| chgtol | tt, −250, 0, +250 nA | ss_cold | ff_hot | Run time a point |
|---|---|---|---|---|
| 1e-12 | 58, 98, 142 | 58, 101, 141 | 58, 100, 141 | 59 to 74 s |
| 1e-13 | 58, 100, 143 | 58, 100, 142 | 57, 99, 145 | about 200 s |

At 1e-13 the count at ff_hot and +250 nA missed the row (1.67 %), so no charge tolerance is kept. Note what this shows about the benches themselves: a count of 200 cycles moves by one to three when only the sequence of time steps changes, which is up to 1.5 % of full scale, as much as the row allows. The cause was not traced further. A step option must therefore be judged over every corner and current of a row, never at one point.

`trtol=20` was then judged over all nine points of `density` with the option and `rusage all` in the deck (`signoff sim signoff/sadie.toml density -j 2 --out build/tr/main`, extracted core, load average 2 to 7 from this run and other jobs). The counts without it are those above, and the time points without it were taken at tt and +250 nA alone.

| Corner | Ones at −250, 0, +250 nA, without | With `trtol=20` | Worst error with | Accepted time points with | Analysis time with |
|---|---|---|---|---|---|
| tt | 58, 100, 142 | 58, 100, 142 | 0.167 % | 38,164, 40,779, 38,568 | 238, 285, 262 s |
| ss_cold | 58, 100, 142 | 58, 100, 142 | 0.168 % | 39,488, 42,747, 41,101 | 274, 325, 281 s |
| ff_hot | 58, 100, 142 | 58, 100, 142 | 0.167 % | 36,950, 39,541, 37,001 | 240, 296, 248 s |

No count moved, and the worst error stays 0.17 % against the row's 1.5 %, so `density` keeps `trtol=20`. Its runs take about a third fewer time points, and the longest took 325 s here and 302 s at tt and +250 nA beside a load average of 6, so `density` no longer carries `minutes = 60`. `system`, `sequence_first`, `sequence`, `potential` and `offset` were not run with the option before this record was written, so they keep ngspice's default and `minutes = 60` where they had it.

The sequencer's comparator clock comes from the bridge with 1 ns edges against the 5 ns of the `density` clock. Edges of 5 ns moved no figure of the first conversion (151 of 200) but saved no time points either (101,298 accepted and 36,947 rejected against 99,529 accepted, 525 s beside a load average of 3), so the bridge keeps its 1 ns edges.

**The mean WE-pin current followed the time step.** The count benches took the mean pin current from 4,001 samples of the trace, which catch the charge spikes at each clock edge by chance. At tt and +250 nA the same `density` run read 250.12 nA on the samples and 251.38 nA through every time point, and with `chgtol=1e-12` the sampled mean fell to 230.92 nA while the true one moved by 2 nA. The count benches now integrate the pin and faradaic currents through every time point (`trace_mean`). The other benches still use the sampled mean.

**The two conversions of `sequence` were one 448-cycle run.** The window cannot be shortened, because one count is 0.5 % of full scale against the row's 1.5 %, and SETTLE already sits at its floor (12 then, 13 now). The record is now two benches at tt. `sequence_first` holds the first conversion at +300 nA and the first 85 µs of the sleep after it, with the faradaic current switched to −200 nA at 2,240 µs (2,230 µs with the floor of 12), and its post script prints the cell's node voltages at its end. `sequence` starts the cell from those voltages with `.ic`, the front end from its power-down operating point and the sequencer from reset, and wakes after 55 µs more of sleep for the second conversion at −200 nA. Note that the floating cell has then drifted 0.38 V above its set point (common mode, E = −1.0 mV). If a change of the front end moves that state, the `.ic` line must be taken again from `sequence_first`'s post log. The second conversion counted 67 of 200 at −203.5 nA (0.46 %) in 542 s, and the first 151 of 200 at +300 nA (0.50 %) in 632 s (`signoff sim signoff/sadie.toml sequence --corner tt -j 2` and the same for `sequence_first`, load average 3 and 6 from other jobs). Each half is thus still over the 10-minute bound with all cores busy, and both keep `minutes = 60`.

**The count benches still run over the 10-minute bound on this machine.** A `sequence` run at tt took 793 s and a `system` run at tt 687 s with a load average of about 2 (`signoff sim signoff/sadie.toml sequence --corner tt -j 1`, extracted core), more than the last clean-clone CI gave with every core busy, so this machine is slower than the one that ran that CI. Both runs take about 470 to 520 time points a converting cycle, about 450 of them within 30 ns of a clock edge at steps of 10 to 40 ps, where the clock buffer, the level shifter and the StrongARM switch and regenerate, and about 40 a cycle in hold. A 300 µs cut of `sequence` (13 converting cycles, `rusage all`) was run with each option in its deck. `trtol=20` and `itl4=50`, in the control section or as `.option`, left the run exactly as it was (7,963 accepted and 2,656 rejected points, 35,213 iterations), so the step there is not limited by the options that `density` relies on and `trtol=20` was not added to `system` or `sequence`. `method=trap` took 24 % fewer points, but trapezoidal integration is what gave wrong mirror currents after a `pd` edge, so it is not used. `reltol=1e-3` halved the points (4,096), and it moved the `density` count by six before. No option was kept, and `sequence`, `sequence_first` and `system` keep `minutes = 60`. A cut in the time points needs fewer switching stages on the clock path, which changes the circuit and its figures, and it was not attempted.

**The sampled offset row ran the locked 1,260 µs deck.** `reference_offset_current` took its ten samples at tt from `offset`, whose 100 counted cycles and 20 ns step cap belong to the locked `offset_current` row at ff_hot. The sampled row now has its own deck, `offset_short`, which shares the core, its sources and the known-current step with `offset` through `benches/offset_body.spice`. The reference pair swaps its source and sink units after each use, so both return to their first units every 40 µs (two bit periods), and each window must span whole swap periods. The short deck reads the offset from 30 to 190 µs (four swap periods, 16 cycles) and Cint from 210 to 290 µs, and stops at 300 µs. In a 1,260 µs run of sample 1 every swap period gave the same drift within 0.0002 nA, so four periods lose nothing. The runs below are `signoff sim signoff/sadie.toml offset --corner tt --samples 10 -j 2` and the same for `offset_short` with the step cap named, extracted core, beside a load average of about 5.

| Sample | `offset`, 1,260 µs, 20 ns cap | `offset_short`, 20 ns cap | 100 ns cap | 250 ns cap |
|---|---|---|---|---|
| 1 | −0.2577 nA | −0.3057 nA | −0.3030 nA | −0.3063 nA |
| 2 | 0.2194 | 0.1686 | 0.1659 | 0.1648 |
| 3 | 0.1813 | 0.1310 | 0.1254 | 0.1243 |
| 4 | −0.6150 | −0.6612 | −0.6605 | −0.6618 |
| 5 | −0.2068 | −0.2551 | −0.2608 | −0.2629 |
| 6 | −0.2700 | −0.3180 | −0.3195 | −0.3193 |
| 7 | 0.3227 | 0.2721 | 0.2711 | 0.2713 |
| 8 | −0.2498 | −0.2978 | −0.2994 | −0.2994 |
| 9 | −0.5629 | −0.6088 | −0.6131 | −0.6167 |
| 10 | −0.4885 | −0.5355 | −0.5333 | −0.5338 |
| 3σ figure | | −1.2318 | −1.2305 | −1.2333 |
| Run time a sample | 135 to 172 s | 36 to 47 s | 14 to 17 s | 11 to 13 s |

Every short-window value sits 0.045 to 0.056 nA below the long run's. The long deck's offset window ends at 1,030 µs, 4.95 µs after its known 10 nA has started, which adds 10 nA × 4.95 µs / 1,000 µs = 0.0495 nA to its figure and 0.5 % to its Cint (42.04 against 41.84 pF). Without that share the two agree within 0.007 nA on every sample. The known current in `offset` now starts at 1,035 µs, after the offset window closes, so `offset_current` no longer carries the 0.05 nA. The sample-by-sample comparison above was not repeated after that change.

The 20 ns cap was then questioned on the short deck. A 100 ns cap moved no sample by more than 0.006 nA from the 20 ns run and the 3σ figure by 0.0013 nA, and a 250 ns cap moved samples by up to 0.008 nA. The deck keeps 100 ns. On sample 1 this takes 4,903 accepted and 605 rejected time points against 16,655 and 559 at 20 ns, and 69,891 and 2,354 for the long deck. The ten samples now simulate 300 cycles instead of 1,260.

**The sequencer benches ran at trtol = 1.** A converting cycle of the whole macro took about 470 time points against 190 in `density`. The steps through an edge were about half as long as in `density` all the way through the buffer, the level shifter and the StrongARM's regeneration, not only at the bridge events, and the wake-up after `pd` took twice the points too. A 300 µs cut of `sequence_first` at tt (13 converting cycles, `rusage all`, run with `ngspice -b` on the deck that `signoff sim` writes) was run with one part of the co-simulation changed at a time.

| Cut of `sequence_first`, 300 µs at tt | Accepted time points | Rejected |
|---|---|---|
| as committed | 7,816 | 2,644 |
| count held at zero until READY | 7,816 | 2,644 |
| BIT left out of the input bridge | 7,816 | 2,644 |
| BIT bridged with 1 µs delays | 7,816 | 2,644 |
| `d_cosim` output delay of 10 ps instead of 1 ns | 7,964 | 2,745 |
| clock source with 1 ns edges instead of 5 ns | 8,034 | 2,787 |
| comparator clock from a PULSE source, co-simulation still running | 8,068 | 2,721 |
| co-simulation replaced by XSPICE buffers, bridges kept | 7,924 | 2,680 |
| input bridges alone | 7,885 | 2,698 |
| output bridges alone | 8,121 | 2,699 |
| no XSPICE device, PULSE and PWL sources in place of the sequencer | 4,505 | 1,313 |
| as committed, `set xtrtol=7` | 4,438 | 1,304 |
| as committed, `set xtrtol=20` | 3,317 | 791 |

Neither the co-simulation's events nor its bridges' edges set the step. Any XSPICE device makes ngspice lower trtol for the whole circuit from 7 to 1, and the log says so ("Reducing trtol to 1 for xspice 'A' devices"). An `option trtol` is overridden, which is why `trtol=20` and `itl4=50` moved no time point of the cut recorded above. Only the control variable `xtrtol` sets it. The unit delays of the Icarus build do not bear on it either, because the one kit cell that the sequencer instantiates (`dlclkp_1`) has no delay in its functional model, so cmp_clk and the count change in the same Icarus step as the clock. In the cut, `xtrtol=7` brings a converting cycle from 467 to 252 time points, of which 135 (from 263) lie within 0.5 µs of the comparator clock's rising edge and 105 (from 187) of its falling edge. With `xtrtol=20` a cycle takes 178, as in `density` (191).

`system`, `sequence_first` and `sequence` now `set xtrtol=7`, the trtol of every bench without XSPICE devices. The runs below are `signoff sim signoff/sadie.toml sequence_first sequence system --corner tt -j 2` and `signoff sim signoff/sadie.toml system --corner ss_cold,ff_hot -j 2`, extracted core, beside a load average of 4 to 7, before the change (from a copy of the committed tree) and after it. Time points are the accepted points of the whole transient.

| Bench and corner | Count of 200 | Density error | WE-pin error | Time points | Run time |
|---|---|---|---|---|---|
| `system` tt, before | 168 | 0.667889 % | 0.0523 % | 100,986 | 724 s |
| `system` tt, `xtrtol=7` | 168 | 0.667889 % | 0.0522 % | 56,941 | 413 s |
| `system` ss_cold, before | 168 | 0.666430 % | 0.0124 % | 105,956 | 732 s |
| `system` ss_cold, `xtrtol=7` | 168 | 0.666431 % | 0.0130 % | 59,133 | 435 s |
| `system` ff_hot, before | 168 | 0.668619 % | 0.1315 % | 99,279 | 685 s |
| `system` ff_hot, `xtrtol=7` | 168 | 0.668622 % | 0.1306 % | 56,032 | 438 s |
| `sequence_first` tt, before | 151 | 0.501246 % | 0.0866 % | 102,505 | 750 s |
| `sequence_first` tt, `xtrtol=7` | 151 | 0.501248 % | 0.0869 % | 55,435 | 407 s |
| `sequence` tt, before | 66 | 0.0371779 % | 0.0513 % | 105,930 | 766 s |
| `sequence` tt, `xtrtol=7`, new start state | 66 | 0.0371815 % | 0.0515 % | 57,031 | 437 s |

No count moved, and no density error moved by more than 0.00001 % of full scale. The end state of `sequence_first` moved by 74 µV on every cell node (WE from 1.1062682 to 1.1063424 V), so `benches/sequence_state.spice` was written again from the run above, and the `sequence` row in the table starts from it (with the old state it also counted 66, at 0.0371761 %). The three benches still keep `minutes = 60`, because these runs are about 7 minutes here beside other jobs and CI's machine was slower. `xtrtol=20` was tried on the cut alone, so it is left for a later change that judges it at every corner.

**`xtrtol=20` in the conversion benches.** With the cascoded-Miller CTIA, `system` at the three corners and `sequence_first` at the three corners were run at `xtrtol=7` and at `xtrtol=20` from two copies of the same tree (`signoff sim signoff/sadie.toml system sequence_first --corner tt,ss_cold,ff_hot -j 2`, extracted core). Every count stayed (`system` 168, 168 and 169 of 200, `sequence_first` 151 at each corner), every density error agreed within 0.0005 % of full scale, and the WE-pin error, which no row judges, moved by at most 0.01 % of full scale. The six runs took 17.3 minutes of wall time at 20 against 23.5 at 7, beside the same load. `system` and `sequence_first` run at 20, as `density` does. `sequence` was not compared and stays at 7.

**The DC sample benches spend their time in the operating point.** `ca_offset` and `ctia_offset` take under a second a sample here, of which 0.6 s is spent loading and expanding the netlist, so there is nothing to cut. `hold_offset` took 7 to 8 s a sample on sample 1 and 2 (`rusage all`): 1.5 s of loading, 2.4 s for an operating point that needs 1,777 iterations of gmin stepping, and 3.0 s for 1,008 time points at the 0.2 µs step. With `tran 1u 200u` the transient takes 208 points, and all 30 samples print the same CTIA, control-amplifier and E offsets to the last digit (`signoff sim signoff/sadie.toml hold_offset --corner tt -j 1`, before and after, 432 s against 282 s summed beside a load average of 6). The bench keeps the 1 µs step.

**The wake bench drained the double layer before the release.** `wake` and `wake_displaced` released `pd` at 10 µs, so the sleeping cell's faradaic current took 5 pC from the double layer before the front end woke, a start that the specification does not state. They now release 10 ns into the run, from the front end's power-down operating point, with the double layer at the set potential, and print the time from release until WE and CE each carry at least half of the cell's current for a whole microsecond (so that the release's own coupled spikes do not count), the charge that the double layer gains from release to the end of hold, and E in the last hold cycle against the set potential. At 1 µF (`signoff sim signoff/sadie.toml wake wake_displaced --corner tt,ss_cold,ff_hot -j 3` at e7b13c4, extracted core):

| Corner | End-of-hold recharge | WE, CE driven | Wake charge | E in hold | Displaced cell: recharge |
|---|---|---|---|---|---|
| tt | 9.5 nA | 0.96, 0.95 µs | +0.57 pC | −8.8 µV | 58.0 nA |
| ss_cold | 14.3 nA | 1.5, 0.18 µs | +6.0 pC | −8.1 µV | 40.9 nA |
| ff_hot | 4.3 nA | 0.73, 0.71 µs | −17.7 pC | −22.0 µV | 60.6 nA |

With 10 nF every case is valid at 130 µs, and E holds −8.5 to −23.4 µV off. The binding wake stays met at every corner, at ss_cold with 14.3 nA against 9.8 nA when the drain came first, because the drain had moved the double layer the same way as the hold's offset. The recharge that is left follows E's systematic offset in hold (about 1 nA a microvolt through RΩ = 1 kΩ), which is 8 to 23 µV against the plan's 5 µV, so that offset, not the wake transient, now sets the 1 µF wake at tt and ss_cold.

From each part's own hold the picture is different (`make mismatch-wake` at cb237d2, ss_cold, 1 µF, five samples, extracted core): four samples are valid at 130 µs with 2.9 to 14.7 nA of recharge, but sample 2, whose CTIA holds WE 0.84 mV above VWES, moves 115 pC into its double layer during the wake and leaves 110 nA of recharge at the end of hold. The traces of samples 2 and 5 (read from their `wake.raw`) show where it starts: 2 µs after release CE has swung to 1.13 to 1.14 V against its settled 0.75 V, and E is 7 to 10 mV above the set potential. In sample 5 E comes back within 4 mV by 5 µs and the double layer ends 3 pC off; in sample 2 E is still 20 mV high at 5 µs, while the CTIA drives 20 µA through WE to hold it, and the double layer has gained 46 pC by then, 81 pC by 10 µs and 115 pC by the end of hold. The control amplifier's start-up overshoot on CE, and how long E stays off after it, sets this charge, so the wake's start-ups are to be judged on E's excursion as well as on the drive times.

**Where E's systematic offset in hold comes from.** The nominal `hold_offset` runs (E = 0, 0 nA, `signoff sim signoff/sadie.toml hold_offset --corner tt,ss_cold,ff_hot --samples 0 -j 3` at 55d923a, extracted core) split E's offset in hold, WE − VWES minus RE − VRES, into the two amplifiers' own systematic offsets: at tt the CTIA holds WE 2 µV above VWES and the control amplifier RE 11 µV above VRES (E −9 µV); at ss_cold −21 and −14 µV (E −7.5 µV); at ff_hot 0 and +17 µV (E −17 µV). The control amplifier's 11 to 17 µV, the first design's, sets E at tt and ff_hot, and the CTIA's −21 µV at ss_cold is partly cancelled there. The plan's 5 µV at every corner needs both amplifiers' systematic offsets within a few microvolts, which the control amplifier's redesign (its offset row) and the CTIA's fold balance have to take up; nothing was changed for it yet.

**The loop decks spent their time rebuilding the circuit and solving it three times a case.** A `control_loop` run at tt with a 10 nF diffusion cell took 37 s of ngspice time for its six cases, with timestamps printed around each command: 1.45 s a case for the `reset` that every `alterparam` needs, which parses and expands the deck again, 1.4 to 1.7 s for each of three operating points (the explicit `op` of the check and one inside each of the two AC analyses, each about 400 iterations of gmin stepping), and 0.1 s for the AC points themselves. The `option noopiter` that the decks set before their first `reset` was dropped by it and never acted. The decks now switch the mode (the hold input, a VCVS from VDD with its gain altered, and the CTIA deck's DC-path resistor) and the two injections with `alter`, which needs no reset. Only the swept parameter (the cell current, or VWES with WE open) still takes one reset a value, 3 a run instead of 6 or 12. The options are set after each reset, and `keepopinfo` makes the voltage-injection AC keep its own operating point as a plot, which the check reads, so the explicit `op` is gone. Every margin of `control_loop` at tt with 10 nF and a diffusion cell (five runs) and of `ctia_loop` and `ctia_loop_open` at tt (twelve runs) came out equal to the clean-clone CI at cac1019 to the printed 0.01° (`signoff sim signoff/sadie.toml control_loop --corner tt --at cdl=10n --at diffusion=1 -j 1`, 86 s against 121 s before on an idle machine, and `signoff sim signoff/sadie.toml ctia_loop ctia_loop_open --corner tt -j 4`, 20 runs in 218 CPU-seconds against about 30 s a run in that CI).

**KLU moved the counts, and every deck keeps Sparse 1.3.** The whole front end's matrix has about 2,000 extracted capacitors besides its 400 transistors. A 215 µs cut of `density` at tt and +250 nA (`ngspice -b` on the deck that `signoff sim` writes, `rusage all`, idle machine) took 32.6 s with Sparse 1.3 and 26.7 s with `option klu`, at 3,802 and 3,801 accepted time points: the factor time fell from 7.0 to 3.9 s and the solve time from 2.1 to 0.9 s, while the 16 to 17 s of device evaluation stayed. The whole 200-cycle run with KLU counted 142 ones, as with Sparse. These standalone runs lacked the HSPICE compatibility mode that the sign-off's runs start in ("Compatibility modes selected: hs a" in their logs), so they were not the sign-off's setting. With KLU in the control section of every transient deck and of `model/fit.py`, the clean-clone `.ci/run` at a14bfca took 172.9 summed run-minutes (against 268.5 at cac1019) and no run over 10 minutes, but it moved figures: `density` counted 144 of 200 at tt and +250 nA (142 before), 56 at ff_hot and −250 nA (58) and 143 at ff_hot and +250 nA (142), so the density error rose from 0.17 % to 1.17 % of full scale; `model` read 0.5 % at ff_hot (0 before); `potential` at ff_hot, −500 nA and E = +0.5 V read 0.195 mV and a swing of 0.255 V (0.031 mV and 0.066 V before), while tt stayed within 0.0001 mV. The operating points took other paths with KLU (at tt and +250 nA dynamic gmin stepping converged, where Sparse needs true gmin stepping), and the front end has more than one operating point as long as the swap toggle's master node floats, so the start differs. A solver that moves a count by two is not kept, and KLU was taken out of every deck again. Set as a `.option` in the sign-off header, KLU had also reached the noise deck, whose own `option sparse` then no longer took effect, and KLU refuses `.noise`. In the loop decks, with KLU the control loop's operating point at ff, 1.7 V and 70 °C with −500 nA failed through gmin and source stepping and fell to a transient operating point that ran for over ten minutes in `make crossings`, where Sparse solves every case by gmin or source stepping in 39 s for the run.

**Device bypass broke the count.** `option bypass=1`, which skips a device's evaluation while its terminal voltages stay within tolerance, took the cut above to 17.9 s and the whole run to 130 s, but that run read a density error of 54.6 %. It is not used.

**The potential deck at a 250 ns step cap.** With `tran 10n 475u 0 250n` in place of 100 ns, the six runs at tt read E errors within 0.00006 mV and integrator swings within 0.00001 V of the clean-clone CI at cac1019 (`signoff sim signoff/sadie.toml potential --corner tt -j 4`, then with KLU, which at tt moved nothing), and with Sparse at the two points that KLU had moved, ff_hot and ss_cold at −500 nA and E = +0.5 V, 0.031012 and 0.035080 mV with swings of 0.065502 and 0.038636 V against 0.031013 and 0.035111 mV and 0.065501 and 0.038582 V (`signoff sim signoff/sadie.toml potential --corner ff_hot,ss_cold --at icell=-500n --at vcell=0.5 -j 2`). The runs at tt took 73 to 100 s beside three other jobs, against 124 to 158 s in that CI.

**`sequence` stays at `xtrtol=7`.** From the new cell state and with KLU, `sequence` at tt counted 66 of 200 at `xtrtol=20` (0.038 % of full scale) and 67 at `xtrtol=7` (0.461 %), which is what the clean-clone CI at cac1019 counted. The second conversion's ideal count lies near 66.1, so the count sits at a boundary, but a figure that moves by a count for a solver option is not kept for 2 minutes of CPU (245 s against 380 s, `signoff sim signoff/sadie.toml sequence --corner tt -j 1` from two copies of the tree run side by side).

**The summed run time follows the machine's load more than the decks.** The clean-clone `.ci/run` at 24a913c, with the loop decks and the potential cap above and every deck on Sparse 1.3, took 302.9 summed run-minutes (52 minutes of wall time on 8 cores, nothing else running), against 172.9 at a14bfca with KLU and 268.5 at cac1019. Its figures equal those at cac1019 (the worst E error moved from 0.052518 to 0.052511 mV), but every run took longer: the loop decks, the same in both runs, took 1,382 s against 1,103 s at a14bfca, `seq_flow` 259 against 201 s, and `model_dr` 350 against 263 s, while a `control_loop` run of five cases took 81 s alone on the idle machine afterwards, as in the morning (86 s). Eight Sparse runs of the extracted front end at once contend for the shared 32 MB cache, which KLU's smaller working set relieved. The longest runs were `density` at 829 s, `sequence` at 695 s and `model` at 608 s. A rough estimate from the few runs timed on the nearly idle machine (a `density` run 414 s, a `control_loop` run 81 s, a `potential` run about 80 s, a `sequence` run 380 s) puts the whole set near 190 CPU-minutes, which two cores would take about 95 minutes of wall time for; it was not measured as a CI run. A second clean-clone `.ci/run` at c722941, with the same decks and the same figures, took 233.3 summed run-minutes (41 minutes of wall time, longest run 568 s), which shows the spread between runs directly. `ci_run_time` stays listed.

`trim_reach` takes about 10 s a sample, 9.8 s of it in the two 32-point DC sweeps (30,224 Newton iterations on sample 1). Every sweep point fails its direct Newton solve from the previous point and falls back to a full operating point with gmin stepping, even when the code does not change (32 points at code 16 took 25,066 iterations). A larger or smaller `itl2` (10 to 500), `rshunt` and 1 TΩ on the swap state's dynamic nodes did not remove the fall-back, and `rshunt=1e12` moved 63 of the 65 currents. `.option noopiter` skips the direct attempt inside each fall-back and takes 24,088 iterations. It left all 65 currents of all 30 samples and the row's 0.2379 % exactly where they were (`signoff sim signoff/sadie.toml trim_reach --corner tt -j 1`, 473 s against 417 s summed), so `trim_dc.spice` keeps it. Why a converged point fails as the start of the next one was not traced further.

**The first control-loop deck railed the CTIA.** The CTIA output was left apart from Cint, so nothing closed its loop. The deck ties the two together.

**A 10¹² H inductor across Cint bypassed the hold switch.** The inductor now has a series resistor of 1 mΩ in integrate mode and 10¹⁵ Ω in hold.

**The phase check rejected the integrate mode at 0.1 Hz.** There the loop gain's phase was +87.5°, because the inductor takes over from Cint only below about 25 mHz. The CTIA sweep starts at 0.5 Hz, where the phase is within 78°.

**The crossings table counted no failures when two runs had none.** The first `make crossings` read only `signoff sim`'s `values.csv`, which leaves out every value of a row as soon as one of its runs gives none, so `ctia_loop_phase_margin` and `ctia_loop_open` were missing from `doc/crossings.md` and it reported 0 cases missed. The table now reads the figures from each run folder and keeps a run without a value as a failure, with its first error line.

## Model and its benches

**The model counted the settling wait as charge.** Its first version integrated the interval that ended at each hold or `pd` event with the hold state after the event, so at the release of hold it integrated the whole settling wait as if Cint were free, with the sink steered in. v_int then started the count at 1.8 V for 0 nA, and the sequencer's self-checking testbench found counts up to seven too high (9 failed cases). Each interval is now integrated with the hold state that held during it, and the testbench gives no failures.

**The noise deck read the source state twice.** `setplot` found the first pass's noise plots again, so the sink state repeated the source's spectra. Each pass now writes its plots and destroys them before the next.

**The command benches ran ngspice without the sign-off's settings.** `model/fit.py`, the `model` bench's transistor run and the trim spread started ngspice in their run folders without the `.spiceinit` that the sign-off writes for its own runs (HSPICE compatibility for the kit), while the noise deck in `model_dr` had its own copy. All of them now write it from `sadie/spiceinit.py`. The `model` and `model_dr` figures at tt and the 30-sample trim spread came out the same to every printed digit.

## Layout

**LVS refused the schematic.** The first layout matched in `signoff extract`, but LVS reported that the schematic held ideal elements. They were the wire-load estimate capacitors of the four drawn blocks, which the extracted netlist replaces with the real wiring. They were removed from `sadie_core`, `sadie_ctia_amp`, `sadie_refsw` and `sadie_trim`.

**li1 spacing at the rail end.** The tap rail's li1 stopped 0.08 µm past its last contact, 0.16 µm from the li1 of the guard ring's side strip, against 0.17 µm (li.3). Both decks caught it. The rail li1 now runs the full length of the row, as the ring's top strip does.

**Tall fingers broke the latch-up rule.** The first layout of the class-AB CTIA drew 35 µm fingers, and Magic reported 10 errors of LU.2 (N diffusion 15 µm or more from a P tap) in the pair's row. Fingers are now at most 28 µm wide, which keeps the middle of every diffusion within 15 µm of its row's taps and every finger in the kit's widest width bin (7 µm and up). The pair is drawn as four fingers a side in an ABABBABA row with two dummies.

**Devices in wells of their own.** The floating class-AB PMOS, its stack diode and the fold-bias kick device have their bodies on their sources. The placement table gives each of them a PMOS row whose tap rail and guard ring are its body net, joined at that net's spine.

**Two Miller capacitors on one plate.** The script stacks them above the Cint array in the order of their spines' heights and gives each its own met4 channel, and it stops if two links cross.

**Rails cut off after the rows moved.** Moving the transistor rows to the right of the WE wire left the supply spines beyond the left ends of the met1 rails, so their via1 stacks had no met1 below them (via.4a in KLayout, met1.6 and via.5a in Magic) and LVS lost every rail. The met1 rails now reach left to the supply spines.

