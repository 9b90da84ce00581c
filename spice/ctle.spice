* OMERA two-stage CTLE with switched degeneration and calibration isolation

.subckt ctle inp inn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd vss

* control logic
* minimum inverters, static pins
Xcal_inv_p cal_bar cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcal_inv_n cal_bar cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3_inv_p b3_bar b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3_inv_n b3_bar b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4_inv_p b4_bar b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb4_inv_n b4_bar b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r0_and_r1 gate, stacked nfets doubled
Xrate_nand_pa rate_nand r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrate_nand_pb rate_nand r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrate_nand_na rate_nand r0 rate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrate_nand_nb rate_stack r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrate_inv_p r0_and_r1 rate_nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrate_inv_n r0_and_r1 rate_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input isolation
* The pfet carries the signal at the 1.2 V common mode, where a plain nfet is off, and the lvt
* nfet helps on the low half of a large swing. Driven straight from the transmitter at code 31,
* the open gates let 0.3 mV through to the output, and that grows faster than the pfet's width.
* pass pfet, 0.75 kohm at 1.2 V
Xpass_pp inp cal gate_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pass nfet, conducts with the pin below about 1.05 V
Xpass_np inp cal_bar gate_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tie to vcm, 1.2 kohm
Xtie_pp gate_p cal_bar vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tie nfet, minimum, covers a low vcm before the transmitter drives the pads
Xtie_np gate_p cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_pn inn cal gate_n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpass_nn inn cal_bar gate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtie_pn gate_n cal_bar vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtie_nn gate_n cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* est. wire, pins to the first pair
Cwire_gate_p gate_p vss 5f
Cwire_gate_n gate_n vss 5f

* stages
Xfirst gate_p gate_n mid_p mid_n b0 b1 b2 b3 b4 b3_bar b4_bar r0 r1 r0_and_r1 vcm nb vdd vss ctle_stage
Xsecond mid_p mid_n outp outn b0 b1 b2 b3 b4 b3_bar b4_bar r0 r1 r0_and_r1 vcm nb vdd vss ctle_stage
* est. wire between the stages
Cwire_mid_p mid_p vss 10f
Cwire_mid_n mid_n vss 10f

.ends ctle


* One degenerated stage. Both stages are the same cell, so the code steps match.
.subckt ctle_stage inp inn outp outn b0 b1 b2 b3 b4 b3_bar b4_bar r0 r1 r0_and_r1 ref nb vdd vss

* input pair
* 0.87 mA at 0.2 V overdrive and 9 mS, sources at 0.39 V or more at ss_hot
Xin_p outp inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.8 as=4.35 pd=42.32 ps=31.74
Xin_n outn inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=5.8 as=4.35 pd=42.32 ps=31.74

* split tails
* 45 bias units (0.9 mA) a side, 2 um fingers as in the bias cell's diode
Xtail_p source_p nb vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=45 ad=13.34 as=13.34 pd=105.3 ps=105.3
Xtail_n source_n nb vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=45 ad=13.34 as=13.34 pd=105.3 ps=105.3

* loads
* 1.25 kohm, so the tail current alone drops more than vdd - 1.2 V even at ff_cold with 15 % less bias
Xload_p vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=4.2
Xload_n vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=4.2
* 2.05 kohm halves across the outputs set the differential load (0.78 kohm a side with the loads)
* and sense the common mode at their midpoint
Xshunt_p outp cm_sense vss sky130_fd_pr__res_high_po w=1.41 l=7.7
Xshunt_n outn cm_sense vss sky130_fd_pr__res_high_po w=1.41 l=7.7
* bleeders, 0.37 mA at tt and up to 0.65 mA at ss_hot with 0.51 V across
Xbleed_p outp cm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
Xbleed_n outn cm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* est. wire at the outputs
Cwire_out_p outp vss 5f
Cwire_out_n outn vss 5f

