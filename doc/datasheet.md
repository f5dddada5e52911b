# SADIE datasheet

SADIE holds a three-electrode electrochemical cell at a set potential and converts the working-electrode current into a first-order delta-sigma bit stream at 100 kHz. The working electrode (WE) is the virtual ground of a capacitive TIA with a 40 pF MIM integrating capacitor. At each rising edge of the comparator clock a StrongARM comparator compares the integrator output with VWES. A one steers a 600 nA source into the integrator node for the next cycle, and a zero steers a 600 nA sink there. Both references run all the time and are steered to a dump when they are not on WE. The ones density over a window is therefore

D = (1 + I / 600 nA) / 2

where I is the mean anodic current flowing out of the WE pin into the cell. A control amplifier drives the counter electrode (CE) so that the reference electrode (RE) follows VRES. The cell potential is E = V(WE) − V(RE), set by V(VWES) − V(VRES).

The core (CTIA, Cint, hold switch, reference pair and trim mirror) is drawn, and every figure of a bench that holds it comes from its extracted layout (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. Each figure names the bench and corner that produced it and whether the core was extracted, and the electrical table comes from ngspice 45 in the last `.ci/run` (commit 5c23436). The noise, dynamic-range, model-fit and trim-spread sections still come from the run at commit f7bac3d, with the earlier CTIA, where their text names it. Model figures come from the real-number model in Icarus, fitted on the extracted core.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.7 to 1.9 V |
| VDD, VSS | supply | digital | sequencer and input buffers, same rail as VDDA |
| WE | inout | analog | working electrode, held at VWES |
| RE | input | analog | reference electrode sense |
| CE | output | analog | counter electrode drive, high impedance in power-down |
| VWES, VRES | input | analog | set voltages, 0.75 to 1.25 V |
| IREF | input | analog | 1.0 µA bench current, sunk |
| TRIM[4:0] | input | VDD | gain trim code, 16 at mid scale, driving NMOS switches only |
| CLK | input | VDD | 100 kHz |
| RST_N, START | input | VDD | reset, conversion request |
| SETTLE[15:0] | input | VDD | settling cycles before counting, at least 13 |
| WINDOW[12:0] | input | VDD | counted decisions, 1 to 4096 |
| COUNT[12:0], READY | output | VDD | ones count, held until the next START |

## Operation

The macro sleeps with the bias, both amplifiers, the reference pair and the comparator powered down, and with the comparator clock stopped on the VDD side. A conversion starts on a rising edge of START that the sequencer samples with two flip-flops, so START must stay high for at least two CLK periods. A START edge is accepted only while the macro sleeps, and READY clears when it is accepted. A shorter START pulse starts at most one conversion, and none if no rising CLK edge samples it high. COUNT clears when a START is accepted, and a WINDOW of 0 is raised to 1. The sequencer's self-checking testbench (`make seq-bench`, around the real-number model) checks each of these cases.

| Step | CLK edges | What happens |
|---|---|---|
| Request | 2 to 3 | START is synchronised and its rising edge taken |
| Wake | 1 | `pd` falls; the bias, the amplifiers and the reference start, and CE stays open until the control amplifier, which wakes as a follower on its own output, takes it over once the CTIA's fold bias has started, about 4.3 to 6.7 µs later |
| Settle | SETTLE (at least 13) | `hold` is high, the hold switch shorts Cint and the CTIA buffers VWES onto WE |
| Count | WINDOW | `hold` falls, the comparator is clocked on every CLK edge and each decision is counted one edge later |
| Finish | 1 | READY rises, `pd` and `hold` rise, COUNT holds its value |

SETTLE values below 13 are raised to 13. After a short sleep the double layer sits where the front end's own hold left it, and from there the floor of 13 lets double layers of 10 nF and 1 µF settle at every corner and also at 1.9 V and 70 °C, with at most 7.3 nA of recharge at the end of hold (1 µF). 100 nF, whose recharge time constant RΩ·Cdl = 100 µs is as long as the hold, takes longest: SETTLE 15 (160 µs) at ss_cold, tt and ff_hot, with at most 17.9 nA of recharge against 18 nA, and at 1.9 V and 70 °C SETTLE 16 (170 µs) with typical and SETTLE 17 (180 µs) with slow transistors, each at ±500 nA and E from −0.5 to +0.5 V (`make wake-settle`, extracted core). Released with the double layer exactly at the set potential, as in the wake-up row below, the floor leaves −20.8 nA of recharge at −500 nA with 100 nF at ss_cold and up to −28.6 nA at ss, 70 °C and 1.9 V (listed), and +7.8 nA with 1 µF at ff_hot, E = +0.5 V and −500 nA (copies of the wake deck, extracted core). After a long sleep the double layer has lost charge to the faradaic current, and that charge flows back through RΩ·Cdl into the count unless the settling wait covers it. The table gives the SETTLE that keeps this error within 0.2% of full scale for a 200-cycle count at 500 nA. It is computed from the cell model by `python3 -m sadie.settle_wait`. Its figures cover only the charge that the cell loses while asleep, not the charge that the wake itself moves.

| Cdl | 1 ms sleep | 10 ms sleep | 100 ms sleep | 1 s sleep |
|---|---|---|---|---|
| 10 nF | 13 | 13 | 13 | 13 |
| 100 nF | 47 | 70 | 93 | 116 |
| 1 µF | 451 | 681 | 911 | 1141 |

While `hold` is high the cycle means of E stay within about 0.03 mV of the set potential at tt, and they end the hold 7 to 9 µV below it (`hold_e_offset_uv` of `wake` at tt). Once the comparator runs, each sink packet shows as a dip of about 1 mV in one cycle's mean, the idle pattern of +500 nA (about one zero in twelve), and with 10 nF E ramps back by about 0.5 mV between packets.

![Cycle means of E after power-down release at tt](wake_tt.png)

The plot is made by `python3 doc/plots.py OUT` from the run folders of `signoff sim signoff/sadie.toml wake --corner tt --out OUT`, here of the clean-clone `.ci/run` at commit c8de4a4 with the core extracted.

## Electrical characteristics

Conditions: VDDA = VDD from 1.7 to 1.9 V, 0 to 70 °C, IREF = 1.0 µA, the committed trim code 15. Each figure is the worst over the corners that its bench runs (tt at 1.8 V and 27 °C, ss at 1.7 V and 0 °C, ff at 1.9 V and 70 °C), from the sign-off run of `signoff/sadie.toml` in the clean-clone `.ci/run` at commit c8de4a4. The benches marked (x) hold the extracted core, the others the schematic.

| Parameter | Condition | Value | Limit | Bench, corner |
|---|---|---|---|---|
| Cell-potential error | E = −0.5, 0, +0.5 V, ±500 nA, Cdl = 10 nF, mean of 30 converting cycles | 0.052 mV | ≤ 2 mV | `potential` (x), ff_hot |
| Ones-density error before and after trim | −250 nA at E = −0.5 V, 0 nA at E = 0, +250 nA at E = +0.5 V, 200 cycles, Cdl = 100 nF, converting from a settled hold, without a wake | 0.17 % of full scale | ≤ 1.5 % | `density` (x), tt |
| Input offset current | 100 cycles at zero input, Cint measured in the run | 0.28 nA | ≤ 2 nA | `offset` (x), ff_hot |
| Wake-up to the first valid bit | E = 0 and +0.5 V, +500 nA, Cdl = 10 nF, 100 nF and 1 µF, released with the double layer at the set potential, SETTLE 13 | 140 µs in all 18 cases, with +16.3 nA of recharge at the end of hold at worst (ss_cold, 100 nF) against 18 nA. In copies of the deck at −500 nA, 100 nF at ss_cold and E = 0 reads −20.8 nA, beyond 18 nA, and 1 µF at ff_hot and E = +0.5 V +7.8 nA. From the part's own hold point the floor gives a valid first bit with 10 nF and 1 µF, and 100 nF needs SETTLE 15 (160 µs) at every corner (`make wake-settle`) | ≤ 200 µs | `wake` (x), every corner |
| Power-down current of VDDA | CLK running, IREF source counted | 22.8 nA | ≤ 50 nA | `sleep` (x), ff_hot |
| Active supply current of VDDA | converting at ±500 nA, IREF source counted | 24.1 µA | ≤ 30 µA | `supply` (x), tt |
| Control-loop phase margin | Cdl 10 nF and 1 µF, kinetic and diffusion cells, −500, 0, +500 nA, hold and integrate | 50.0° | ≥ 45° | `control_loop`, ff_hot |
| CTIA loop phase margin | same cases | 49.8° | ≥ 45° | `ctia_loop`, ss_cold |
| CTIA loop phase margin with WE open | hold and integrate, VWES 0.75 to 1.25 V, also at 1.7 and 1.9 V and 0 and 70 °C of each corner | 53.2° | ≥ 45° (own row) | `ctia_loop_open`, ff, 1.7 V, 0 °C |
| Bias start-up | after `pd` release and after a 1 ms supply ramp | 0.48 µs | ≤ 100 µs | `bias_start`, ss_cold |
| Whole-macro conversion | 1 µF, +400 nA at E = +0.5 V, from sleep, SETTLE = 118 | 0.67 % of full scale (168 of 200) | ≤ 1.5 % | `system` (x), tt |
| Wake-up with the floating cell off its set point | whole cell 0.6 V high at release, 10 nF and 1 µF | 140 µs at every corner | ≤ 200 µs (own row) | `wake_displaced` (x), every corner |
| Wake-up at 1.9 V and 70 °C from the part's own hold | 100 nF, E = 0, −500 nA, hold falling 19 cycles after release | −14.2 nA of recharge at the end of hold at ss, −12.5 nA at tt | within ±18 nA (own row) | `wake_hot` (x), ss and tt at 1.9 V, 70 °C |
| Conversion from sleep | E = 0, 0 nA, Cdl = 150 nF, SETTLE = 13, 200 cycles counted from `pd` release | 0.00 % of full scale (100 of 200) | ≤ 1.5 % (own row) | `density_wake` (x), ss_cold |
| Two conversions with a sleep | +300 nA then −200 nA, 10 nF | 0.50 % of full scale (first), 0.46 % (second) | ≤ 1.5 % | `sequence_first` and `sequence` (x), tt |
| Control-amplifier offset sigma, untrimmed | 30 fixed-seed mismatch samples | 1.26 mV | ≤ 1.5 mV (stretch) | `ca_offset`, tt |
| CTIA input-pair headroom | VWES 0.75 to 1.25 V | 698 mV | ≥ 100 mV (own row) | `ctia_headroom`, ss_cold |
| Integrator swing from the comparator threshold | ±500 nA, E = −0.5, 0, +0.5 V, 10 nF | 0.074 V | ≤ 0.3 V (own row) | `potential` (x), ff_hot |
| Source current at E = +0.5 V against E = 0 | | 0.067 % | ≤ 0.1 % (own row) | `ref_compliance`, ss_cold |
| CTIA open-loop DC gain | VWES 0.75 to 1.25 V, output 0.45 and 1.55 V | 118.7 dB | ≥ 80 dB (own row) | `ctia_headroom`, ff_hot |
| Model against the transistors | ones density of 200 cycles, one current a corner | 0 % of full scale (model) | ≤ 1 % | `model` (x), every corner |
| Fitted reference at the committed code | mean of source and sink against 600 nA | 0.24 % (model fit) | within ±2.9 % (own row) | `model_dr` (x), ss_cold |
| Dynamic range | 4096-cycle count, noise from the `.noise` estimate | 73.5 dB (model) | ≥ 70 dB (stretch) | `model_dr` (x), tt |

## Matching and area

Each figure comes from fixed-seed mismatch samples at tt in the same run.

| Parameter | Value | Limit | Bench |
|---|---|---|---|
| Untrimmed potential offset of the whole front end in hold, 3σ of 30 samples | 2.98 mV, unmet (listed) | ≤ 2 mV (own row) | `hold_offset` (x) |
| CTIA offset, σ of 30 samples | 0.328 mV | ≤ 0.38 mV (own row) | `ctia_offset` |
| Control-amplifier offset, σ of 30 samples | 1.26 mV | ≤ 1.5 mV (stretch) | `ca_offset` |
| Offset current, (source − sink)/2, 3σ of 10 samples | 1.09 nA | ≤ 2 nA (own row) | `offset_short` (x) |
| Untrimmed potential offset of the whole front end, σ of 30 samples | 0.96 mV (mean 0.10 mV) | | `hold_offset` (x) |
| Offset current, σ of 10 samples | 0.28 nA (mean 0.23 nA) | | `offset_short` (x) |
| Trim residual at each sample's own code, worst of 30 | 0.24 % | ≤ 0.3 % (own row) | `trim_reach` |

The core's area is 180,320 µm² (520.0 × 346.8 µm), as `signoff` reports it for the drawn layout.

With a 1 µF cell that starts 0.6 V off its set point the front end gives a valid first bit at 140 µs at every corner, with at most 6.1 nA of recharge at the end of hold (ss_cold). That charge flows back into the count through RΩ·Cdl = 1 ms, so with cells near 1 µF a longer SETTLE than the table gives keeps it out of the count.

## Noise and dynamic range

The input current noise is an estimate from ngspice's `.noise` at the DC operating point. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here comes from a clocked simulation. The `noise` bench assembles the front end from its block schematics with the 100 nF kinetic cell at E = 0, closes the hold switch and steers the source or the sink into WE with a static bit. It reads the noise of the current into Cint and the hold switch, and averages the spectra of the two steering states, because a conversion near zero spends half its cycles in each. A second pass opens the hold switch, as in integrate mode, with the loop benches' bench-only 1e12 H inductor across Cint, and is printed as a check.

Two window averages of the one-sided current spectrum S_i(f) are printed, integrated from 1 Hz to 10 MHz:

σ²(W) = ∫ S_i(f) · sinc²(π f W) df

W = T = 10 µs gives the rms over one clock period (`i_noise_pa`), and W = 4096 T the rms over a whole count (`i_noise_count_pa`). Most of the noise is the voltage noise of the control amplifier and the CTIA, which the double layer turns into current. That current has no DC content, so it averages out over a count far faster than white noise of the same period rms would. Over a count the reference pair's flicker noise dominates instead.

| Estimate (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 10 Hz, hold | 12.2 pA/√Hz | 12.5 pA/√Hz | 11.8 pA/√Hz |
| Density at 1 kHz, hold | 74.6 pA/√Hz | 77.7 pA/√Hz | 73.9 pA/√Hz |
| Density at 10 kHz, hold | 79.2 pA/√Hz | 51.4 pA/√Hz | 88.3 pA/√Hz |
| Density at 100 kHz, hold | 13.6 pA/√Hz | 7.9 pA/√Hz | 26.1 pA/√Hz |
| rms over one period, hold | 12.2 nA | 9.0 nA | 15.0 nA |
| rms over a 4096-cycle count, hold | 57.0 pA | 58.2 pA | 55.4 pA |
| rms over one period, integrate-mode check | 2.5 nA | 2.3 nA | 2.9 nA |
| rms over a 4096-cycle count, integrate-mode check | 52.5 pA | 53.5 pA | 50.7 pA |
| Share of the period variance: control amplifier, CTIA | 64 %, 36 % | 67 %, 32 % | 62 %, 38 % |
| Share of the count variance: reference pair, control amplifier, CTIA, bench sources | 64, 26, 5, 4 % | 64, 26, 5, 4 % | 63, 27, 6, 4 % |

The cell's resistors add 0.2 % of the period variance. Note that the hold switch makes WE a much firmer virtual ground between 1 and 100 kHz than Cint does, so the period rms in hold is about five times the integrate-mode figure. The count rms, which sets the dynamic range, agrees within 10 %. The figures come from `signoff sim signoff/sadie.toml noise --corner CORNER -j 2` at commit e675c24.

The dynamic range is that of the real-number model over a 4096-cycle count:

DR = 20 log10(500 nA / σ_I)

Each count is turned into a current with the model's own parameters, Î = (ones / 4096) · (i_src + i_snk) − i_snk − i_os. σ_I is the rms error of Î about its mean over 32 seeded conversions at each of 16 inputs spread evenly over one count step (293 pA) about zero. The mean error is left out because it is a constant offset of about half a count, since the first period after hold always runs on the sink. The model's noise is white per cycle, so it is set to the count rms of the estimate times √4096 (3.6 nA at tt). The model then has the estimate's spread over the count. With the period rms as white noise per cycle the count spread would be 3.4 times too large at tt, and that pessimistic figure is printed beside it as `dr_period_db`.

| Model | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dynamic range, `dr_db` | 73.7 dB | 73.8 dB | 74.0 dB |
| rms error σ_I | 103.1 pA | 101.9 pA | 99.3 pA |
| Dynamic range without noise (quantization alone) | 75.4 dB | 75.4 dB | 75.5 dB |
| Dynamic range with the period rms as white noise | 67.6 dB | 69.6 dB | 65.9 dB |

These figures come from the `model_dr` command (`python3 model/dr.py`) in the last `.ci/run` (commit f7bac3d). It fits the model at its corner with `model/fit.py` on the extracted core and runs the noise deck at the same corner. One run took up to 109 s with every core busy. You can repeat the model's density error over −500 to +500 nA with `make linearity`, which writes `doc/linearity.md` and `doc/linearity.png`. Its largest error is 0.119 % of full scale against the ideal transfer and 0.031 % against the fitted one (model, fitted at tt).

## Real-number model

`model/sadie_model.sv` integrates the WE current, the steered reference, the offset current and the leakage across Cint between comparator clock edges, and the comparator decides at each rising edge. `model/fit.py` fits its parameters at each corner from two block runs on the extracted core: the reference pair and trim mirror at the committed code, with the bit held at each level, and 31 cycles of the core alone with a known 100 nA step. The comparator offset is not fitted and stays 0, because it moves only the first decisions. The `model` bench then compares the model's ones density with a 200-cycle run of the whole front end at the same corner and current.

| Fitted on the extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| Source current | 600.72 nA | 601.54 nA | 599.30 nA |
| Sink current | 601.30 nA | 601.32 nA | 599.70 nA |
| Offset current | 0.574 nA | 0.151 nA | 0.615 nA |
| Cint | 41.85 pF | 46.73 pF | 37.23 pF |
| Leakage across Cint | 3.1 pS | 2.2 pS | 1.3 pS |
| Current and E of the comparison | +400 nA, +0.5 V | −250 nA, −0.5 V | +250 nA, +0.5 V |
| Ones of 200, model and transistors | 167 and 167 | 58 and 58 | 142 and 142 |

The fit resolves the leakage only to about 1 pS. The figures are from the `model` bench in the last `.ci/run` (commit f7bac3d), where a run took up to 467 s with every core busy.

## Trim procedure

The gain trim moves both reference currents together in steps of about 0.5 % over −8 % to +7.5 % of nominal, and a higher code gives more current. The trim sets the full scale, so it needs a known current at WE, and it leaves the offset current alone. Trim each part once, at 27 °C and the supply it will run from:

1. Disconnect the cell and connect a calibration current I_cal of about 250 nA, known to 0.1 %, to WE, for example through a precision resistor from a known voltage to WE, which sits at VWES.
2. Set TRIM = 16, WINDOW = 4096 and SETTLE = 13.
3. Run four conversions with I_cal flowing out of WE and four with it flowing in, and average the ones densities to D₊ and D₋.
4. Compute the mean reference current, I_ref = I_cal / (D₊ − D₋). With I_cal = 250 nA one count moves I_ref by about 0.06 %, a tenth of a trim step.
5. Compute the code, TRIM = 16 − round((I_ref / 600 nA − 1) / 0.005), limited to 0 to 31.
6. Repeat steps 3 and 4 at that code. If I_ref lies more than 0.25 % from 600 nA, step the code by one towards it and repeat once more.
7. Store the code, and drive it on TRIM[4:0] whenever the macro is powered.

For the design itself the code is chosen the same way at tt from the reference block's own DC run (`trim_dc`), as the code whose mean of source and sink currents lies nearest 600 nA. Run `make trim` to repeat it. It rewrites `benches/trim_code.spice` with the table of the run that chose the code. At the typical corner the mid code 16 gives a source of 603.89 nA and a sink of 604.15 nA, and code 15 gives 600.93 nA and 601.19 nA (`trim_dc`, tt, schematic), so the committed code is 15.

### Error before and after trim

Each of 30 mismatch samples at tt was fitted from its own block runs (the reference pair and trim mirror at each code it needed, and the core alone, with the extracted core), and the real-number model then counted 4,096 cycles at −250, 0 and +250 nA without noise. At code 16 the samples' mean reference spreads with a sigma of 1.00 %, and their worst density error over the three currents has a mean of 0.244 % and a worst of 0.667 % of full scale. At each sample's own code, chosen as above (codes 10 to 18), the mean is 0.072 % and the worst 0.179 %. The residual after trim is the offset current and half a trim step. The figures are from the model with parameters fitted on the extracted core (`make trim-spread` at commit f7bac3d), and the table per sample is in `doc/trim_spread.md`.

![Worst ones-density error of each sample at code 16 and at its own code](trim_spread.png)
