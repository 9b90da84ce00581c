* Constant-gm bias reference with 20 uA unit outputs

.subckt bias vdd vss en nb_ctle nb_det nb_clk

* enable inverter
Xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static logic, minimum size
Xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static logic, minimum size

* beta multiplier
* The current is 2 (1 - 1/sqrt(4))^2 / (beta R^2), so it tracks the kit's res_high_po sheet.
Xcore_p1 core_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 20 uA at 0.24 V overdrive, L=1 for output resistance
Xcore_p2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as core_p1
Xcore_n1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the blocks' unit mirror device
Xcore_n2 pb core_n core_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ K = 4 against core_n1
Xcore_r core_s vss vss sky130_fd_pr__res_high_po w=1.41 l=18.5   $ 4.55 kohm with its head, 20 uA at tt

* unit outputs
Xctle_p nb_ctle pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copies core_p2
Xctle_n nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit diode, 20 uA
Xdet_p nb_det pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copies core_p2
Xdet_n nb_det nb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit diode, 20 uA
Xclk_p nb_clk pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copies core_p2
Xclk_n nb_clk nb_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit diode, 20 uA

* wiring
Cpb pb vss 5f   $ est. wire
Ccore_n core_n vss 3f   $ est. wire
Cnb_ctle nb_ctle vss 20f   $ est. wire, route to the CTLE tails
Cnb_det nb_det vss 20f   $ est. wire, route to the detector
Cnb_clk nb_clk vss 20f   $ est. wire

* start-up
* The zero-current state is stable, so start_kick pulls pb down until core_n rises and
* start_sense takes start back to vss. Without it the reference stays off at tt and ff_cold.
Xstart_pull start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, about 1.5 uA when held low
Xstart_sense start core_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ overpowers start_pull once core_n is up
Xstart_kick pb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls pb down at power-up, off once start sits near 20 mV
Xstart_off start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds start low when disabled

* shutdown
Xoff_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
Xoff_core core_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
Xoff_ctle nb_ctle enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
Xoff_det nb_det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size
Xoff_clk nb_clk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, minimum size

.ends bias
