* Stand-in cells for the tests of the comparator under signal: filter outputs with offsets of their own
* behind loads that bend, squarers of k1 and k2 V/V^2 into avg_a - avg_b, and a trim that shrinks by share a V
* of LPF1's squarer output (ts = 1 raises avg_a - avg_b), behind 100 kohm a side.
.param offset=0.010 coarse=0.004 fine=0.0002 off1=0.005 off2=-0.003 k1=20 k2=25 share=-0.2 load1=5k load2=2k

.subckt bias vdd vss en nb_ctle nb_det nb_clk
Rnb nb_det vss 1meg
.ends bias

.subckt balance inp inn r0 r1 g0 g1 g2 g3 g4 tune clk ts tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7
+ out tune_out nb vdd vss
Vc1p c1p vss {0.9 + off1 / 2}
Vc1n c1n vss {0.9 - off1 / 2}
R1p o1p c1p {load1}
R1n o1n c1n {load1}
Bbend1 o1p o1n i = 2e-2 * (v(o1p) - v(o1n)) ** 3
Vc2p c2p vss {0.9 + off2 / 2}
Vc2n c2n vss {0.9 - off2 / 2}
R2p o2p c2p {load2}
R2n o2n c2n {load2}
Bbend2 o2p o2n i = 5e-2 * (v(o2p) - v(o2n)) ** 3
Bsquare1 sq1 vss v = k1 * (v(o1p) - v(o1n)) ** 2
Bsquare2 sq2 vss v = k2 * (v(o2p) - v(o2n)) ** 2
Bcoarse units_c vss v = (v(tc0) + 2 * v(tc1) + 4 * v(tc2) + 8 * v(tc3) + 16 * v(tc4) + 32 * v(tc5)) / v(vdd)
Bfine units_f vss v = (v(tf0) + 2 * v(tf1) + 4 * v(tf2) + 8 * v(tf3) + 16 * v(tf4) + 32 * v(tf5) + 64 * v(tf6)
+ + 128 * v(tf7)) / v(vdd)
Bsign sign vss v = v(ts) / v(vdd) > 0.5 ? 1 : -1
Bshift shift vss v = v(sign) * (v(units_c) * coarse + v(units_f) * fine) * (1 + share * v(sq1))
Bdiff diff vss v = offset + v(sq1) - v(sq2) + v(shift)
Ba src_a vss v = 0.9 + v(diff) / 2
Bb src_b vss v = 0.9 - v(diff) / 2
Ra src_a avg_a 100k
Rb src_b avg_b 100k
Bout out vss v = v(avg_a) - v(avg_b) > 0 ? v(vdd) : 0
Rtune tune_out vss 1meg
.ends balance
