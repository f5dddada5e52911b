* SADIE CTIA amplifier
* Folded cascode with an LVT NMOS pair and a Monticelli class-AB output, whose floating pair keeps both
* output devices conducting, so the output sinks and sources many times its quiescent current without
* cutting off. Sizes from sizing/blocks/sadie_ctia_amp.py.
.subckt sadie_ctia_amp vdda vssa inp inn out ib pd pdb

* bias diode, 250 nA at gm/ID 15, and its NMOS copies
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the fold bias diode
xmpgen vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the PMOS cascode bias, half a unit
xmcpgen vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=8.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the PMOS class-AB bias stack
xmclassgen classp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* fold bias diode, one unit of the folding sources, cascoded so that it sees their source-drain voltage
* Without the cascode the diode ran about 8% above the folding sources' current density, a third of the branch.
xmpdiode pdmid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=7.50 l=20.00 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpdcas vbp vcp pdmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* small PMOS reference of its own for the NMOS cascode bias and the NMOS class-AB stack
* On the fold bias, which settles within 4 us of release at ss_cold, the class-AB stack lagged the
* PMOS one, held gatep 150 mV high and the output sank current out of the cell for 10 us.
xmfgen vbpf ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmfdiode vbpf vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small legs, about 240 nA each; no ratio rests on them, and a unit-sized leg on the fold bias
* coupled its drain 0.6 V below VSSA when the start-up pulled the bias down
xmcngen vcn vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclasssrc classn vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias: the long device runs in triode and holds the fold nodes about 0.4 V below VDDA,
* so that the folding sources stay in saturation at gm/ID 12
xmcpshift cpmid vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of a cascode
xmcpdiode vcp vcp cpmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* NMOS cascode bias: two long devices in series run in triode and give the load mirror about 0.3 V
xmcnshift1 cnmid vcn cnlow vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnshift2 cnlow vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of a cascode
xmcndiode vcn vcn cnmid vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* tail, ten times a fold-bias unit through its own cascoded copy, so that tail and folding sources keep
* their ratio and start together: a tail copied from ib started before the folding sources, pulled the fold
* nodes down and left the large pair in triode for 20 us after release
xmtailsrc tailmid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=7.50 l=20.00 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmtailcas tailg vcp tailmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
* wide and short, so that its gate node charges within a microsecond; a 70/4 um tail took several
xmtaildiode tailg tailg vssa vssa sky130_fd_pr__nfet_01v8 w=14.00 l=0.50 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmtail tail tailg vssa vssa sky130_fd_pr__nfet_01v8 w=140.00 l=0.50 ad=40.6 as=40.6 pd=280.58 ps=280.58

* LVT input pair, 1.25 uA each at gm/ID 21, 1400 um2 each from the offset budget
* A larger pair lowers the tail node's pole, which passes the WE-driven signal through the load mirror,
* and cut the WE-open margin below 45 deg at ff_hot.
xminn foldl inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=70.00 l=20.00 ad=20.3 as=20.3 pd=140.58 ps=140.58
xminp foldr inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=70.00 l=20.00 ad=20.3 as=20.3 pd=140.58 ps=140.58

* folding sources, 6.5 units each (1.5 uA), 975 um2 at gm/ID 12 for their offset share
xmsrcl foldl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=48.75 l=20.00 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
xmsrcr foldr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=48.75 l=20.00 ad=14.1375 as=14.1375 pd=98.08 ps=98.08

