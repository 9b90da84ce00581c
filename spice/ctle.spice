* OMERA two-stage CTLE with switched degeneration and calibration isolation

.subckt ctle inp inn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd vss

* control logic
* minimum inverters, static pins
Xcal_inv_p cal_bar cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcal_inv_n cal_bar cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0_inv_p b0_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb0_inv_n b0_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1_inv_p b1_bar b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb1_inv_n b1_bar b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2_inv_p b2_bar b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2_inv_n b2_bar b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* The pin's PRBS reaches the gate through two off switches and a held node, because one off pass gate
* couples about 5.5 fF from its pin to the gate node, which let 51 to 59 mVpp through in cal mode.
* The pfets sit in an n-well of their own tied to vcm, so at the 1.2 V common mode they see no body
* effect. With the well at vdd the pass pfet's threshold rose to 1.07 V at ss, 1.71 V, -40 C, left
* 0.13 V of overdrive and drooped code 0 by 7.3 dB at 1 GHz. The p+ junctions are forward biased by
* at most the pin's swing above vcm, about 0.2 V.
* pass pfet, narrow enough that the pins stay under 230 fF where the switch is strongest
Xpass_pp inp cal in_iso_p vcm sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38
* pass nfet for the low half of the swing, narrow because it conducts mostly at the fast corners,
* where the pins see the most through the switch
Xpass_np inp cal_bar in_iso_p vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* shunt to vcm, holds in_iso against the pin's coupling in cal mode
Xshunt_pp in_iso_p cal_bar vcm vcm sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* as the tie nfet, covers a low vcm
Xshunt_np in_iso_p cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second pass gate, a little narrower for less coupling to the gate
Xpass2_pp in_iso_p cal gate_p vcm sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xpass2_np in_iso_p cal_bar gate_p vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
* tie to vcm, 1.7 times the isolation of 8 um for about 0.1 dB less boost
Xtie_pp gate_p cal_bar vcm vcm sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tie nfet, minimum, covers a low vcm before the transmitter drives the pads
Xtie_np gate_p cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_pn inn cal in_iso_n vcm sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38
Xpass_nn inn cal_bar in_iso_n vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt_pn in_iso_n cal_bar vcm vcm sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xshunt_nn in_iso_n cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass2_pn in_iso_n cal gate_n vcm sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xpass2_nn in_iso_n cal_bar gate_n vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xtie_pn gate_n cal_bar vcm vcm sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtie_nn gate_n cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stages
* The two stages share one core and differ in their capacitor arrays. The first stage's unit is
* almost four times the second's, so its zero sits about four times lower. A single zero per stage
* can equalise either the channel's skin-loss shelf (tens to a few hundred MHz) or its loss near
* Nyquist, and with equal stages the eye against code had two humps at 1.0 and 0.625 Gb/s.
* Staggered, every code step raises the gain over the whole band, much as a longer channel would
* take it away.
Xfirst gate_p gate_n mid_p mid_n first_p first_n b0_bar b1_bar b2_bar b3_bar b4_bar vcm nb vdd vss ctle_stage
Xfirst_caps first_p first_n b0 b1 b2 b3 b4 r0 r1 r0_and_r1 vss ctle_caps_first
Xsecond mid_p mid_n outp outn second_p second_n b0_bar b1_bar b2_bar b3_bar b4_bar vcm nb vdd vss ctle_stage
Xsecond_caps second_p second_n b0 b1 b2 b3 b4 r0 r1 r0_and_r1 vss ctle_caps_second

.ends ctle


