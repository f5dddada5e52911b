# SADIE

SADIE is an amperometric potentiostat macro for a wearable-sensor microcontroller on SKY130. It holds a three-electrode electrochemical cell at a set potential and turns the working-electrode current, up to ±500 nA, into a first-order delta-sigma bit stream at a 100 kHz clock. It runs from one 1.7 to 1.9 V supply over 0 to 70 °C and sleeps between conversions.

The working electrode is the virtual ground of a capacitive TIA, so one amplifier both holds the electrode potential and integrates its current. At every rising clock edge a StrongARM comparator compares the integrator output with the working-electrode set voltage, and its decision steers a ±600 nA reference current into the integrator node for the next cycle. The reference sources are never switched off. Each one is steered between the integrator node and a dump, so every cycle carries the same charge whatever the bit pattern.

```
           VRES                          VWES ─── RC ─── threshold
            │                             │                  │
       ┌────▼────┐ CE ┌────────┐ WE ┌──────▼──────┐ out ┌─────▼─────┐ bit ┌───────────┐ COUNT
 RE ──►│ control ├───►│  cell  ├───►│ CTIA + Cint │────►│ StrongARM ├────►│ sequencer ├──► READY
       │   amp   │    │(bench) │    │ hold switch │     │ + SR latch│     │   (SV)    │◄── CLK, START,
       └────▲────┘    └────────┘    └──▲───────▲──┘     └─────▲─────┘     └─────┬─────┘    SETTLE, WINDOW
            │                          │±600 nA│ bit          │ cmp_clk         │ pd, hold, cmp_clk
            │          IREF ──►┌───────┴───────┴──┐           │           ┌─────▼─────┐
            │                  │ trim mirror and  │◄─ TRIM    └───────────┤   level   │
            │                  │ steered ref pair │                       │  shifters │
            │                  └────────▲─────────┘                       └─────┬─────┘
       ┌────┴───────────────────────────┴──────────────────────────────────────▼─────┐
       │        beta-multiplier bias, start-up, power-down gating of every branch       │
       └─────────────────────────────────────────────────────────────────────────────────┘
```

The ones density is D = (1 + I/600 nA)/2, where I is the anodic current flowing out of the WE pin. The datasheet is in `doc/datasheet.md`, the review of the plan in `doc/design_review.rst` and the design failures met so far in `doc/design_notes.md`.

## Results

The core (CTIA, Cint, hold switch, reference pair and trim mirror) is drawn, and every bench that holds it simulates its extracted layout (capacitance only). The bias, control amplifier, comparator and level shifters are schematics with junction areas and estimated wire loads, which is why `signoff` marks those rows "met on the schematic". The benches that break the CTIA loop or hold one of the core's blocks alone (`ctia_loop`, `ctia_loop_open`, `control_loop`, `ctia_headroom`, `ctia_offset`, `trim_reach`, `ref_compliance`) simulate the blocks' schematics, because the drawn core has no place to break its loop. Every figure below is from the last `.ci/run` on a clean clone at commit c8de4a4 (`signoff run` on `signoff/sadie.toml` and `signoff/sadie_core.toml`), which writes the full table to `build/signoff/sadie/spec/table.md`.

