* Stand-in cells for the clocked search tests: an ideal detector whose avg_a - avg_b at zero input is offset,
* trims of coarse and fine a step (ts = 0 lowers avg_a) behind a 50 ns time constant, and a comparator latched
* on the rising edge of clk that turns at trip + kick with ts = 0 and at trip - kick with ts = 1, as the real
* one's kick follows the trim line.
.param offset=0.010 coarse=0.004 fine=0.0002 trip=0 kick=0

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
Ca avg_a vss 0.5p
Cb avg_b vss 0.5p
Bsense sense vss v = v(avg_a) - v(avg_b) - trip + kick * v(sign)
Asense [sense] [d_sense] standin_sense
Aclock [clk] [d_clk] standin_clock
Alatch d_sense d_clk null null d_out d_out_b standin_latch
Aout [d_out] [out] standin_out
.model standin_sense adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model standin_clock adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
.model standin_latch d_dff clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 rise_delay=1e-12 fall_delay=1e-12
.model standin_out dac_bridge out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12
Rtune tune_out vss 1meg
.ends balance
