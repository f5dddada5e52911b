* SADIE CTIA amplifier
* Folded cascode with an LVT NMOS pair and a Monticelli class-AB output, whose floating pair keeps both
* output devices conducting, so the output sinks and sources many times its quiescent current without
* cutting off. Sizes from sizing/blocks/sadie_ctia_amp.py.
.subckt sadie_ctia_amp vdda vssa inp inn out ib pd pdb starting

* bias diode, 250 nA at gm/ID 15, and its NMOS copies
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the fold bias diode, two units for its first stack; the other stacks' copies are at the end
xmpgen1 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen2 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the PMOS cascode bias, half a unit
xmcpgen vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=8.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* into the PMOS class-AB bias stack
xmclassgen classp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* fold bias diode, four units of the folding sources (500 nA each, two 20 um devices in series), cascoded
* so that it sees their source-drain voltage
* Without the cascode the diode ran about 8% above the folding sources' current density. One unit alone
* left the 26 pF bias node settling with a 20 us time constant after the start-up, and the CTIA's offset
* followed it for 60 us while the cell was held. Each stack repeats the unit, so that the four share its
* width bin. Four small stacks at the end of the subcircuit double the diode's current and gm.
xmpdiode1 pdtop vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiode2 pdmid vbp pdtop vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdcas1 vbp vcp pdmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* small PMOS reference of its own for the NMOS cascode bias and the NMOS class-AB stack
* On the fold bias, which settles within 4 us of release at ss_cold, the class-AB stack lagged the
* PMOS one, held gatep 150 mV high and the output sank current out of the cell for 10 us.
xmfgen vbpf ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmfdiode vbpf vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small legs, about 240 nA each; no ratio rests on them, and a unit-sized leg on the fold bias
* coupled its drain 0.6 V below VSSA when the start-up pulled the bias down
xmcngen vcn vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclasssrc classn vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias: the long device (16 um here and 8 um appended at the end, since the kit's models end
* at 20 um) runs in triode and holds the fold nodes 0.27 to 0.32 V below VDDA at the three corners, where
* each folding stack saturates: its lower device has 31 to 78 mV beyond its saturation voltage at six
* operating points of ss, tt and ff within 1.7 to 1.9 V and 0 to 70 C (CTIA alone). At 16 um the fold
* nodes sat 0.24 V below VDDA at ff_hot, the lower device was 61 mV inside triode, and with the output
* branch's resistance that low E moved by -16 uV per uA of cell current there (the CTIA alone, in hold).
xmcpshift cpmid vcp cptop vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of a cascode
xmcpdiode vcp vcp cpmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* NMOS cascode bias: two long devices in series run in triode and give the load mirror about 0.3 V
xmcnshift1 cnmid vcn cnlow vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnshift2 cnlow vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica of a cascode
xmcndiode vcn vcn cnmid vssa sky130_fd_pr__nfet_01v8 w=0.55 l=2.00 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* tail, five times a fold-bias unit through its own cascoded copy, so that tail and folding sources keep
* their ratio and start together: a tail copied from ib started before the folding sources, pulled the fold
* nodes down and left the large pair in triode for 20 us after release
xmtailsrc1 tailtop vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtailsrc2 tailmid vbp tailtop vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtailcas tailg vcp tailmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
* wide and short, so that its gate node charges within a microsecond; a 70/4 um tail took several
xmtaildiode tailg tailg vssa vssa sky130_fd_pr__nfet_01v8 w=14.00 l=0.50 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmtail tail tailg vssa vssa sky130_fd_pr__nfet_01v8 w=70.00 l=0.50 ad=20.3 as=20.3 pd=140.58 ps=140.58

* LVT input pair, 1.25 uA each at gm/ID 21, 1400 um2 each from the offset budget
* A larger pair lowers the tail node's pole, which passes the WE-driven signal through the load mirror,
* and cut the WE-open margin below 45 deg at ff_hot.
xminn foldl inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=70.00 l=20.00 ad=20.3 as=20.3 pd=140.58 ps=140.58
xminp foldr inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=70.00 l=20.00 ad=20.3 as=20.3 pd=140.58 ps=140.58

* folding sources, 7.5 units each (3.75 uA), 40 um long at gm/ID 7 for their offset share
xmsrcl1 srcl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=60.00 l=20.00 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsrcl2 foldl vbp srcl vdda sky130_fd_pr__pfet_01v8 w=60.00 l=20.00 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsrcr1 srcr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=60.00 l=20.00 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsrcr2 foldr vbp srcr vdda sky130_fd_pr__pfet_01v8 w=60.00 l=20.00 ad=17.4 as=17.4 pd=120.58 ps=120.58