| Row | Limit | Worst figure | Where | Bench | Core |
|---|---|---|---|---|---|
| Cell-potential error, untrimmed, ±500 nA | ≤ 2 mV | 0.052 mV | ff_hot | `potential` | extracted |
| Ones-density error, 200 cycles, −250, 0, +250 nA, converting from a settled hold, without a wake | ≤ 1.5 % | 0.17 % | tt, +250 nA | `density` | extracted |
| Input offset current, 100 cycles | ≤ 2 nA | 0.28 nA | ff_hot | `offset` | extracted |
| Wake-up to the first valid bit, 10 nF, 100 nF and 1 µF, E = 0 and +0.5 V, +500 nA, SETTLE 13 (the sequencer's floor) | ≤ 200 µs | 140 µs in all 18 cases, released with the double layer at the set potential; the end of hold carries +16.3 nA of recharge at worst (ss_cold, 100 nF, E = +0.5 V) against 18 nA. CE carries half the cell's current 5.0 to 8.2 µs after release, and E holds −9.3 to +5.2 µV off in hold. From the part's own hold point the floor gives a valid first bit with 10 nF and 1 µF at ±500 nA at every corner, and 100 nF needs SETTLE 15 (160 µs), and 17 (180 µs) with slow transistors at 1.9 V and 70 °C (`make wake-settle`) | every corner | `wake` | extracted |
| Power-down current of VDDA | ≤ 50 nA | 22.8 nA | ff_hot | `sleep` | extracted |
| Active supply current | ≤ 30 µA | 24.1 µA | tt, −500 nA | `supply` | extracted |
| Control-loop phase margin | ≥ 45° | 50.0° | ff_hot, 10 nF | `control_loop` | schematic |
| CTIA loop phase margin, cell on WE | ≥ 45° | 49.8° | ss_cold, 10 nF | `ctia_loop` | schematic |
| CTIA loop phase margin, WE open, at 1.7 and 1.9 V and 0 and 70 °C of each corner (own row) | ≥ 45° | 53.2° | ff, 1.7 V, 0 °C | `ctia_loop_open` | schematic |
| CTIA loop margin, 1 µF kinetic cell, at 1.7 and 1.9 V and 0 and 70 °C of each corner (own row) | ≥ 45° | 67.8° | tt, 1.7 V, 0 °C | `ctia_loop` | schematic |
| Control-loop margin, 10 nF diffusion cell, at 1.7 and 1.9 V and 0 and 70 °C of each corner (own row) | ≥ 45° | 48.6° | ff, 1.9 V, 0 °C | `control_loop` | schematic |
| Bias start-up | ≤ 100 µs | 0.48 µs | ss_cold | `bias_start` | |
| Whole macro, one conversion at 1 µF, +400 nA, SETTLE = 118 | ≤ 1.5 % | 0.67 % (168 of 200 at every corner) | tt | `system` | extracted |
| Two conversions with a sleep between them, the second | ≤ 1.5 % | 0.46 % | tt | `sequence` | extracted |
| Two conversions with a sleep between them, the first (own row) | ≤ 1.5 % | 0.50 % | tt | `sequence_first` | extracted |
| Integrator swing at ±500 nA (own row) | ≤ 0.3 V | 0.074 V | ff_hot, −500 nA, E = 0 | `potential` | extracted |
| Source current at E = +0.5 V against E = 0 (own row) | ≤ 0.1 % | 0.067 % | ss_cold | `ref_compliance` | schematic |
| CTIA input-pair headroom, DC gain (own rows) | ≥ 100 mV, ≥ 80 dB | 698 mV (ss_cold), 118.7 dB (ff_hot) | | `ctia_headroom` | schematic |
| Wake-up with the floating cell 0.6 V off its set point (own row) | ≤ 200 µs | 140 µs at every corner with 10 nF and 1 µF | every corner | `wake_displaced` | extracted |
| Wake-up from the part's own hold at 1.9 V and 70 °C, 100 nF, E = 0, −500 nA, hold falling 19 cycles after release (own row) | recharge within ±18 nA | −14.2 nA at ss, −12.5 nA at tt | ss and tt at 1.9 V, 70 °C | `wake_hot` | extracted |
| Ones density of 200 cycles counted from sleep with SETTLE = 13, E = 0, 0 nA, 150 nF (own row) | ≤ 1.5 % | 0.00 % (100 of 200) | ss_cold | `density_wake` | extracted |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | `seq_reset` | |
| Sequencer route violations, worst slack | 0, ≥ 0 ns | 0, 0.14 ns (hold, fast) | stock flow, sky130hd | `seq_flow` | |
| Offset current of the core alone (core configuration) | ≤ 2 nA | 0.28 nA | ff_hot | `offset` | extracted |
| Real-number model against the transistors, ones density of 200 cycles | ≤ 1 % | 0 % at every corner (167 of 167 at tt, +400 nA; 58 of 58 at ss_cold, −250 nA; 142 of 142 at ff_hot, +250 nA) | every corner | `model` | extracted |
| Fitted reference at the committed code against 600 nA (own row) | within ±2.9 % | 0.237 % | ss_cold | `model_dr` | extracted |
| Dynamic range over a 4096-cycle count (stretch) | ≥ 70 dB | 73.5 dB, model with noise from the `.noise` estimate | tt | `model_dr` | extracted |
| Sequencer self-checking testbench around the model | 0 failures | 0 | Icarus | `seq_bench` | |

The model rows judge the real-number model (`model/sadie_model.sv`) with parameters that `model/fit.py` fits at each corner from the reference pair's and the core's own runs on the extracted core. The noise of `dynamic_range` is a `.noise` estimate of the front end in hold (`benches/noise.spice`, schematic), since ngspice has no periodic noise analysis. The planted faults are caught: `reference_mirror` by `offset_current` and, in the model, by `reference_drift` (fitted sink 300.7 nA, −24.9 %, by hand at tt with the earlier CTIA), `ctia_compensation` (the `foldr` capacitor's sides halved) by `ctia_loop_open`, `sequencer` by `sequencer_bench` (22 failures) and `core_layout` by LVS. Rows that are not met are listed in `signoff/pending` with their reasons.

`signoff run signoff/sadie.toml --release` has not been run yet, so this release has no release verdict.

## Matching

Each row runs at tt on fixed-seed mismatch samples, from the same `.ci/run`. The device coefficients behind the sizing come from `make mismatch` (A_VT of 5.0, 7.6, 8.5 and 14.2 mV·µm for `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and `pfet_01v8_lvt`).

| Row | Limit | Figure | Samples | Bench | Core |
|---|---|---|---|---|---|
| E offset of the whole front end in hold, untrimmed (own row) | ≤ 2 mV at 3σ | 2.98 mV, unmet (listed) | 30 | `hold_offset` | extracted |
| CTIA offset (own row) | ≤ 0.38 mV σ | 0.328 mV | 30 | `ctia_offset` | schematic |
| Control-amplifier offset (stretch) | ≤ 1.5 mV σ | 1.26 mV | 30 | `ca_offset` | |
| Reference offset current, (source − sink)/2 (own row) | ≤ 2 nA at 3σ | 1.09 nA | 10 | `offset_short` | extracted |
| Trim residual of every sample at its own code (own row) | ≤ 0.3 % | 0.238 % | 30 | `trim_reach` | schematic |

Over the same samples the untrimmed potential offset has a sigma of 0.96 mV (mean 0.10 mV), with the CTIA's own offset in that bench at 0.32 mV and the control amplifier's at 0.96 mV, and the offset current a sigma of 0.28 nA (mean 0.23 nA, 10 samples of the 16-cycle `offset_short` run), all with the core extracted. The reference pair has not changed since the drawing of e05b9c9, whose draws gave −2.03 nA at 3σ (σ 0.63 nA); each redrawing of the core reorders the extracted netlist and with it every device's mismatch draw, and over 30 samples of this drawing the figure is 1.67 nA (`signoff sim signoff/sadie.toml offset_short --corner tt --samples 30`).

## Layout

`make layout` draws the core with gdstk from the block netlists into `build/layout/sadie_core.gds`. It is clean in Magic's and KLayout's DRC and matches in LVS, and `signoff` reports its area as 180,320 µm² (520.0 × 346.8 µm). The Cint array sits on the left with its WE edge towards the transistor rows; the input pair, hold switch and steering switches are in the rows nearest that edge, and each mirror array is in common centroid with dummies and a guard ring. The plot is made by `make layout-plot`.

![sadie_core layout](doc/layout.png)

## Records outside CI

| Record | Result | Run |
|---|---|---|
| Density error before and after trim, 30 samples | worst of −250, 0 and +250 nA over 4,096 cycles: 0.244 % mean and 0.667 % worst at code 16, 0.072 % mean and 0.179 % worst at each part's own code (codes 10 to 18); reference at code 16 spread 1.00 % (σ). Model fitted per sample on the extracted core, `doc/trim_spread.md` | `make trim-spread`, tt, commit f7bac3d |
| Model linearity, 51 points over ±500 nA, 4,096 cycles | largest density error 0.119 % of full scale against the ideal and 0.031 % against the fitted transfer. Model, fitted at tt on the extracted core, with the `.noise` estimate, `doc/linearity.md` | `make linearity`, commit f7bac3d |
| Two conversions at 1 µF, 10 ms sleep, SETTLE = 681 | 0.50 % of full scale (151 of 200 at +300 nA, 67 of 200 at −200 nA) | `make sequence-1u`, tt, commit d6a0dc7 with the schematic core |
| 1 µF wake at ss_cold, 5 samples, each cell started at its own hold and released 10 ns into the run | 4 samples valid at 130 µs, with 2.9 to 14.7 nA of recharge at the end of hold; sample 2 (CTIA offset +0.84 mV) gives no valid bit: the wake moves 115 pC into its double layer and leaves 110 nA of recharge against 18 nA | `make mismatch-wake`, commit cb237d2 with the extracted core |
| Range crossings, ten corners, cascoded-Miller CTIA, with the loop rows' own supply and temperature sweeps at each | 135 of 140 judged cases met. Every loop row holds at every crossing and sweep point (worst `ctia_loop_open` 53.4°, `ctia_loop` 53.9°, `control_loop` 51.6°) except one: at ss with low resistors, 70 °C and 1.7 V the NMOS cascode above the CTIA's right load runs out of headroom, WE sits 1.1 to 1.3 mV from VWES, and the three loop benches write no margin there (listed as `crossings_ctia_headroom`). The CTIA loop with a cell at tt and 70 °C needs ngspice's transient operating point in two of its six cases, because the swap toggle's master node floats. The table is in `doc/crossings.md` | `CROSSING_JOBS=6 make crossings`, 31 minutes on 6 cores, commit 60975ea, schematic loops and the extracted core where a bench holds it |
| Largest coupling of a switched net onto each bias, fold and output-gate node of the core | 20.5 fF (`pdb` onto `ib_ctia`) at worst; 15 of the 23 nodes have more than 2 fF from some switched net, among them the fold nodes (13.3 and 9.8 fF from the reference pair's steering gates), the load mirror's gate (18.6 fF from `pd`) and the reference pair's PMOS bias (14.8 fF from the toggle). The drawing has no shields yet | `make couplings` (`python3 -m sadie.couplings` on the netlist of `signoff extract`), commit 24a913c, extracted core |

The records above were made before the wake changes of commit ec90d38 (LVT hold switch, the control amplifier's follower wake, the four-unit fold bias diode) and of commits c2913a0 to 99991e8 (the control amplifier's ready that waits for the CTIA, the fold bias start-up, the control amplifier's 2 µm cascodes, the core's redrawing), and were not rerun with them, nor with the CTIA's output stage and cascode bias, the doubled fold bias diode and the SETTLE floor of 13 (commit c8de4a4).

## Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and `d_cosim` for Icarus, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`, Magic, netgen and KLayout for the drawn core's checks, Python 3.11 with the packages of `requirements.txt` (gdstk draws the core), and `signoff`, the project's sign-off command. `signoff run` judges every row of `signoff/sadie.limits.toml` at every corner, and `signoff/sadie_core.toml` judges the drawn core with its DRC, LVS and its own locked row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Use

On a fresh machine, install the Python packages and run one conversion of the whole macro at the typical corner. It reports its progress, then the count and the ones density of a 200-cycle conversion at +400 nA with a 10 nF cell, with the error against the faradaic current. It took six and a half minutes of one core on an otherwise idle machine (167 of 200, 0.17 % of full scale, schematic core).

```
python3 -m pip install -r requirements.txt
make conversion
```

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`):

```
make check
```

`make test` runs only pytest. `.ci/run` installs what it needs, runs `make check`, prints `signoff/pending` and the runs, simulated cycles and run times of each bench.

| Target | What it does |
|---|---|
| `make tables` | gm/ID tables of the kit's devices at each corner, in `build/sizing/` |
| `make mismatch` | Pelgrom coefficients of each device type from a 60-seed sample run, written to `sizing/mismatch.toml` |
| `make sizes` | device sizes of every block from those tables |
| `make cosim` | the sequencer compiled for ngspice's `d_cosim` |
| `make layout`, `make layout-plot` | the core drawn from its netlists into `build/layout/sadie_core.gds`, and `doc/layout.png` from that GDS |
| `make trim` | chooses the trim code from the reference pair's DC run at tt and rewrites `benches/trim_code.spice` |
| `make reset` | reset test of the sequencer in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd |
| `make crossings` | each block's shortest bench at the range crossings, written to `doc/crossings.md` (`CROSSING_GROUPS=blocks` runs one group, `python3 -m sadie.crossings --table` rewrites the table from the runs in `build/crossings`) |
| `make sequence-1u` | two conversions at 1 µF with a 10 ms sleep and SETTLE = 681 |
| `make mismatch-wake` | the 1 µF wake at ss_cold on 5 mismatch samples, each cell started where its own hold leaves it |
| `make wake-settle` | the wake from the part's own hold at 10 nF, 100 nF and 1 µF, ±500 nA and E = −0.5, 0 and +0.5 V, at each corner and at ss and tt with 1.9 V and 70 °C, and the shortest SETTLE whose first bit is valid in every case of each |
| `make seq-bench` | the sequencer's self-checking testbench around the real-number model in Icarus |
| `make linearity` | the model's density error over −500 to +500 nA at tt, fitted and with the noise estimate, into `doc/linearity.md` and `doc/linearity.png` |
| `make trim-spread` | the model's density error at code 16 and at each part's own code over 30 mismatch samples, each fitted from its own block runs, into `doc/trim_spread.md` and `doc/trim_spread.png` |
| `make couplings` | the core extracted, and the largest capacitance from a switched net onto each bias, fold and output-gate node |
| `make sequence-state` | the cell state that `sequence` starts from, from `sequence_first` at tt; a test fails when the front end has changed since |

`make crossings`, `make sequence-1u`, `make mismatch-wake`, `make wake-settle` and `make trim-spread` are too long for CI. Their configurations live in `targets/`, because CI runs every configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file, with the reason for each size beside the device |
| `sizing/` | gm/ID tables, the mismatch table and the sizing script |
| `benches/` | ngspice decks, the cell model and the bench harness |
| `layout/` | the core's drawing script and its plot |
| `rtl/`, `tb/`, `flow/` | sequencer, its reset test and self-checking testbench, the OpenROAD flow script |
| `model/` | the real-number model of the front end, its fit from block runs, and the model's benches |
| `sadie/` | measurement code that the benches' post scripts run |
| `targets/` | configurations of the records run outside CI |
| `tests/` | pytest of the measurement code and of the netlist sizes, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, plots |

## CI time

The last `.ci/run` on a clean clone with an empty HOME (commit c8de4a4) took 2,650 s of wall time on 8 cores with nothing else running, with 259.0 minutes summed over the runs of `signoff/sadie.toml` and 3.0 over those of `signoff/sadie_core.toml`, for 7,885 simulated clock cycles; it ended with SIGNOFF OPEN for `sadie` (34 of 35 rows met, the one miss listed, 4 of 4 faults caught) and SIGNOFF PASS for `sadie_core`. The budget of 200 summed run-minutes is missed and listed as `ci_run_time`; no run is over 10 minutes (`density` 545 s at most). The table below is from that run, as `.ci/run` prints it, with benches grouped.

The earlier `.ci/run` on a clean clone with an empty HOME (commit c722941, the same decks and figures as 24a913c) took 41 minutes of wall time on 8 cores with nothing else running, with 233.3 minutes summed over the runs of `signoff/sadie.toml` and 2.5 over those of `signoff/sadie_core.toml`, for 6,859 simulated clock cycles. The budget of 200 summed run-minutes is missed and listed as `ci_run_time`; no run is over 10 minutes (`density` 568 s at most). The figure follows the machine's load as much as the decks: the run at 24a913c, with the same decks, took 305.9 minutes and had three runs over 10 minutes (`density` 829 s, `sequence` 695 s, `model` 608 s), and the clean-clone run at a14bfca, where every transient deck ran KLU, took 172.9 minutes. KLU was taken out again because it moved `density` counts by up to two (design notes). Any XSPICE device makes ngspice lower trtol for the whole circuit from 7 to 1, which an `option trtol` cannot undo, so `system` and `sequence_first` `set xtrtol=20` (`sequence` keeps 7, at which its count stays). The samples of `reference_offset_current` come from a 16-cycle run of the core alone (`offset_short`), `hold_offset` steps at 1 µs, `potential` at a 250 ns cap, and the trim sweeps skip the direct Newton attempt that fails on every operating point. The loop decks alter the mode and the injections in place, so a case takes one reset a swept value and two operating points, the one of each AC analysis, read from the first one's own plot.

| Bench | Runs | Cycles | Summed run time | Longest run |
|---|---|---|---|---|
| `density` | 9 | 1,957 | 68.5 min | 545 s |
| `potential` | 18 | 855 | 32.9 min | 119 s |
| `model` (fit and 200 cycles of the front end) | 3 | | 22.7 min | 490 s |
| `system` | 3 | 996 | 19.0 min | 391 s |
| `sequence_first`, `sequence` | 2 | 449 | 14.4 min | 528 s |
| `wake`, `wake_displaced`, `wake_hot` | 26 | 1,470 | 49.4 min | 130 s |
| `density_wake` | 1 | 215 | 7.5 min | 451 s |
| `control_loop`, `ctia_loop`, `ctia_loop_open` | 60 | | 17.2 min | 23 s |
| `offset` (ff_hot) and `offset_short` (10 samples) | 11 | 426 | 6.6 min | 191 s |
| `trim_reach`, `hold_offset`, `ca_offset`, `ctia_offset` | 120 | 840 | 9.5 min | 15 s |
| `model_dr`, `supply`, `sleep`, `bias_start`, headroom, compliance | 13 | 550 | 8.6 min | 110 s |
| Sequencer flow, reset test and self-checking testbench | 3 | | 2.9 min | 172 s |
| Core configuration (`offset` on the extracted core) | 1 | 126 | 3.0 min | 178 s |
