* Stand-in cells for the comparator calibration tests: an ideal detector whose avg_a - avg_b at zero input is
* the parameter offset, a trim of lsb a step (t4 = 0 lowers avg_a) and a comparator that turns at trip.
.param offset=0.010 lsb=0.001 trip=0.0005

.subckt bias vdd vss en nb_ctle nb_det nb_clk
Rnb nb_det vss 1meg
.ends bias

.subckt balance inp inn r0 r1 g0 g1 g2 g3 g4 tune clk t0 t1 t2 t3 t4 out tune_out nb vdd vss
Bmag mag vss v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3)) / v(vdd)
Bsign sign vss v = v(t4) / v(vdd) > 0.5 ? 1 : -1
Ba src_a vss v = 0.9 + offset / 2 + v(sign) * v(mag) * lsb / 2
Bb src_b vss v = 0.9 - offset / 2 - v(sign) * v(mag) * lsb / 2
Ra src_a avg_a 100k
Rb src_b avg_b 100k
Bout out vss v = v(avg_a) - v(avg_b) > trip ? v(vdd) : 0
Rtune tune_out vss 1meg
.ends balance