* fold clamps: an LVT follower from VDDA catches each fold node before the pair falls into triode while
* the amplifier slews a displaced cell, since the tail exceeds the folding sources' current
xmclampl vdda vdda foldl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclampr vdda vdda foldr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascodes, 2.5 uA at gm/ID 16
* Their sources carry the gatep-side Miller capacitor, and their 1/gm with the NMOS cascodes' is the
* nulling resistance, so the two together need at least three times the pair's 26 uS.
xmcasl mirror vcp foldl vdda sky130_fd_pr__pfet_01v8 w=25.00 l=2.00 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcasr gatep vcp foldr vdda sky130_fd_pr__pfet_01v8 w=25.00 l=2.00 ad=7.25 as=7.25 pd=50.58 ps=50.58

* NMOS cascodes, 2.5 uA at gm/ID 20, the gaten-side capacitor on their sources
xmcnl mirror vcn loadl vssa sky130_fd_pr__nfet_01v8 w=10.00 l=2.00 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcnr gaten vcn loadr vssa sky130_fd_pr__nfet_01v8 w=10.00 l=2.00 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load mirror, 48 um long in strong inversion, so that its gm and with it its offset share stay low
* Its gate node carries about 9 pF, and its pole with the loads' 16 uS, near 300 kHz, costs both loops margin.
xmloadl1 loadl mirror loadl2 vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88
xmloadl2 loadl2 mirror loadl3 vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88
xmloadl3 loadl3 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88
xmloadr1 loadr mirror loadr2 vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88
xmloadr2 loadr2 mirror loadr3 vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88
xmloadr3 loadr3 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=11.15 l=16.00 ad=3.2335 as=3.2335 pd=22.88 ps=22.88

* floating class-AB control in the output branch, half the branch each, five units of the stack device
* at the stack's current density
* The PMOS sits in its own well, so its gate bias stays above VSSA at ss_cold.
xmfloatp1 gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatp2 gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatp3 gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatp4 gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatp5 gaten classp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatn1 gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatn2 gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatn3 gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatn4 gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfloatn5 gatep classn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB bias stacks: output replicas at a fifth of each output device's width, and one unit of the
* floating devices at 250 nA (the PMOS replica in the widest width bin with its output device)
xmreplp stackp stackp vdda vdda sky130_fd_pr__pfet_01v8 w=7.00 l=0.50 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmstackp classp classp stackp stackp sky130_fd_pr__pfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstackn classn classn stackn vssa sky130_fd_pr__nfet_01v8_lvt w=2.00 l=1.00 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrepln stackn stackn vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=1.00 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output devices, five replicas wide, 1.4 uA quiescent at tt
* The NMOS is a standard-threshold device, a fourteenth of the PMOS's W/L, so that its gate sits high
* enough for the NMOS cascode above loadr. At 35/0.5 um its gate sat 73 mV above loadr at ff_hot and E
* held about -85 uV in hold; at 17.5/1 um the cascode still had 110 mV against its 94 mV saturation
* voltage at ff_hot, and with the triode folding sources E moved by -16 uV per uA of cell current. At
* 5/1 um it has 167 mV there.
xmoutp out gatep vdda vdda sky130_fd_pr__pfet_01v8 w=35.00 l=0.50 ad=10.15 as=10.15 pd=70.58 ps=70.58
xmoutn out gaten vssa vssa sky130_fd_pr__nfet_01v8 w=5.00 l=1.00 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascoded-Miller compensation, 5.6 pF on foldr and 3.3 pF on loadr
* The cascodes pass each capacitor's current into gatep and gaten, so there is no feedforward path to the
* output and no nulling resistor. The ratio balances the release moves of the two nodes (foldr falls
* about 0.2 V from VDDA, loadr rises about 0.33 V from VSSA), so the charges coupled into the floating
* cell cancel. More capacitance raised the WE-open margin and cut the control loop's: 61 and 46 um gave
* 54 deg with WE open at ff, 1.7 V, 70 C and 41 deg in the control loop at tt (schematic).
xccp foldr out sky130_fd_pr__cap_mim_m3_1 w=52.0 l=52.0
xccn loadr out sky130_fd_pr__cap_mim_m3_1 w=40.0 l=40.0

