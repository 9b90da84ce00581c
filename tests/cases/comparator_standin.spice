* Stand-in cells for the comparator calibration tests: an ideal detector whose avg_a - avg_b at zero input is
* the parameter offset, coarse and fine trims of coarse and fine a step (ts = 0 lowers avg_a) and a comparator
* that turns at trip.
.param offset=0.010 coarse=0.004 fine=0.0002 trip=0.0005

.subckt bias vdd vss en nb_ctle nb_det nb_clk
Rnb nb_det vss 1meg
.ends bias

.subckt balance inp inn r0 r1 g0 g1 g2 g3 g4 tune clk ts tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7
+ out tune_out nb vdd vss
Bcoarse units_c vss v = (v(tc0) + 2 * v(tc1) + 4 * v(tc2) + 8 * v(tc3) + 16 * v(tc4) + 32 * v(tc5)) / v(vdd)
Bfine units_f vss v = (v(tf0) + 2 * v(tf1) + 4 * v(tf2) + 8 * v(tf3) + 16 * v(tf4) + 32 * v(tf5) + 64 * v(tf6)
+ + 128 * v(tf7)) / v(vdd)
Bsign sign vss v = v(ts) / v(vdd) > 0.5 ? 1 : -1
Bshift shift vss v = v(sign) * (v(units_c) * coarse + v(units_f) * fine)
Ba src_a vss v = 0.9 + offset / 2 + v(shift) / 2
Bb src_b vss v = 0.9 - offset / 2 - v(shift) / 2
Ra src_a avg_a 100k
Rb src_b avg_b 100k
Bout out vss v = v(avg_a) - v(avg_b) > trip ? v(vdd) : 0
Rtune tune_out vss 1meg
.ends balance
