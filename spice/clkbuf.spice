* OMERA quadrature clock buffer
.subckt clkbuf i0 i90 i180 i270 o0 o90 o180 o270 vdd vss

* slicer clocks
Xn1_0 m0 i0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout 4 into the output stage
Xp1_0 m0 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
Xn2_0 o0 m0 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slicer clk pin (about 28 fF) and route
Xp2_0 o0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nfet for equal edges
Cm0 m0 vss 2f $ est. wire
Co0 o0 vss 20f $ est. wire

Xn1_180 m180 i180 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xn1_0
Xp1_180 m180 i180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xp1_0
Xn2_180 o180 m180 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xn2_0
Xp2_180 o180 m180 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xp2_0
Cm180 m180 vss 2f $ est. wire
Co180 o180 vss 20f $ est. wire

* capture clocks
Xn1_270 m270 i270 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ set for the o0 delay within 2 ps at every corner
Xp1_270 m270 i270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twice the nfet for equal edges
Xn2_270 o270 m270 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ demux cap, clkdiv ck270 and route, about 35 fF
Xp2_270 o270 m270 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ twice the nfet for equal edges
Cm270 m270 vss 2f $ est. wire
Co270 o270 vss 20f $ est. wire

Xn1_90 m90 i90 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as Xn1_270
Xp1_90 m90 i90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as Xp1_270
Xn2_90 o90 m90 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as Xn2_270
Xp2_90 o90 m90 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ as Xp2_270
Cm90 m90 vss 2f $ est. wire
Co90 o90 vss 20f $ est. wire

.ends
