* SADIE control amplifier
.subckt sadie_ca vdda vssa inp inn out ib pd pdb

* bias diode and NMOS copies of ib
* unit 250 nA at gm/ID 17, L = 4 for matching
xbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xprefsink biasp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xfoldsink foldbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xcassink cascp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xstackpsink classp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4

* PMOS reference for the class-AB stack and the load cascode bias
* Small units keep this node fast, so the output replicas are biased within a microsecond of pd
* release. On the slow foldbias node the NMOS replica lagged and CE ran up to 1.1 V.
xpref biasp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xstacknsrc classn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* folding-source reference and tail
* The folding units put about 15 pF on foldbias, which settles some 15 us after pd release. The tail
* and the ready ramp are copied from this node, so the first stage wakes in proportion and no fold
* node falls below the tail, where the pair's channel takes tens of microseconds to recharge.
* The node is not clamped in power-down, because none of its copies has a path to ground there.
xfoldref foldbias foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtailsrc tailbias foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtaildiode tailbias tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
* tail, six units
xtail1 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail2 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail3 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail4 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail5 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail6 tail tailbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4

* cascode gate bias
* The LVT diode sets the folding sources' drop. It is short and sized at gm/ID 13 to keep that drop
* small, because at ss_cold a cascode in triode unbalanced the fold nodes and gave 80 uV of offset.
* The cascodes sit in their own wells, because body effect on a standard PMOS leaves no room at 1.7 V.
xcasdrop cascmid cascmid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.87 l=1.00 ad=0.2523 as=0.2523 pd=2.32 ps=2.32
* same density as the cascodes
xcasbias cascp cascp cascmid cascmid sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* input pair
* 750 nA each at gm/ID 27, 1890 um2 each for 0.175 mV of offset; LVT for 0.75 V common mode at ss_cold
* The area is held there, because a larger gate brings the pair's transit frequency down to a few
* times the loop's crossover, and at 3800 um2 the control loop lost its phase margin.
xinn foldn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=236.56 l=8 ad=68.6024 as=68.6024 pd=473.7 ps=473.7
xinp foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=236.56 l=8 ad=68.6024 as=68.6024 pd=473.7 ps=473.7

* folding sources, four units each (1 uA)
* 319 um2 a unit at gm/ID 16 for 0.185 mV at the input; L = 16 is the longest the models accept
xtopn1 foldn foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopn2 foldn foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopn3 foldn foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopn4 foldn foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopp1 foldp foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopp2 foldp foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopp3 foldp foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xtopp4 foldp foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5

* folded cascodes, 250 nA at gm/ID 14
* L = 2 for area, because the pair's gds turns a cascode's threshold into input offset. At L = 4
* their drain voltage difference left -19 uV of systematic offset at ff_hot, and at L = 1 +45 uV at tt.
xcasn mirror cascp foldn foldn sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96
xcasp gatep cascp foldp foldp sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* mirror load, 250 nA at gm/ID 20 and L = 16, 158 um2 each for 0.10 mV at the input
xloadn loadn mirror vssa vssa sky130_fd_pr__nfet_01v8 w=9.87 l=16 ad=2.8623 as=2.8623 pd=20.32 ps=20.32
xloadp loadp mirror vssa vssa sky130_fd_pr__nfet_01v8 w=9.87 l=16 ad=2.8623 as=2.8623 pd=20.32 ps=20.32

* load cascodes, 250 nA at gm/ID 18
* Both load drains sit at the same voltage, because the mirror and gaten nodes differ by up to 0.3 V
* and that difference on bare loads gave up to 120 uV of systematic offset.
xcnn mirror casn loadn vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcnp gaten casn loadp vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* load cascode bias
* Two long devices in series run in triode and give the loads about 0.3 V of drain voltage.
xcasnsrc casn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xcasndiode casn casn casnmid vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcasnshift1 casnmid casn casnlow vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasnshift2 casnlow casn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floating class-AB control, 125 nA each
* The PMOS sits in its own well, so its gate bias stays above VSSA at ss_cold.
xfloatp gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1.00 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xfloatn gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* class-AB bias stacks, replicas of the output units and floating devices
xreplp stackp stackp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstackp1 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1.00 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xstackp2 classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=0.93 l=1.00 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xstackn1 classn classn stackn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstackn2 classn classn stackn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrepln stackn stackn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, four replica units a side (1 uA quiescent)
xoutp1 out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp2 out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp3 out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp4 out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn1 out gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn2 out gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn3 out gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn4 out gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller compensation, 1 pF a side
xccp gatep out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn gaten out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* power-down clamps
xoffib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffbp biasp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcp cascp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcl classp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcn classn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffgp gatep pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcasn casn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffgn gaten pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake delay
* A folding-source copy charges 1 pF, so the output gates are released about 8 us after the first
* stage's bias arrives, some 20 us after pd release. Until then the tied gates hold CE at quiescent.
xreadysrc ready foldbias vdda vdda sky130_fd_pr__pfet_01v8 w=19.96 l=16 ad=5.7884 as=5.7884 pd=40.5 ps=40.5
xreadycap ready vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xoffready ready pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long first inverter limits crowbar current on the slow ramp
xinvn readyb ready vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp readyb ready vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn enable readyb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp enable readyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold output gates on their replicas until ready
* Tying the gates to the replica diodes keeps both output devices at quiescent current while the
* first stage wakes, so CE is driven without a step. Clamping them to the rails instead lets the
* floating pair share the two gate charges on release and turns both devices hard on.
xtiepn gatep readyb stackp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiepp gatep enable stackp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtienn gaten readyb stackn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtienp gaten enable stackn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* tail and folding nodes, across the 236 um pair
cwire_tail tail vssa 10f
cwire_foldn foldn vssa 10f
cwire_foldp foldp vssa 10f
cwire_foldbias foldbias vssa 10f
* mirror and output gates
cwire_mirror mirror vssa 2f
cwire_casn casn vssa 2f
cwire_gatep gatep vssa 3f
cwire_gaten gaten vssa 3f
* output route to the pin
cwire_out out vssa 5f
.ends sadie_ca