* fold clamps: an LVT follower from VDDA catches each fold node before the pair falls into triode while
* the amplifier slews a displaced cell, since the tail exceeds the folding sources' current
xmclampl vdda vdda foldl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclampr vdda vdda foldr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascodes, 0.25 uA, four times a minimum device's area for their offset share
xmcasl mirror vcp foldl vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmcasr gatep vcp foldr vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* NMOS cascodes, 0.25 uA at gm/ID 18
xmcnl mirror vcn loadl vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmcnr gaten vcn loadr vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* load mirror, strong inversion and long, so that its gm and with it its offset share stay low
xmloadl loadl mirror vssa vssa sky130_fd_pr__nfet_01v8 w=0.55 l=16.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmloadr loadr mirror vssa vssa sky130_fd_pr__nfet_01v8 w=0.55 l=16.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* floating class-AB control in the output branch, half the branch each
* The PMOS sits in its own well, so its gate bias stays above VSSA at ss_cold.
xmfloatp gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfloatn gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB bias stacks: output replicas in the widest width bin with the output devices, and floating
* devices twice as wide at twice their current
xmreplp stackp stackp vdda vdda sky130_fd_pr__pfet_01v8 w=7.00 l=0.50 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmstackp classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstackn classn classn stackn vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrepln stackn stackn vssa vssa sky130_fd_pr__nfet_01v8 w=7.00 l=0.50 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output devices, five replicas wide, 1.4 uA quiescent at tt
* The NMOS is a standard-threshold device: with an LVT one its gate sat so low at ff_hot that the NMOS
* cascode below it fell into triode and left 60 uV of systematic offset.
xmoutp out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=35.00 l=0.50 ad=10.15 as=10.15 pd=70.58 ps=70.58
xmoutn out gaten vssa vssa sky130_fd_pr__nfet_01v8 w=35.00 l=0.50 ad=10.15 as=10.15 pd=70.58 ps=70.58

* Miller compensation, 2.4 pF from gatep and 4.2 pF from gaten, each through about 85 kohm
* The gaten side is 1.8 times the gatep side, as the gates' moves at power-down release are: the two
* charges then cancel on the floating cell, which equal capacitors kicked 0.35 V below its set point.
* The series resistors move the zero of the output stage into the left half plane.
* They are LVT devices in triode, because the core's layout script draws MOS rows and no poly resistor.
* No DC current flows through them, so each sees no drain-source voltage. About 85 kohm at tt gives the
* most WE-open margin: 100 kohm left 44 deg at ff_hot and 140 kohm none.
* gatep side: a transmission gate, since gatep moves from 0.76 V at ss_cold to 1.11 V at ff_hot,
* where an NMOS alone varied 2.8 times and the PMOS alone was off at ss_cold. It also keeps zp with
* gatep at VDDA in power-down, which the charge balance of the two capacitors at release relies on.
xrzpn gatep vdda zp vssa sky130_fd_pr__nfet_01v8_lvt w=0.60 l=4.00 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrzpp gatep vssa zp vdda sky130_fd_pr__pfet_01v8_lvt w=0.60 l=4.00 ad=0.174 as=0.174 pd=1.78 ps=1.78
* gaten side: an LVT NMOS, whose overdrive at gaten near 0.5 V keeps it within -10 and +25 % over corners
xrzn gaten vdda zn vssa sky130_fd_pr__nfet_01v8_lvt w=0.50 l=7.20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xccp zp out sky130_fd_pr__cap_mim_m3_1 w=34.0 l=34.0
xccn zn out sky130_fd_pr__cap_mim_m3_1 w=45.0 l=45.0

* start-up of the fold bias
* The fold bias node carries about 11 pF of gate, which its 250 nA diode alone pulls down from VDDA in
* tens of microseconds. Until the sense device carries more than the sink, kick stays low and the LVT
* device pulls the bias node down; it lets go shortly before the diode's own level.
xmsense kick vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensesink kick ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=7.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmkick kickd kick vbp vbp sky130_fd_pr__pfet_01v8_lvt w=3.00 l=0.50 ad=0.87 as=0.87 pd=6.58 ps=6.58
* opens the pull-down in power-down, where an LVT pull-down a third as wide leaked 38 nA at ff_hot
xmkicken kickd pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: both output gates off, so the output floats with the cell, and every bias node off
xpdib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdmirror mirror pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdclassn classn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvbpf vbpf pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdclassp classp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkick kick pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The output gates are released slowly, without a kick.
xpdgatep gatep pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdgaten gaten pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sadie_ctia_amp
