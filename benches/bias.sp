OMERA bias: start-up on a slow supply ramp, shutdown and late enable

* supply ramp behind a few ohms
Vramp ramp 0 pwl(0 0 100u {vdd})
Rsupply ramp vdd 2

* reference with en tied to vdd
Vsense_on vdd vdd_on 0
Xbias_on vdd_on 0 vdd nb_ctle nb_det nb_clk bias

* block mirrors
* The CTLE tails draw about 4 mA (m=200) and the detector 0.8 mA (m=40).
Xctle_tails ctle_drain nb_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdet_tails det_drain nb_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rctle_drain vdd ctle_drain 20
Rdet_drain vdd det_drain 50

* unit probe
Vprobe vdd probe_drain 0
Xprobe probe_drain nb_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second reference, held off through the ramp and enabled at 150 us
Ven en_late 0 pwl(0 0 150u 0 150.1u {vdd})
Vsense_late vdd vdd_late 0
Xbias_late vdd_late 0 en_late late_ctle late_det late_clk bias
Xlate_ctle_tails late_ctle_drain late_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_det_tails late_det_drain late_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rlate_ctle_drain vdd late_ctle_drain 20
Rlate_det_drain vdd late_det_drain 50
Vprobe_late vdd late_probe_drain 0
Xprobe_late late_probe_drain late_ctle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 0.2u 200u

* figures, in uA
.meas tran start_ua find par('i(Vprobe) * 1e6') at=120u
.meas tran supply_ua find par('i(Vsense_on) * 1e6') at=120u
.meas tran off_ua find par('i(Vsense_late) * 1e6') at=140u
.meas tran late_start_ua find par('i(Vprobe_late) * 1e6') at=199u

.end
