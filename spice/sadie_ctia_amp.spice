* SADIE CTIA amplifier
.subckt sadie_ctia_amp vdda vssa inp inn out ib pd pdb

* bias diode, 250 nA at gm/ID 15, long for matching
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* one diode unit each, 250 nA into the PMOS bias and the PMOS cascode bias
xmpgen vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmcpgen vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* PMOS bias diode, 250 nA at gm/ID 14
xmpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* one PMOS unit each, 250 nA into the NMOS cascode bias and the sink bias
xmcngen vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsinkgen sinkgate vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* PMOS cascode bias
* The long device runs in triode and holds the fold nodes about 0.25 V below VDDA.
xmcpshift cpmid vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of one cascode unit
xmcpdiode vcp vcp cpmid vdda sky130_fd_pr__pfet_01v8 w=0.92 l=1.00 ad=0.2668 as=0.2668 pd=2.42 ps=2.42

* NMOS cascode bias
* Two long devices in series run in triode and give the load mirror about 0.3 V of drain voltage.
* With one device (0.19 V) the loads sat at the edge of saturation and the output level reached
* their currents through the cascodes, for 30 uV of systematic offset at ff_hot.
xmcnshift1 cnmid vcn cnlow vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnshift2 cnlow vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of one cascode unit
xmcndiode vcn vcn cnmid vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* tail, four diode units, 1 uA
xmtail1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmtail2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmtail3 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmtail4 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* LVT input pair, 0.5 uA each at gm/ID 20 or more at every corner
xminn foldl inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3.68 l=2.00 ad=1.067 as=1.067 pd=7.94 ps=7.94
xminp foldr inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3.68 l=2.00 ad=1.067 as=1.067 pd=7.94 ps=7.94

* fold sources, four PMOS units a side, 1 uA
xmsrcl1 foldl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcl2 foldl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcl3 foldl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcl4 foldl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcr1 foldr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcr2 foldr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcr3 foldr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmsrcr4 foldr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=2.00 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* PMOS cascodes, two units a side, 0.5 uA at gm/ID 15
xmcasl1 mirror vcp foldl vdda sky130_fd_pr__pfet_01v8 w=0.92 l=1.00 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xmcasl2 mirror vcp foldl vdda sky130_fd_pr__pfet_01v8 w=0.92 l=1.00 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xmcasr1 first vcp foldr vdda sky130_fd_pr__pfet_01v8 w=0.92 l=1.00 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xmcasr2 first vcp foldr vdda sky130_fd_pr__pfet_01v8 w=0.92 l=1.00 ad=0.2668 as=0.2668 pd=2.42 ps=2.42

* NMOS cascodes, two units a side, 0.5 uA at gm/ID 18
xmcnl1 mirror vcn loadl vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmcnl2 mirror vcn loadl vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmcnr1 first vcn loadr vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmcnr2 first vcn loadr vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* load mirror, 0.5 uA at gm/ID 15, long for matching
xmloadl loadl mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=4.00 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xmloadr loadr mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=4.00 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* output sink bias
* The sink starts with the fold. A delayed sink let the output device push the floating cell up
* before anything could pull it back.
xmsinkdiode sinkgate sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* output sink, eleven diode units, 2.75 uA
xmsink1 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink2 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink3 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink4 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink5 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink6 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink7 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink8 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink9 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink10 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsink11 out sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* output device, 2.75 uA at gm/ID 14 or more at every corner, short for speed
xmout out first vdda vdda sky130_fd_pr__pfet_01v8 w=5.96 l=0.50 ad=1.728 as=1.728 pd=12.5 ps=12.5

* Miller capacitor, 1 pF
xcc first out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* power-down
xpdib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvcn vcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdmirror mirror pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdsink sinkgate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The output gate is released without a kick. A capacitor from pd onto this node pushed the floating
* cell through the Miller capacitor and left the output device cut off for 40 us after the overshoot.
xpdfirst first pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sadie_ctia_amp
