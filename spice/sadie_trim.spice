* SADIE trim mirror
.subckt sadie_trim vdda vssa iref t0 t1 t2 t3 t4 itrim ib pd pdb

* input switch, open in power-down
xsw_in iref pdb ng vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference side, 20 units of 50 nA under one cascode
xcr ng ib nr vssa sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ cascode, gm/ID 16 at 1 uA
xr01 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, 2.2% pair sigma, 0.6% ratio sigma
xr02 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr03 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr04 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr05 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr06 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr07 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr08 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr09 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr10 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr11 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr12 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr13 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr14 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr15 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr16 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr17 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr18 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr19 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xr20 nr ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit

* fixed part, 11 units (555 nA)
xf01 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf02 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf03 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf04 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf05 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf06 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf07 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf08 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf09 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf10 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xf11 na ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit

* low bits, 16, 8 and 4 units in series (3.1 nA to 12 nA)
xb0_00 s0_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_01 s0_02 ng s0_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_02 s0_03 ng s0_02 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_03 s0_04 ng s0_03 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_04 s0_05 ng s0_04 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_05 s0_06 ng s0_05 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_06 s0_07 ng s0_06 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_07 s0_08 ng s0_07 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_08 s0_09 ng s0_08 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_09 s0_10 ng s0_09 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_10 s0_11 ng s0_10 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_11 s0_12 ng s0_11 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_12 s0_13 ng s0_12 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_13 s0_14 ng s0_13 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_14 s0_15 ng s0_14 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb0_15 nt0 ng s0_15 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xsw0 na t0 nt0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum size
xb1_00 s1_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_01 s1_02 ng s1_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_02 s1_03 ng s1_02 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_03 s1_04 ng s1_03 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_04 s1_05 ng s1_04 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_05 s1_06 ng s1_05 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_06 s1_07 ng s1_06 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb1_07 nt1 ng s1_07 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xsw1 na t1 nt1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xb2_00 s2_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb2_01 s2_02 ng s2_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb2_02 s2_03 ng s2_02 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xb2_03 nt2 ng s2_03 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xsw2 na t2 nt2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* major segments of 8 LSB, each a pair of units in series (24 nA)
* t4 and t3 select one, two or three equal segments, so that every major carry
* trades one segment against the low bits.
xm1_00 sm1_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, 0.09 LSB carry sigma
xm1_01 nm1 ng sm1_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xm2_00 sm2_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xm2_01 nm2 ng sm2_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xm3_00 sm3_01 ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xm3_01 nm3 ng sm3_01 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
xsw_m1a na t3 nm1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, t3 or t4
xsw_m1b na t4 nm1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, t3 or t4
xsw_m2 na t4 nm2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, t4
xsw_m3a na t3 nm3s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, t3 and t4
xsw_m3b nm3s t4 nm3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, t3 and t4

* output cascode
xco itrim ib na vssa sky130_fd_pr__nfet_01v8 w=1.37 l=2 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 $ cascode, as xcr

* cascode bias from ib
xib1 ib ib sib vssa sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ gm/ID 10 at 250 nA, two in series
xib2 sib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.44 l=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ lower half of the ib diode

* power-down
xpd_ng ng pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sadie_trim