* One degenerated stage, its capacitor array outside
.subckt ctle_stage inp inn outp outn source_p source_n b0_bar b1_bar b2_bar b3_bar b4_bar ref nb vdd vss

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
* Five branches in parallel, each closed while its bit is low, with binary conductances of 25.2 uS
* a code step. The resistance rises from 0.61 kohm at code 0 to 1.15 kohm at code 31 by equal
* steps, so the DC gain falls smoothly with the code (about 3.7 dB a stage in all) and adds to the
* boost. Switching the resistors with b3 and b4 alone made 0.3 dB steps a stage at codes 8, 16 and
* 24, and the eye saw-toothed with the code. Each switch sits at its branch's midpoint, where the
* differential signal is zero, and is about 4 % of its branch at ss_hot.
* The drawn source nodes keep 0.25 to 0.35 pF each to ground at every code (wiring, the tails and
* the floating MIM bottom plates behind open switches). With 0.88 kohm at code 0 that zero sat near
* 1.2 GHz and the extracted block boosted by 3.9 dB at code 0 at ss_hot. Starting at 0.61 kohm
* moves it near 1.8 GHz. Bits 3 and 4 are 2 and 4 of bit 2's halves in parallel, so the binary
* ratios hold at every corner.
* 2.5 kohm branch
Xdeg4_p source_p deg4_p vss sky130_fd_pr__res_high_po w=0.35 l=3.98 m=4
Xdeg4_n deg4_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=3.98 m=4
Xdeg4_sw deg4_p b4_bar deg4_n vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=6 ad=3.045 as=4.06 pd=22.74 ps=30.32
* 4.9 kohm branch
Xdeg3_p source_p deg3_p vss sky130_fd_pr__res_high_po w=0.35 l=3.98 m=2
Xdeg3_n deg3_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=3.98 m=2
Xdeg3_sw deg3_p b3_bar deg3_n vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16
* 9.9 kohm branch
Xdeg2_p source_p deg2_p vss sky130_fd_pr__res_high_po w=0.35 l=3.98
Xdeg2_n deg2_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=3.98
Xdeg2_sw deg2_p b2_bar deg2_n vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* 19.8 kohm branch
Xdeg1_p source_p deg1_p vss sky130_fd_pr__res_high_po w=0.35 l=8.95
Xdeg1_n deg1_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=8.95
Xdeg1_sw deg1_p b1_bar deg1_n vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
* 39.5 kohm branch
Xdeg0_p source_p deg0_p vss sky130_fd_pr__res_high_po w=0.35 l=18.87
Xdeg0_n deg0_n source_n vss sky130_fd_pr__res_high_po w=0.35 l=18.87
Xdeg0_sw deg0_p b0_bar deg0_n vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
.ends ctle_stage


.subckt ctle_caps_first source_p source_n b0 b1 b2 b3 b4 r0 r1 r0_and_r1 vss
* first stage's capacitor array
* Each unit has a base MIM (95 fF) grounded by its bit, and three rate MIMs (32, 95 and 83 fF)
* grounded by the same bit through the rate nodes. r0 enables the first, r1 the second and r0 with
* r1 the third, so a unit is 1, 1.34, 2.0 or 3.21 base MIMs and the zeros follow each rate's Nyquist
* frequency. At code 31 and 2 Gb/s this stage's zero sits near 95 MHz.
* The bit switches keep the widths of a 40 fF unit, because an open switch leaves its junction in
* series with the MIM and those junctions set the boost at code 0. The closed switch (about 100 ps
* with its MIM at ss_hot) then only trims this stage's shelf above 1 GHz, where the second stage
* does the work. The rate-MIM switches are sized per bit, with the 0.42 um minimum on the low bits.
* Note that a disabled rate node floats with its switch junction, which the enabled bits see in
* series. This adds a little boost to the low codes at the faster rates and stays monotonic.
* rate switches, 20 ohm at ss_hot against up to 3 pF a group
Xrate_a_p rate_a_p r0 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
Xrate_a_n rate_a_n r0 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
Xrate_b_p rate_b_p r1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
Xrate_b_n rate_b_n r1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
Xrate_c_p rate_c_p r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
Xrate_c_n rate_c_n r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
* bit 0, 1 unit
Xbase_p0 source_p base_p0 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66
Xbase_sw_p0 base_p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xextra_a_p0 source_p extra_a_p0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xextra_a_sw_p0 extra_a_p0 b0 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p0 source_p extra_b_p0 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66
Xextra_b_sw_p0 extra_b_p0 b0 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_p0 source_p extra_c_p0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
Xextra_c_sw_p0 extra_c_p0 b0 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
Xbase_p1 source_p base_p1 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=2
Xbase_sw_p1 base_p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xextra_a_p1 source_p extra_a_p1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=2
Xextra_a_sw_p1 extra_a_p1 b1 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p1 source_p extra_b_p1 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=2
Xextra_b_sw_p1 extra_b_p1 b1 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_c_p1 source_p extra_c_p1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=2
Xextra_c_sw_p1 extra_c_p1 b1 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2, 4 units
Xbase_p2 source_p base_p2 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=4
Xbase_sw_p2 base_p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xextra_a_p2 source_p extra_a_p2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=4
Xextra_a_sw_p2 extra_a_p2 b2 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xextra_b_p2 source_p extra_b_p2 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=4
Xextra_b_sw_p2 extra_b_p2 b2 rate_b_p vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xextra_c_p2 source_p extra_c_p2 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=4
Xextra_c_sw_p2 extra_c_p2 b2 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* bit 3, 8 units
Xbase_p3 source_p base_p3 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=8
Xbase_sw_p3 base_p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
Xextra_a_p3 source_p extra_a_p3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=8
Xextra_a_sw_p3 extra_a_p3 b3 rate_a_p vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xextra_b_p3 source_p extra_b_p3 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=8
Xextra_b_sw_p3 extra_b_p3 b3 rate_b_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xextra_c_p3 source_p extra_c_p3 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=8
Xextra_c_sw_p3 extra_c_p3 b3 rate_c_p vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* bit 4, 16 units
Xbase_p4 source_p base_p4 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=16
Xbase_sw_p4 base_p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 nf=3 ad=3.4027 as=3.4027 pd=24.63 ps=24.63
Xextra_a_p4 source_p extra_a_p4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=16
Xextra_a_sw_p4 extra_a_p4 b4 rate_a_p vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xextra_b_p4 source_p extra_b_p4 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=16
Xextra_b_sw_p4 extra_b_p4 b4 rate_b_p vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xextra_c_p4 source_p extra_c_p4 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=16
Xextra_c_sw_p4 extra_c_p4 b4 rate_c_p vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* bit 0
Xbase_n0 source_n base_n0 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66
Xbase_sw_n0 base_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xextra_a_n0 source_n extra_a_n0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xextra_a_sw_n0 extra_a_n0 b0 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n0 source_n extra_b_n0 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66
Xextra_b_sw_n0 extra_b_n0 b0 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_n0 source_n extra_c_n0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
Xextra_c_sw_n0 extra_c_n0 b0 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
Xbase_n1 source_n base_n1 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=2
Xbase_sw_n1 base_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xextra_a_n1 source_n extra_a_n1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=2
Xextra_a_sw_n1 extra_a_n1 b1 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n1 source_n extra_b_n1 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=2
Xextra_b_sw_n1 extra_b_n1 b1 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_c_n1 source_n extra_c_n1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=2
Xextra_c_sw_n1 extra_c_n1 b1 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
Xbase_n2 source_n base_n2 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=4
Xbase_sw_n2 base_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xextra_a_n2 source_n extra_a_n2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=4
Xextra_a_sw_n2 extra_a_n2 b2 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xextra_b_n2 source_n extra_b_n2 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=4
Xextra_b_sw_n2 extra_b_n2 b2 rate_b_n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xextra_c_n2 source_n extra_c_n2 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=4
Xextra_c_sw_n2 extra_c_n2 b2 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* bit 3
Xbase_n3 source_n base_n3 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=8
Xbase_sw_n3 base_n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
Xextra_a_n3 source_n extra_a_n3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=8
Xextra_a_sw_n3 extra_a_n3 b3 rate_a_n vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xextra_b_n3 source_n extra_b_n3 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=8
Xextra_b_sw_n3 extra_b_n3 b3 rate_b_n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xextra_c_n3 source_n extra_c_n3 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=8
Xextra_c_sw_n3 extra_c_n3 b3 rate_c_n vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* bit 4
Xbase_n4 source_n base_n4 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=16
Xbase_sw_n4 base_n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 nf=3 ad=3.4027 as=3.4027 pd=24.63 ps=24.63
Xextra_a_n4 source_n extra_a_n4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=16
Xextra_a_sw_n4 extra_a_n4 b4 rate_a_n vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xextra_b_n4 source_n extra_b_n4 sky130_fd_pr__cap_mim_m3_1 w=6.66 l=6.66 m=16
Xextra_b_sw_n4 extra_b_n4 b4 rate_b_n vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xextra_c_n4 source_n extra_c_n4 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=16
Xextra_c_sw_n4 extra_c_n4 b4 rate_c_n vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends ctle_caps_first

