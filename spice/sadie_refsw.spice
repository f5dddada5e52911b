* SADIE steered reference pair
.subckt sadie_refsw vdda vssa itrim we bit bitb hold holdb ib pd pdb

* PMOS diode for itrim under its cascode
xpd zd itrim vdda vdda sky130_fd_pr__pfet_01v8 w=14.72 l=16 ad=4.2688 as=4.2688 pd=30.02 ps=30.02 $ unit, gm/ID 12 at 600 nA, 235 um2 for 0.6% pair sigma
xpdc itrim vbp zd vdda sky130_fd_pr__pfet_01v8_lvt w=7.11 l=1.0 ad=2.0619 as=2.0619 pd=14.8 ps=14.8 $ cascode, gm/ID 16

* PMOS source and copy units, swapped once after each use of the source
xpa za itrim vdda vdda sky130_fd_pr__pfet_01v8 w=14.72 l=16 ad=4.2688 as=4.2688 pd=30.02 ps=30.02 $ unit, as xpd
xpb zb itrim vdda vdda sky130_fd_pr__pfet_01v8 w=14.72 l=16 ad=4.2688 as=4.2688 pd=30.02 ps=30.02 $ unit, as xpd
xspa_src zs p za vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short and wide, in the source's headroom
xspb_copy zk p zb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspa_copy zk q za vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb_src zs q zb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source steering, each switch a cascode with its on-gate at vbp
xpwe we gpwe zs vdda sky130_fd_pr__pfet_01v8_lvt w=7.11 l=1.0 ad=2.0619 as=2.0619 pd=14.8 ps=14.8 $ cascode, gm/ID 16
xpdump vssa gpdump zs vdda sky130_fd_pr__pfet_01v8_lvt w=7.11 l=1.0 ad=2.0619 as=2.0619 pd=14.8 ps=14.8 $ cascode, gm/ID 16

* copy into the NMOS diode
xpkc nd vbp zk vdda sky130_fd_pr__pfet_01v8_lvt w=7.11 l=1.0 ad=2.0619 as=2.0619 pd=14.8 ps=14.8 $ cascode, gm/ID 16
xnkc nd ib yk vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, gm/ID 15 at minimum width

* NMOS diode and sink units, swapped once after each use of the sink
xnc yc nd vssa vssa sky130_fd_pr__nfet_01v8 w=1.16 l=13.8 ad=0.3364 as=0.3364 pd=2.9 ps=2.9 $ unit, gm/ID 8 at 600 nA, 16 um2 for 1% pair sigma
xnd yd nd vssa vssa sky130_fd_pr__nfet_01v8 w=1.16 l=13.8 ad=0.3364 as=0.3364 pd=2.9 ps=2.9 $ unit, as xnc
xsnc_diode yk nb yc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnd_sink ys nb yd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnc_sink ys n yc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnd_diode yk n yd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink steering, each switch a cascode with its on-gate at ib
xnwe we gnwe ys vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, gm/ID 15 at minimum width
xndump vdda gndump ys vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, gm/ID 15 at minimum width

* cascode bias, vbn on the ib diode and a copy into the vbp diode
xnib1 ib ib sib vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two long units in series, about 0.3 V above the cascode VGS
xnib2 sib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of the ib diode
xnpb1 vbp ib spb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the ib diode, 250 nA
xnpb2 spb ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of the copy
xppb vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.75 l=8 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ gm/ID 6, leaves the source units about 0.26 V

* steering gate drivers, source to we on bit and sink from we on bitb, both parked in hold
* Each on-level is passed from its bias line, so the gates swing only between a rail and the bias.
xgpwe_up1 gpwe bit vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpwe_up2 gpwe holdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpwe_on1 gpwe bitb gpwe_on vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpwe_on2 gpwe_on hold vbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpdump_up1 gpdump_up bitb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpdump_up2 gpdump hold gpdump_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpdump_on1 gpdump bit vbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpdump_on2 gpdump holdb vbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnwe_dn1 gnwe bit vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnwe_dn2 gnwe hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnwe_on1 gnwe bitb gnwe_on vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnwe_on2 gnwe_on holdb ib vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndump_dn1 gndump bitb gndump_dn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndump_dn2 gndump_dn holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndump_on1 gndump bit ib vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndump_on2 gndump hold ib vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swap state, a toggle on the falling edge of bit
* The master and slave are clocked inverters on bit and bitb, so m and s are dynamic nodes.
* Power-down holds bit low, where pd clears m without contention and every node is static.
xmp_p m_up p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pc m bitb m_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_nc m bit m_dn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_n m_dn p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_p s_up m vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_pc s bit s_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_nc s bitb s_dn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_n s_dn m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p p s vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n p s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p q p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n q p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst m pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink swap state, p xor bit, which toggles on each rising edge of bit
xtgs_n n bit q vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgs_p n bitb q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgp_n n bitb p vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgp_p n bit p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_p nb n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_n nb n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
xpd_itrim itrim pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_vbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_nd nd pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sadie_refsw
