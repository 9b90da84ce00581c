* OMERA receive lane: wiring of the leaf blocks
.subckt rx_lane padp padn ck0 ck90 ck180 ck270 en rst cal b0 b1 b2 b3 b4 r0 r1 g0 g1 g2 g3 g4 tune
+ te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 td_s tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdf7
+ de0 de1 de2 de3 do0 do1 do2 do3 clk_div bal_out tune_out vdd vss

Xbias vdd vss en nb_ctle nb_det nb_clk bias
Xfront padp padn vcm vdd vss frontend
Xctle padp padn vcm sp sn b0 b1 b2 b3 b4 r0 r1 cal nb_ctle vdd vss ctle

* est. wire, CTLE output to both slicers and the detector
Csp sp vss 25f
Csn sn vss 25f

Xslice_even sp sn c0 te0 te1 te2 te3 te4 qe qe_b vdd vss slicer
Xslice_odd sp sn c180 to0 to1 to2 to3 to4 qo qo_b vdd vss slicer
Xbal sp sn r0 r1 g0 g1 g2 g3 g4 tune clk_div td_s tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdf7 bal_out tune_out nb_det vdd vss balance

Xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 vdd vss clkbuf
Xdiv c270 c90 rst ld_e ld_o clk_div vdd vss clkdiv
Xdmx_even qe c270 ld_e de0 de1 de2 de3 vdd vss demux
Xdmx_odd qo c90 ld_o do0 do1 do2 do3 vdd vss demux
.ends rx_lane
