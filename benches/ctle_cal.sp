OMERA ctle: output residual in calibration mode with PRBS7 on the pads

Vdd vdd 0 {vdd}

* bias
Ven en 0 {vdd}
Xbias vdd 0 en nb nb_det nb_clk bias

* bench transmitter, 14 dB channel, frontend
.include $ROOT/benches/gen/tx_prbs7_2g0.inc
.include $ROOT/benches/channel/ch14db.spice
Xchannel txp txn padp padn ch14db
Xfrontend padp padn vcm vdd 0 frontend

* top code at the 2 Gb/s setting, where the high-frequency gain is largest
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}
Vr0 r0 0 0
Vr1 r1 0 0
Vcal cal 0 {vdd}

Xctle padp padn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd 0 ctle

* both slicers with their clock held high, so their kickback stays out of the residual
Vclk clk 0 {vdd}
Xslicer_even outp outn clk 0 0 0 0 0 q_even qb_even vdd 0 slicer
Xslicer_odd outp outn clk 0 0 0 0 0 q_odd qb_odd vdd 0 slicer

* the detector on the same nodes, on its own supply, at rate 00, gm code 15, clock stopped
Vdet_supply vdd_det 0 {vdd}
Vdet_high det_high 0 {vdd}
Xdet outp outn 0 0 det_high det_high det_high det_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 det_out det_tune nb_det vdd_det 0 balance

* est. wire to the slicers and the detector
Cwire_outp outp 0 25f
Cwire_outn outn 0 25f

.control
* one PRBS7 period after 5 ns of settling
tran 50p 70n 5n
let out_diff = v(outp) - v(outn)
let cal_residual_mv = (vecmax(out_diff) - vecmin(out_diff)) * 1e3
print cal_residual_mv

* common mode on an even time grid, so the mean is a time average
linearize v(outp) v(outn)
let cal_cm_v = mean((v(outp) + v(outn)) / 2)
print cal_cm_v
.endc

.end