* start-up of the fold bias
* The fold bias node carries about 26 pF of gate, which its 1 uA diode alone pulls down from VDDA in
* tens of microseconds. Until the sense device carries more than the sink, kick stays low, kickn high, and
* the NMOS pulls the bias node down. kick is held low in power-down, so the pull-down acts from the first
* nanosecond after release. starting, a buffered copy of kickn, is a port: the control amplifier does not
* start its ready ramp until it falls, since the CTIA holds WE about 2.5 to 4 us after that at every corner.
* sense: three stacks of two 0.42/10 um units in series against three 0.59/16 um sinks (the units after the
* first stack are at the end of the subcircuit). It trips 3 to 9% above the level (schematic core), and in
* the drawn core, where kick carries about 86 fF of wire, the inverter's delay takes the node 23 to 71 mV
* below its level before the pull-down lets go (ss, tt and ff at 0 and 70 C, 1.7 and 1.9 V); the diode,
* with the small stacks at the end, brings it back with a time constant of about 1.4 us. One 0.42/10 um
* unit against a 0.59/14 um sink tripped about 30% above the level in the schematic, where the bias then
* crept down for 10 us while WE swung 0.5 V, and the drawn core's delay alone brought it near the level.
xmsense kick vbp sensemid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensesink kick ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=16.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* inverter: a long PMOS against two sink units (the second at the end), so that kickn falls once kick passes
* about 1 V rather than near VDDA
xmkickinv kickn kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkicksink kickn ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* An NMOS pull-down keeps its drive down to the bias level. The former LVT PMOS with its source on the
* bias node faded near 0.57 V at tt and left the rest to the diode. It is 4 um long, so that the node
* does not overshoot in the inverters' delay.
xmkick vbp kickn kickd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The PMOS cascode bias starts with the fold bias. Charged from VDDA by its 125 nA sink alone, it starved
* the diode's cascode for 4 us, and the bias node fell 0.2 V below its level.
xmvcpkick vcp kickn kickd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* opens the pull-down in power-down
xmkicken kickd pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up of the load mirror
* The mirror node carries about 9 pF, which the left branch alone charged in 2 us, so the output stage
* started with its loads off. The LVT follower lifts the node until the sense device outruns its source,
* near 0.7 V at tt, and is off in operation.
xmmirrorsense kickm mirror vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmirrorsrc kickm vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=1.00 l=6.50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmirrorkick vdda kickm mirror vssa sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.50 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: both output gates off, so the output floats with the cell, and every bias node off
xpdib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdmirror mirror pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvbpf vbpf pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkick kick pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdkickm kickm pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fold and load nodes at the rails, so that both capacitors start from a fixed level
xpdfoldl foldl pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfoldr foldr pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdloadl loadl pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdloadr loadr pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage held off until the fold bias start-up lets go
* The class-AB bias and both output gates are released by kick, not by pd. Released with pd, the class-AB
* stacks followed the bias current's overshoot at release, the floating pair shorted gatep to gaten, and
* the output drove the floating cell 0.5 V up within a microsecond.
xpdclassn classn kickn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdclassp classp kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdgatep gatep kick vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdgaten gaten kickn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the fold bias diode's other three stacks and their ib copies
* They come last, so that the mismatch draws of the matched devices above stay those of the one-stack
* diode, against which the offset rows were judged.
xmpgen3 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen4 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen5 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen6 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen7 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpgen8 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpdiode3 pdtop vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiode4 pdmid vbp pdtop vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdcas2 vbp vcp pdmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdiode5 pdtop vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiode6 pdmid vbp pdtop vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdcas3 vbp vcp pdmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdiode7 pdtop vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdiode8 pdmid vbp pdtop vdda sky130_fd_pr__pfet_01v8 w=8.00 l=20.00 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpdcas4 vbp vcp pdmid vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
* start-up sense stacks and sinks after the first, and the inverter's second sink unit
xmsense2 sensemid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense3 kick vbp sensemid3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense4 sensemid3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense5 kick vbp sensemid5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense6 sensemid5 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensesink2 kick ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=16.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmsensesink3 kick ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=16.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmkicksink2 kickn ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* buffer of kickn for the starting port, so that the port's wire does not slow the pull-down's release:
* with kickn itself on the port, its 135 fF of wire took the fold bias 42 mV below its level at ss_cold
* instead of 28 mV, and the CTIA's settling moved 0.9 pC through a 100 nF double layer after CE was driven
xmstartbn kickb kickn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartbp kickb kickn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartn starting kickb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartp starting kickb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second part of the PMOS cascode bias's shift device, appended so that the matched devices keep their
* mismatch draws
xmcpshift2 cptop vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four more diode stacks of quarter-area units at the same W/L, each with its two ib copies
* With the four full stacks alone the 26 pF bias node settled with a time constant of about 3 us after
* the start-up let go, and WE followed the settling after the control amplifier had taken CE (0.85 mV at
* 7 us and 0.6 mV at 8 us at ss_cold), which charged a 100 nF double layer at either current. These
* stacks double the diode's gm for a twentieth more gate area, so the bias is within 2 mV of its level
* 7 us after release at ss_cold (drawn core). At 4/10 um the folding sources run 5% below their current
* with the full stacks alone; at 2/5 um, 12% below.
xmpds1a pds1t vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpds1b pds1m vbp pds1t vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdscas1 vbp vcp pds1m vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdsgen1a vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpdsgen1b vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpds2a pds2t vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpds2b pds2m vbp pds2t vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdscas2 vbp vcp pds2m vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdsgen2a vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpdsgen2b vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpds3a pds3t vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpds3b pds3m vbp pds3t vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdscas3 vbp vcp pds3m vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdsgen3a vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpdsgen3b vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpds4a pds4t vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpds4b pds4m vbp pds4t vdda sky130_fd_pr__pfet_01v8 w=4.00 l=10.00 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdscas4 vbp vcp pds4m vdda sky130_fd_pr__pfet_01v8 w=1.84 l=2.00 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xmpdsgen4a vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xmpdsgen4b vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.59 l=4.00 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
.ends sadie_ctia_amp