* common-mode loop
* The loop holds the output common mode at vcm, so stage 2 and the slicers see 1.2 V at every
* corner. The MIM to vdd makes cm_gate the dominant pole and keeps the bleeders' gate-source
* voltage quiet when vdd moves. A 100 mV step on vcm settles in about 15 ns without ringing.
* OTA pair and mirror: 20 uA a side, long for matching
Xcm_in cm_mirror cm_sense cm_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_ref cm_gate ref cm_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_load cm_mirror cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_out cm_gate cm_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OTA tail: 2 bias units
Xcm_tail cm_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 1 pF compensation
Xcm_comp cm_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* degeneration resistor
* 1.15 kohm fixed, gm R / 2 near 5 at code 31
Xdegen source_p source_n vss sky130_fd_pr__res_high_po w=1.41 l=3.8
* Two branches in parallel, opened by b3 and b4, raise it to 1.15 kohm from 0.99 kohm at code 0,
* so the DC gain falls 0.9 dB a stage across the codes. Each switch sits at the branch's midpoint,
* where the differential signal is zero, so its junctions barely load the sources.
* 20.9 kohm branch
Xdeg3_p source_p deg3_p vss sky130_fd_pr__res_high_po w=0.35 l=9.5
Xdeg3_n deg3_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=9.5
* 2 um, about 1 kohm at ss_hot in a 20.9 kohm branch
Xdeg3_sw deg3_p b3_bar deg3_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10.3 kohm branch
Xdeg4_p source_p deg4_p vss sky130_fd_pr__res_high_po w=0.35 l=4.2
Xdeg4_n deg4_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=4.2
Xdeg4_sw deg4_p b4_bar deg4_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* est. wire, sources to the capacitor array
Cwire_source_p source_p vss 10f
Cwire_source_n source_n vss 10f