.subckt ctle_caps_second source_p source_n b0 b1 b2 b3 b4 r0 r1 r0_and_r1 vss
* second stage's capacitor array
* As the first, with a 25 fF base MIM and switches scaled with it (41 ps at ss_hot). At code 31
* and 2 Gb/s this stage's zero sits near 350 MHz.
* rate switches, 38 ohm at ss_hot against 0.8 pF a group
Xrate_a_p rate_a_p r0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
Xrate_a_n rate_a_n r0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
Xrate_b_p rate_b_p r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
Xrate_b_n rate_b_n r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
Xrate_c_p rate_c_p r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
Xrate_c_n rate_c_n r0_and_r1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
* bit 0, 1 unit
Xbase_p0 source_p base_p0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
Xbase_sw_p0 base_p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_a_p0 source_p extra_a_p0 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
Xextra_a_sw_p0 extra_a_p0 b0 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p0 source_p extra_b_p0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
Xextra_b_sw_p0 extra_b_p0 b0 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_p0 source_p extra_c_p0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xextra_c_sw_p0 extra_c_p0 b0 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 2 units
Xbase_p1 source_p base_p1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2
Xbase_sw_p1 base_p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
Xextra_a_p1 source_p extra_a_p1 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=2
Xextra_a_sw_p1 extra_a_p1 b1 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p1 source_p extra_b_p1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2
Xextra_b_sw_p1 extra_b_p1 b1 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
Xextra_c_p1 source_p extra_c_p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
Xextra_c_sw_p1 extra_c_p1 b1 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2, 4 units
Xbase_p2 source_p base_p2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
Xbase_sw_p2 base_p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.82 l=0.15 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
Xextra_a_p2 source_p extra_a_p2 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=4
Xextra_a_sw_p2 extra_a_p2 b2 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_p2 source_p extra_b_p2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
Xextra_b_sw_p2 extra_b_p2 b2 rate_b_p vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xextra_c_p2 source_p extra_c_p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4
Xextra_c_sw_p2 extra_c_p2 b2 rate_c_p vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
* bit 3, 8 units
Xbase_p3 source_p base_p3 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=8
Xbase_sw_p3 base_p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5.63 l=0.15 ad=1.6327 as=1.6327 pd=11.84 ps=11.84
Xextra_a_p3 source_p extra_a_p3 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=8
Xextra_a_sw_p3 extra_a_p3 b3 rate_a_p vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
Xextra_b_p3 source_p extra_b_p3 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=8
Xextra_b_sw_p3 extra_b_p3 b3 rate_b_p vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.5191 as=0.5191 pd=4.16 ps=4.16
Xextra_c_p3 source_p extra_c_p3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8
Xextra_c_sw_p3 extra_c_p3 b3 rate_c_p vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* bit 4, 16 units
Xbase_p4 source_p base_p4 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=16
Xbase_sw_p4 base_p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=11.26 l=0.15 nf=2 ad=1.6333 as=3.2666 pd=11.84 ps=23.69
Xextra_a_p4 source_p extra_a_p4 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=16
Xextra_a_sw_p4 extra_a_p4 b4 rate_a_p vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xextra_b_p4 source_p extra_b_p4 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=16
Xextra_b_sw_p4 extra_b_p4 b4 rate_b_p vss sky130_fd_pr__nfet_01v8 w=3.58 l=0.15 ad=1.0382 as=1.0382 pd=7.74 ps=7.74
Xextra_c_p4 source_p extra_c_p4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
Xextra_c_sw_p4 extra_c_p4 b4 rate_c_p vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
* bit 0
Xbase_n0 source_n base_n0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
Xbase_sw_n0 base_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xextra_a_n0 source_n extra_a_n0 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
Xextra_a_sw_n0 extra_a_n0 b0 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n0 source_n extra_b_n0 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44
Xextra_b_sw_n0 extra_b_n0 b0 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_c_n0 source_n extra_c_n0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xextra_c_sw_n0 extra_c_n0 b0 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
Xbase_n1 source_n base_n1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2
Xbase_sw_n1 base_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4
Xextra_a_n1 source_n extra_a_n1 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=2
Xextra_a_sw_n1 extra_a_n1 b1 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n1 source_n extra_b_n1 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2
Xextra_b_sw_n1 extra_b_n1 b1 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
Xextra_c_n1 source_n extra_c_n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
Xextra_c_sw_n1 extra_c_n1 b1 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
Xbase_n2 source_n base_n2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
Xbase_sw_n2 base_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.82 l=0.15 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
Xextra_a_n2 source_n extra_a_n2 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=4
Xextra_a_sw_n2 extra_a_n2 b2 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xextra_b_n2 source_n extra_b_n2 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=4
Xextra_b_sw_n2 extra_b_n2 b2 rate_b_n vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xextra_c_n2 source_n extra_c_n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4
Xextra_c_sw_n2 extra_c_n2 b2 rate_c_n vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
* bit 3
Xbase_n3 source_n base_n3 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=8
Xbase_sw_n3 base_n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5.63 l=0.15 ad=1.6327 as=1.6327 pd=11.84 ps=11.84
Xextra_a_n3 source_n extra_a_n3 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=8
Xextra_a_sw_n3 extra_a_n3 b3 rate_a_n vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
Xextra_b_n3 source_n extra_b_n3 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=8
Xextra_b_sw_n3 extra_b_n3 b3 rate_b_n vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.5191 as=0.5191 pd=4.16 ps=4.16
Xextra_c_n3 source_n extra_c_n3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8
Xextra_c_sw_n3 extra_c_n3 b3 rate_c_n vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* bit 4
Xbase_n4 source_n base_n4 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=16
Xbase_sw_n4 base_n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=11.26 l=0.15 nf=2 ad=1.6333 as=3.2666 pd=11.84 ps=23.69
Xextra_a_n4 source_n extra_a_n4 sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 m=16
Xextra_a_sw_n4 extra_a_n4 b4 rate_a_n vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
Xextra_b_n4 source_n extra_b_n4 sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=16
Xextra_b_sw_n4 extra_b_n4 b4 rate_b_n vss sky130_fd_pr__nfet_01v8 w=3.58 l=0.15 ad=1.0382 as=1.0382 pd=7.74 ps=7.74
Xextra_c_n4 source_n extra_c_n4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
Xextra_c_sw_n4 extra_c_n4 b4 rate_c_n vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
.ends ctle_caps_second
