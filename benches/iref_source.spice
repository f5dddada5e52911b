* Bench IREF source
.subckt iref_source vdda vddb out

* bias branches on the bench supply
* The mirror devices are large, so that the source's own mismatch (about 0.4% sigma) stays far
* below the macro's gain budget, as the tolerance of an external reference current would.
ibias_main main 0 1u
ibias_cascode cascode 0 1u
xmain_top mid_bias main vddb vddb sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmain_cascode main cascode mid_bias vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_diode cascode cascode vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cascode on vdda, the only branch drawn from it
xout_top mid main vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xout_cascode out cascode mid vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends iref_source
