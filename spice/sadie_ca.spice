* SADIE control amplifier
.subckt sadie_ca vdda vssa inp inn out ib pd pdb wait

* bias diode and NMOS copies of ib
* unit 250 nA at gm/ID 17, L = 4 for matching; the tail is six units
xbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail3 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail4 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail5 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xtail6 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xprefsink biasp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xcassink cascp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4
xstackpsink classp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.91 l=4.00 ad=0.2639 as=0.2639 pd=2.4 ps=2.4

* PMOS reference
* unit 250 nA at gm/ID 8, L = 8 keeps the folding sources' offset share low
xpref biasp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xstacknsrc classn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* cascode gate bias
* The LVT diode sets the folding sources' drop. It is short and sized at gm/ID 13 to keep that drop
* small, because at ss_cold a cascode in triode unbalanced the fold nodes and gave 80 uV of offset.
* The cascodes sit in their own wells, because body effect on a standard PMOS leaves no room at 1.7 V.
xcasdrop cascmid cascmid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.87 l=1.00 ad=0.2523 as=0.2523 pd=2.32 ps=2.32
* same density as the cascodes
xcasbias cascp cascp cascmid cascmid sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* input pair
* 750 nA each at gm/ID 24.5, 136 um2 each for offset; LVT for 0.75 V common mode at ss_cold
xinn foldn sense tail vssa sky130_fd_pr__nfet_01v8_lvt w=34.04 l=4.00 ad=9.872 as=9.872 pd=68.66 ps=68.66
xinp foldp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=34.04 l=4.00 ad=9.872 as=9.872 pd=68.66 ps=68.66

* folding sources, four units each (1 uA)
xtopn1 foldn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopn2 foldn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopn3 foldn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopn4 foldn biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopp1 foldp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopp2 foldp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopp3 foldp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xtopp4 foldp biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* folded cascodes, 250 nA at gm/ID 14
* 2 um long: their drains differ by up to 0.37 V (mirror against gatep at ff_hot), and at 1 um the fold
* nodes followed by 6 mV, which gave a systematic offset of +21, +11 and -18 uV at ff_hot, tt and ss_cold
* against -13, +3 and -11 uV now (alone, 250 nA bias, no load current).
xcasn mirror cascp foldn foldn sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96
xcasp gatep cascp foldp foldp sky130_fd_pr__pfet_01v8_lvt w=2.69 l=2.00 ad=0.7801 as=0.7801 pd=5.96 ps=5.96

* mirror load, 250 nA at gm/ID 10 and L = 8 for offset
xloadn loadn mirror vssa vssa sky130_fd_pr__nfet_01v8 w=0.44 l=8.00 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xloadp loadp mirror vssa vssa sky130_fd_pr__nfet_01v8 w=0.44 l=8.00 ad=0.1276 as=0.1276 pd=1.46 ps=1.46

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

* output stage, six replica units a side (1.5 uA quiescent)
xoutp1 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp2 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp3 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp4 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp5 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp6 drive gatep vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn1 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn2 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn3 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn4 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn5 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn6 drive gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller compensation, 1 pF a side
xccp gatep drive sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn gaten drive sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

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
* A bias copy charges 1.2 pF once the CTIA's fold bias has started (wait low), so the ready trips about
* 6.9 us after release at ss_cold, 5.7 us at tt and 4.6 us at ff_hot, 2.5 to 4 us after wait falls, once
* the CTIA holds WE. On a timer of its own from release the ramp came 8.5 us after release at ss_cold and 5 us at
* ff_hot, the opposite of where the CTIA settles last, and the faradaic current drained the 100 nF double
* layer for 3.5 us longer than needed at ss_cold.
xreadysrc ready biasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.07 l=8.00 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xreadycap ready vssa sky130_fd_pr__cap_mim_m3_1 w=24.0 l=24.0
xoffready ready pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long first inverter limits crowbar current on the slow ramp
xinvn readyb ready vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp readyb ready vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufn enable readyb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp enable readyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower on its own output until ready, then output to CE and input to RE
* CE floats until then, so neither amplifier's wake moves charge through the cell, and the first stage
* has settled in closed loop when it takes over. Tied to their replicas instead, the output gates let
* the open first stage rail, and the release pushed about 40 pC through the double layer.
xswon drive enable out vssa sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswop drive readyb out vdda sky130_fd_pr__pfet_01v8_lvt w=4.00 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswin inn enable sense vssa sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswip inn readyb sense vdda sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswfn drive readyb sense vssa sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswfp drive enable sense vdda sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* tail and folding nodes
cwire_tail tail vssa 3f
cwire_foldn foldn vssa 3f
cwire_foldp foldp vssa 3f
* mirror and output gates
cwire_mirror mirror vssa 2f
cwire_casn casn vssa 2f
cwire_gatep gatep vssa 3f
cwire_gaten gaten vssa 3f
* output route to the pin
cwire_out drive vssa 5f
* holds the ready ramp at zero while the CTIA's fold bias starts
xreadywait ready wait vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sadie_ca