* degeneration capacitors
* Each unit has a base MIM (39.6 fF) grounded by its bit, and three rate MIMs (13.5, 39.6 and
* 34.4 fF) grounded by the same bit through the rate nodes. r0 enables the first, r1 the second
* and r0 with r1 the third, so a unit is 1, 1.34, 2.0 or 3.21 base MIMs and the zero follows each
* rate's Nyquist frequency. At code 31 and 2 Gb/s the zero sits near 220 MHz.
* The bit switches are kept small because an open switch leaves its junction in series with the
* MIM, and those junctions set the boost at code 0. A base switch is 1.1 um a unit (41 ps with
* its MIM at ss_hot), and the rate-MIM switches are sized per bit to stay below 0.5 rad at their
* rate's Nyquist frequency, with the 0.42 um minimum on the low bits.
* Note that a disabled rate node floats with its switch junction (about 25 fF), which the enabled
* bits see in series. This adds up to 0.6 dB a stage to the low codes at the faster rates and
* stays monotonic in the code.
* rate switches, 38 ohm at ss_hot against 1.2 pF a group
Xrate_a_p rate_a_p r0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xrate_b_p rate_b_p r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xrate_c_p rate_c_p r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xrate_a_n rate_a_n r0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xrate_b_n rate_b_n r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
Xrate_c_n rate_c_n r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* bit 0, 1 unit
Xbase_p0 source_p base_p0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xbase_sw_p0 base_p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xextra_a_p0 source_p extra_a_p0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
Xextra_a_sw_p0 extra_a_p0 b0 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p0 source_p extra_b_p0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xextra_b_sw_p0 extra_b_p0 b0 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_p0 source_p extra_c_p0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xextra_c_sw_p0 extra_c_p0 b0 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
Xbase_p1 source_p base_p1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2
Xbase_sw_p1 base_p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xextra_a_p1 source_p extra_a_p1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=2
Xextra_a_sw_p1 extra_a_p1 b1 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p1 source_p extra_b_p1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2
Xextra_b_sw_p1 extra_b_p1 b1 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_c_p1 source_p extra_c_p1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
Xextra_c_sw_p1 extra_c_p1 b1 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2, 4 units
Xbase_p2 source_p base_p2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4
Xbase_sw_p2 base_p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xextra_a_p2 source_p extra_a_p2 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=4
Xextra_a_sw_p2 extra_a_p2 b2 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xextra_b_p2 source_p extra_b_p2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4
Xextra_b_sw_p2 extra_b_p2 b2 rate_b_p vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xextra_c_p2 source_p extra_c_p2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
Xextra_c_sw_p2 extra_c_p2 b2 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* bit 3, 8 units
Xbase_p3 source_p base_p3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8
Xbase_sw_p3 base_p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
Xextra_a_p3 source_p extra_a_p3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=8
Xextra_a_sw_p3 extra_a_p3 b3 rate_a_p vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xextra_b_p3 source_p extra_b_p3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8
Xextra_b_sw_p3 extra_b_p3 b3 rate_b_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xextra_c_p3 source_p extra_c_p3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
Xextra_c_sw_p3 extra_c_p3 b3 rate_c_p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* bit 4, 16 units
Xbase_p4 source_p base_p4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=16
Xbase_sw_p4 base_p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 ad=5.104 as=5.104 pd=35.78 ps=35.78
Xextra_a_p4 source_p extra_a_p4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=16
Xextra_a_sw_p4 extra_a_p4 b4 rate_a_p vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xextra_b_p4 source_p extra_b_p4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=16
Xextra_b_sw_p4 extra_b_p4 b4 rate_b_p vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xextra_c_p4 source_p extra_c_p4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
Xextra_c_sw_p4 extra_c_p4 b4 rate_c_p vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* bit 0, 1 unit
Xbase_n0 source_n base_n0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xbase_sw_n0 base_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xextra_a_n0 source_n extra_a_n0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
Xextra_a_sw_n0 extra_a_n0 b0 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n0 source_n extra_b_n0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xextra_b_sw_n0 extra_b_n0 b0 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_n0 source_n extra_c_n0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xextra_c_sw_n0 extra_c_n0 b0 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
Xbase_n1 source_n base_n1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2
Xbase_sw_n1 base_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xextra_a_n1 source_n extra_a_n1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=2
Xextra_a_sw_n1 extra_a_n1 b1 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n1 source_n extra_b_n1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=2
Xextra_b_sw_n1 extra_b_n1 b1 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_c_n1 source_n extra_c_n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
Xextra_c_sw_n1 extra_c_n1 b1 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2, 4 units
Xbase_n2 source_n base_n2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4
Xbase_sw_n2 base_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xextra_a_n2 source_n extra_a_n2 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=4
Xextra_a_sw_n2 extra_a_n2 b2 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xextra_b_n2 source_n extra_b_n2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=4
Xextra_b_sw_n2 extra_b_n2 b2 rate_b_n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xextra_c_n2 source_n extra_c_n2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
Xextra_c_sw_n2 extra_c_n2 b2 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* bit 3, 8 units
Xbase_n3 source_n base_n3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8
Xbase_sw_n3 base_n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
Xextra_a_n3 source_n extra_a_n3 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=8
Xextra_a_sw_n3 extra_a_n3 b3 rate_a_n vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xextra_b_n3 source_n extra_b_n3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=8
Xextra_b_sw_n3 extra_b_n3 b3 rate_b_n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xextra_c_n3 source_n extra_c_n3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
Xextra_c_sw_n3 extra_c_n3 b3 rate_c_n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* bit 4, 16 units
Xbase_n4 source_n base_n4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=16
Xbase_sw_n4 base_n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 ad=5.104 as=5.104 pd=35.78 ps=35.78
Xextra_a_n4 source_n extra_a_n4 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 m=16
Xextra_a_sw_n4 extra_a_n4 b4 rate_a_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xextra_b_n4 source_n extra_b_n4 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=16
Xextra_b_sw_n4 extra_b_n4 b4 rate_b_n vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xextra_c_n4 source_n extra_c_n4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
Xextra_c_sw_n4 extra_c_n4 b4 rate_c_n vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends ctle_stage
