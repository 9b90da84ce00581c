* OMERA spectrum-balance detector with its tuning replica

* trimmed load transconductor
* One pair on a tail built from equal units, so the trim only moves the pair's current and each step
* adds gm whatever the pair's offset. The filters see one offset an array, and the replica's error no
* longer changes from code to code. Codes run in four segments of eight: the unit step over 0 to 15,
* two units over 16 to 31 (tx on with g4). The step is 8 % of the gm at code 0, 5 % at code 6
* where ff_cold lands, and 3 to 5 % above.
.subckt balance_array dp dn gp gn na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss pw=2.5 pl=0.25
Xpair_p dp gp src vss sky130_fd_pr__nfet_01v8_lvt w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}   $ 8 to 45 uA over the codes, about 0.15 V overdrive at the tt code
Xpair_n dn gn src vss sky130_fd_pr__nfet_01v8_lvt w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*pw+0.58} ps={2*pw+0.58}   $ same as pair_p
Xt_base src na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=10 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 units of 0.8 uA, the gm at code 0
Xt_l0 src tl0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, the step below code 16
Xt_l1 src tl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two units
Xt_l2 src tl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four units
Xt_x0 src tx0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l0 from code 16 up
Xt_x1 src tx1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l1
Xt_x2 src tx2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l2
Xt_u1 src tu1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 1, eight units
Xt_u2 src tu2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 2, eight units
Xt_u3 src tu3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 3, sixteen units for the doubled step
.ends balance_array

* the filters' array
* The replica's array with each tail unit built as two parallel stacks of two units, which keeps the
* unit's W/L at four times its area. The tail units set the ratio of the LPF1 and LPF2 gm, and a plain
* w=2 l=4 unit drew 18 to 40 % more than the replica's over the corners, the stack 5 to 8 % less.
.subckt balance_lpf_array dp dn gp gn na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss
Xpair_p dp gp src vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ as balance_array's pair
Xpair_n dn gn src vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ same as pair_p
Xt_base_a src na s_base vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 units of 0.8 uA, the gm at code 0, upper half
Xt_base_b s_base na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_l0_a src tl0 s_l0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit, the step below code 16, upper half
Xt_l0_b s_l0 tl0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_l1_a src tl1 s_l1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two units, upper half
Xt_l1_b s_l1 tl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_l2_a src tl2 s_l2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four units, upper half
Xt_l2_b s_l2 tl2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_x0_a src tx0 s_x0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l0 from code 16 up, upper half
Xt_x0_b s_x0 tx0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_x1_a src tx1 s_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l1, upper half
Xt_x1_b s_x1 tx1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_x2_a src tx2 s_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ doubles l2, upper half
Xt_x2_b s_x2 tx2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_u1_a src tu1 s_u1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 1, eight units, upper half
Xt_u1_b s_u1 tu1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_u2_a src tu2 s_u2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 2, eight units, upper half
Xt_u2_b s_u2 tu2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
Xt_u3_a src tu3 s_u3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ segment 3, sixteen units for the doubled step, upper half
Xt_u3_b s_u3 tu3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lower half
.ends balance_lpf_array

* squarer quad
* The pair on the filter outputs and the pair on its centre tap share one tail, so their
* currents differ by k v^2 / 4 whatever the common mode and the tail do. The devices run at about
* 0.17 V overdrive, where the square law holds within 1 % up to 0.1 V and 3.5 % at 0.14 V across
* the filter at tt. At 0.12 V overdrive the squarers compressed enough at ff_cold, with the CTLE's
* largest output over 4 dB, that the loop trained two codes low. In weak inversion the quad had
* lost a third of its gain at 0.1 V.
.subckt balance_square vp vn vm ds dr na vss
Xs_p ds vp src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 uA, long for the square law
Xs_n ds vn src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as s_p
Xr_p dr vm src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ reference, same as s_p
Xr_n dr vm src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ reference, same as s_p
Xt src na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=20 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 16 uA, twice the first design's for the range at ff_cold
.ends balance_square

* one unit of the weight c
.subckt balance_copy g sw out vdd mult=1
Xm mid g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult={mult} ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA, an eighth of its diode
Xs out sw mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult={mult} m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch, on when sw is low; m=1 so that the instance m multiplies it with the copy
.ends balance_copy

.subckt balance_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static logic, minimum size
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static logic, minimum size
.ends balance_inv

.subckt balance_nand a b y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum size
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum size
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ stacked, doubled
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ stacked, doubled
.ends balance_nand

* Rising-edge flop that starts the replica: q takes d on clk rising, and d low clears q while clk is low, so
* the operating point holds q low with no latch left undecided. clk reaches the slave's n switch straight
* from the pin, which leaves the pass switch and one inverter between the edge and q.
.subckt balance_dff d clk q vdd vss
Xck_inv clk ckb vdd vss balance_inv
Xm_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master in, open while clk is low, minimum size
Xm_p d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
Xm_inv m mb vdd vss balance_inv
Xmk_inv mb mk vdd vss balance_inv
Xmk_n mk clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master keeper, closed while clk is high
Xmk_p mk ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
Xs_n mb clk s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slave in, wide: s falling on this switch starts the race
Xs_p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same
Xq_p q s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives the replica's switches and tune_b, about 20 fF
Xq_n q s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same
Xsk q d sk vdd vss balance_nand
Xsk_n sk ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave keeper, closed while clk is low, minimum size
Xsk_p sk clk s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
.ends balance_dff

.subckt balance_nor a b y vdd vss
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ stacked, doubled
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ stacked, doubled
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
.ends balance_nor


.subckt balance inp inn r0 r1 g0 g1 g2 g3 g4 tune clk ts tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 out tune_out nb vdd vss

* bias lines
Xpb_sink pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit mirror, 20 uA
Xpb_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA at about 0.85 V
Xna_src na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copies pb_diode
Xna_diode na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=25 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.8 uA a unit, the detector's own small unit
Cna na vss 20f   $ est. wire
Xrvb_top vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=450   $ 420 kohm
Xrvb_bot vb vss vss sky130_fd_pr__res_high_po w=0.35 l=622   $ 580 kohm, vb = 0.58 vdd biases the input pairs' gates
Xvb_dec vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 460 fF

* input high-pass and attenuator
* 1.0 MHz (0.63 MHz at r1 = 1), far below f1, so an offset of the CTLE never reaches the squarers.
* The CTLE's output runs at 0.4 to 0.7 V rms near the balance codes, which clipped the filters'
* input pairs when it came in at half amplitude and made the detector balance near code 31 over
* 14 dB. The capacitive divider passes 0.15 of it, and 0.09 at the two slow rates, whose swing is
* larger. Each input sees about 17 fF.
Xhp_cp inp hpp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1   $ 20 fF
Xhp_cn inn hpn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1   $ same as hp_cp
Xhp_sp hpp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 9 fF, with the node's own 110 fF, most of it the input pairs' gates
Xhp_sn hpn vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ same as hp_sp
Xhp_rp hpp hp_rp sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7   $ 92 fF, added at r1 = 1
Xhp_rn hpn hp_rn sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7   $ same as hp_rp
Xhp_swp hp_rp r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 kohm, far below the MIM at 300 MHz
Xhp_swn hp_rn r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as hp_swp
Xrhp_p hpp vb vss sky130_fd_pr__res_high_po w=0.35 l=1073   $ 1 Mohm
Xrhp_n hpn vb vss sky130_fd_pr__res_high_po w=0.35 l=1073   $ same as rhp_p
Chpp hpp vss 3f   $ est. wire
Chpn hpn vss 3f   $ est. wire

* LPF1, f1 = 50 MHz
Xi1_p o1n hpp si1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 40 uA, 0.2 V overdrive, twice the gm to make up for the divider; four times the area for the offset that LPF1's array takes as a current imbalance
Xi1_n o1p hpn si1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as i1_p
Xi1_t si1 nb vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=4 mult=4 m=4 ad=2.146 as=2.146 pd=15.38 ps=15.38   $ 74 uA, long and wide so LPF1's gain matches LPF2's within 0.3 %; W trimmed for l=4 against the l=0.5 diode
Xl1_p o1p m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 50 uA at 0.75 V, L=1 for a small parallel conductance
Xl1_n o1n m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ same as l1_p
Xrm1_p o1p m1 vss sky130_fd_pr__res_high_po w=0.35 l=536   $ 500 kohm common-mode sense, 1 % of the load gm
Xrm1_n o1n m1 vss sky130_fd_pr__res_high_po w=0.35 l=536   $ same as rm1_p
Xa1 o1p o1n o1p o1n na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss balance_lpf_array
Xc1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=5 l=25.0   $ 259 fF, f1 = 50 MHz at the tt code
Co1p o1p vss 5f   $ est. wire
Co1n o1n vss 5f   $ est. wire

* LPF2, f2 set by r1 r0
* Three arrays against LPF1's one, with the same input pair, so LPF1 has three times LPF2's gain
* and both squarers see similar swings. Every MIM here is 5 um wide like c1, so their ratio
* holds when the cap corner moves the edges.
Xi2_p o2n hpp si2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same pair as LPF1's
Xi2_n o2p hpn si2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as i2_p
Xi2_t si2 nb vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=4 mult=4 m=4 ad=2.146 as=2.146 pd=15.38 ps=15.38   $ same as i1_t
Xl2_p o2p m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ 70 uA at 0.7 V, L=0.5 to keep the 640 MHz node light
Xl2_n o2n m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ same as l2_p
Xrm2_p o2p m2 vss sky130_fd_pr__res_high_po w=0.35 l=106   $ 100 kohm, short for its small parasitic
Xrm2_n o2n m2 vss sky130_fd_pr__res_high_po w=0.35 l=106   $ same as rm2_p
Xa2a o2p o2n o2p o2n na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss balance_lpf_array
Xa2b o2p o2n o2p o2n na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss balance_lpf_array
Xa2c o2p o2n o2p o2n na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss balance_lpf_array
Xc2 o2p o2n sky130_fd_pr__cap_mim_m3_1 w=5 l=3.78   $ 40 fF, 640 MHz with the arrays' single pairs, set low at tt so ss_hot and ff_cold sit 3 % either side
Xc2a_p o2p c2a_p sky130_fd_pr__cap_mim_m3_1 w=5 l=4.17   $ 45 fF, 480 MHz
Xc2a_n o2n c2a_n sky130_fd_pr__cap_mim_m3_1 w=5 l=4.17   $ same as c2a_p
Xs2a_p c2a_p en_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 500 ohm, zero above 7 GHz
Xs2a_n c2a_n en_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as s2a_p
Xc2b_p o2p c2b_p sky130_fd_pr__cap_mim_m3_1 w=5 l=8.48   $ 89 fF, 320 MHz
Xc2b_n o2n c2b_n sky130_fd_pr__cap_mim_m3_1 w=5 l=8.48   $ same as c2b_p
Xs2b_p c2b_p r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 330 ohm
Xs2b_n c2b_n r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same as s2b_p
Xc2c_p o2p c2c_p sky130_fd_pr__cap_mim_m3_1 w=5 l=15.56   $ 161 fF, 200 MHz
Xc2c_n o2n c2c_n sky130_fd_pr__cap_mim_m3_1 w=5 l=15.56   $ same as c2c_p
Xs2c_p c2c_p en_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 250 ohm
Xs2c_n c2c_n en_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as s2c_p
Co2p o2p vss 5f   $ est. wire
Co2n o2n vss 5f   $ est. wire

* rate decode
Xr_nor r0 r1 nor_r vdd vss balance_nor
Xr_or nor_r en_a vdd vss balance_inv
Xr_nand r0 r1 nand_r vdd vss balance_nand
Xr_and nand_r en_c vdd vss balance_inv

* transconductor trim
* A tail line is passed na when its control is high and pulled to vss otherwise. The lines are shared
* by LPF1, LPF2 and the replica. tu1 to tu3 are the segments as a thermometer of g4 g3, and tx0 to tx2
* repeat g0 to g2 while g4 is set. The on switches are lvt, because na sits near 0.71 V at ss, 1.71 V,
* -40 C, where a plain switch was close to cut-off and left a line 6 mV short of na 0.5 us after it
* turned on. A line that turns on still pulls na down, and the tune logic rests 0.5 us after every code.
Xg0_inv g0 g0_b vdd vss balance_inv
Xg1_inv g1 g1_b vdd vss balance_inv
Xg2_inv g2 g2_b vdd vss balance_inv
Xg4_inv g4 g4_b vdd vss balance_inv
Xx0_nand g0 g4 x0_b vdd vss balance_nand
Xx0_inv x0_b x0 vdd vss balance_inv
Xx1_nand g1 g4 x1_b vdd vss balance_nand
Xx1_inv x1_b x1 vdd vss balance_inv
Xx2_nand g2 g4 x2_b vdd vss balance_nand
Xx2_inv x2_b x2 vdd vss balance_inv
Xu1_nor g3 g4 u1_b vdd vss balance_nor
Xu1_inv u1_b u1 vdd vss balance_inv
Xu3_nand g3 g4 u3_b vdd vss balance_nand
Xu3_inv u3_b u3 vdd vss balance_inv
Xtl0_on na g0 tl0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch on a tail line, minimum size, lvt to pass na
Xtl0_off tl0 g0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtl1_on na g1 tl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtl1_off tl1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtl2_on na g2 tl2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtl2_off tl2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx0_on na x0 tx0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx0_off tx0 x0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx1_on na x1 tx1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx1_off tx1 x1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx2_on na x2 tx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtx2_off tx2 x2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu1_on na u1 tu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu1_off tu1 u1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu2_on na g4 tu2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu2_off tu2 g4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu3_on na u3 tu3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtu3_off tu3 u3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size

* squarers
Xsq1 o1p o1n m1 ds1 dr1 na vss balance_square
Xsq2 o2p o2n m2 ds2 dr2 na vss balance_square
Xds1 ds1 ds1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 8 uA in eight copy units
Xdr1 dr1 dr1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as ds1
Xds2 ds2 ds2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as ds1
Xdr2 dr2 dr2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as ds1

* averaging, 0.2 us
* The average is taken on the copy gates, where a 400 fF capacitor does what 8 pF would do on
* the comparator inputs. The copies' own gates add about 0.4 pF, so the resistors are half
* what the capacitors alone would need.
Xrf_s1 ds1 gs1 vss sky130_fd_pr__res_high_po w=0.35 l=268   $ 250 kohm
Xrf_r1 dr1 gr1 vss sky130_fd_pr__res_high_po w=0.35 l=268   $ same as rf_s1
Xrf_s2 ds2 gs2 vss sky130_fd_pr__res_high_po w=0.35 l=268   $ same as rf_s1
Xrf_r2 dr2 gr2 vss sky130_fd_pr__res_high_po w=0.35 l=268   $ same as rf_s1
Xcf_s1 gs1 vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 400 fF
Xcf_r1 gr1 vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ same as cf_s1
Xcf_s2 gs2 vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ same as cf_s1
Xcf_r2 gr2 vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ same as cf_s1

* weight c
* c = (N / D) (G1 / G2)^2 with G1 = 3 G2 by design. Each rate's c is the P2 / P1 of random NRZ through
* the tuned filters (the plain sinc^2 spectrum), taken a few per cent lower at 2.0, 1.5 and 1.0 Gb/s where
* the noiseless balance map at tt, ss_hot and ff_cold lands more cases within one code of the eye optimum
* (scripts/weights.py). Unit counts (N, D) by r1 r0: 00 (13, 16), 01 (7, 12), 10 (7, 16), 11 (7, 24).
* avg_a takes N units of LPF1's square and D of LPF2's reference, avg_b the other two. A copy is on
* while its switch gate is low: en_a at 00 alone, r0 at 00 and 10, nand_r at 11 alone.
Xn_s1 gs1 vss avg_a vdd balance_copy mult=7 m=7
Xn_s1a gs1 en_a avg_a vdd balance_copy mult=6 m=6
Xn_r1 gr1 vss avg_b vdd balance_copy mult=7 m=7
Xn_r1a gr1 en_a avg_b vdd balance_copy mult=6 m=6
Xd_s2 gs2 vss avg_b vdd balance_copy mult=12 m=12
Xd_s2a gs2 r0 avg_b vdd balance_copy mult=4 m=4
Xd_s2b gs2 nand_r avg_b vdd balance_copy mult=12 m=12
Xd_r2 gr2 vss avg_a vdd balance_copy mult=12 m=12
Xd_r2a gr2 r0 avg_a vdd balance_copy mult=4 m=4
Xd_r2b gr2 nand_r avg_a vdd balance_copy mult=12 m=12

* comparator load
* The copies' common current goes to ground through two sinks whose gates sit at the common
* mode of avg_a and avg_b, and only the difference flows in the resistors, so the load is about
* 0.3 Mohm for c P1 - P2 while avg_a and avg_b stay near 0.9 V at every rate.
Xrl_a avg_a cm_avg vss sky130_fd_pr__res_high_po w=0.35 l=536   $ 500 kohm
Xrl_b avg_b cm_avg vss sky130_fd_pr__res_high_po w=0.35 l=536   $ same as rl_a
Xsk_a avg_a cm_avg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the copies' earlier current at 0.9 V, long for output resistance
Xsk_b avg_b cm_avg vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as sk_a
Xcavg_a avg_a vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF, takes the comparator's kick-back
Xcavg_b avg_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ same as cavg_a
Cavg_a avg_a vss 10f   $ est. wire
Cavg_b avg_b vss 10f   $ est. wire

* comparator trim, coarse and fine
* ts = 0 sinks the trim from avg_a and ts = 1 from avg_b, through one pair of transmission gates for
* both DACs. The current comes from copy units on gs1 and gr1 in equal numbers, so the trim follows the
* squarers' pedestal that it corrects. Take it from both: the signal moves current from dr1 to ds1 inside
* their shared tail, so their sum holds, where gr1 alone lost 0.6 % of every code with 40 mV across LPF1.
* Each unit conducts at every code and its bit steers it onto trs or away, so a code change moves no
* unit's gate or source.
* The fine units dump into cm_avg, which sits within a few mV of trs, so their drains hardly move when
* a bit changes. Dumped into vdd they swung 0.35 V and kicked the fine gate line, which then took
* microseconds to recover. The coarse current would shift cm_avg with the code, so it goes to vdd.
Xtc_src_s tcd gs1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ two copy units on the signal side, 2 uA
Xtc_src_r tcd gr1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ two on the reference side, 4 uA in all at any signal
Xtc_diode tcd tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40   $ 40 coarse units, 100 nA each
Xtc0 tcu0 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ coarse unit, 0.1 V overdrive, long for 1 % a unit
Xtc1 tcu1 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ 2 coarse units
Xtc2 tcu2 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ 4 coarse units
Xtc3 tcu3 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8   $ 8 coarse units
Xtc4 tcu4 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ 16 coarse units
Xtc5 tcu5 tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32   $ 32 coarse units
Xtf_feed tfp tcd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one coarse unit feeds the fine line
Xtf_pd tfp tfp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ large for a 3 % error in the fine to coarse ratio
Xtf_pm tfd tfp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as tf_pd
Xtf_diode tfd tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=160 m=160   $ 160 fine units, 0.63 nA each
Xtf0 tfu0 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fine unit, weak inversion, 8 um2 for about 3 % a unit
Xtf1 tfu1 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ 2 fine units
Xtf2 tfu2 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ 4 fine units
Xtf3 tfu3 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8   $ 8 fine units
Xtf4 tfu4 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ 16 fine units
Xtf5 tfu5 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32   $ 32 fine units
Xtf6 tfu6 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64   $ 64 fine units
Xtf7 tfu7 tfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=128 m=128   $ 128 fine units

* trim steering
Xtc0_inv tc0 tc0_b vdd vss balance_inv
Xtc0_on trs tc0 tcu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, a cascode of its units up to 3.2 uA
Xtc0_off vdd tc0_b tcu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size
Xtc1_inv tc1 tc1_b vdd vss balance_inv
Xtc1_on trs tc1 tcu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc1_off vdd tc1_b tcu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc2_inv tc2 tc2_b vdd vss balance_inv
Xtc2_on trs tc2 tcu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc2_off vdd tc2_b tcu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc3_inv tc3 tc3_b vdd vss balance_inv
Xtc3_on trs tc3 tcu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc3_off vdd tc3_b tcu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc4_inv tc4 tc4_b vdd vss balance_inv
Xtc4_on trs tc4 tcu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc4_off vdd tc4_b tcu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc5_inv tc5 tc5_b vdd vss balance_inv
Xtc5_on trs tc5 tcu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtc5_off vdd tc5_b tcu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf0_inv tf0 tf0_b vdd vss balance_inv
Xtf0_on trs tf0 tfu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf0_off cm_avg tf0_b tfu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf1_inv tf1 tf1_b vdd vss balance_inv
Xtf1_on trs tf1 tfu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf1_off cm_avg tf1_b tfu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf2_inv tf2 tf2_b vdd vss balance_inv
Xtf2_on trs tf2 tfu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf2_off cm_avg tf2_b tfu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf3_inv tf3 tf3_b vdd vss balance_inv
Xtf3_on trs tf3 tfu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf3_off cm_avg tf3_b tfu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf4_inv tf4 tf4_b vdd vss balance_inv
Xtf4_on trs tf4 tfu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf4_off cm_avg tf4_b tfu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf5_inv tf5 tf5_b vdd vss balance_inv
Xtf5_on trs tf5 tfu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf5_off cm_avg tf5_b tfu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf6_inv tf6 tf6_b vdd vss balance_inv
Xtf6_on trs tf6 tfu6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf6_off cm_avg tf6_b tfu6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf7_inv tf7 tf7_b vdd vss balance_inv
Xtf7_on trs tf7 tfu7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtf7_off cm_avg tf7_b tfu7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xts_inv ts ts_b vdd vss balance_inv
Xtsa_n avg_a ts_b trs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sign, a full gate for avg_a from 0.5 to 1.3 V
Xtsa_p avg_a ts trs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as tsa_n
Xtsb_n avg_b ts trs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as tsa_n
Xtsb_p avg_b ts_b trs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as tsa_n
* dummy trim line
* The node that carries trs has its capacitance added, so the comparator's reset kicks it less, and at the
* clock edge it read about 0.2 mV low against the other node. That moved the trip with ts, and a raw offset
* smaller than the shift turned the sign trial. trd copies trs's load and always sits on the other node.
Xtda_n avg_a ts trd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as tsa_n, on at ts = 1
Xtda_p avg_a ts_b trd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as tsa_p
Xtdb_n avg_b ts_b trd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as tsb_n, on at ts = 0
Xtdb_p avg_b ts trd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as tsb_p
Xtd_c trd vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6   $ the coarse switches' drains on trs, held off, source high as theirs
Xtd_f trd vss cm_avg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ the fine switches' drains, source at cm_avg as theirs


* comparator, out = 1 when c P1 > P2
Xc_tail ct clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked tail, fast next to 4 ns periods
Xc_ip cxp avg_a ct vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt for inputs as low as 0.7 V
Xc_in cxn avg_b ct vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as c_ip
Xc_nlp con cop cxp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ latch, half the input width
Xc_nln cop con cxn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as c_nlp
Xc_plp con cop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ latch
Xc_pln cop con vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as c_plp
Xc_rop con clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reset
Xc_ron cop clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reset
Xc_rxp cxp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ reset, minimum size
Xc_rxn cxn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ reset, minimum size
* The NOR latch is driven through inverters, because straight off con and cop its state-dependent
* gate load gave the comparator 9 mV of hysteresis.
Xc_ix con x vdd vss balance_inv
Xc_iy cop y vdd vss balance_inv
Xc_q y qb q vdd vss balance_nor
Xc_qb x q qb vdd vss balance_nor
Xc_buf1 q q_b vdd vss balance_inv
Xc_buf2 q_b out vdd vss balance_inv
Xc_dummy qb qb_load vdd vss balance_inv

* tuning replica
* LPF1's array integrating a step onto four strips like c1. Held shorted until the clk edge that
* takes tune (tr high), then the step moves its second gate from ra to rb and tune_out rises when
* the output reaches four steps, about 63 ns later at the right code, half a code inside the logic's
* 64 ns. The array's pair is LPF1's scaled six times in W and L, at the same W/L and current, so it
* keeps the filters' inversion level with a sixth of the offset. With LPF1's own pair the replica's
* offset was as large as its step.
Xa_rep yp yn ra rg na tl0 tl1 tl2 tx0 tx1 tx2 tu1 tu2 tu3 vss balance_array pw=15 pl=1.5
Xly_p yp my vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ up to 23 uA, large and long so its mismatch stays near 1 % of the step's current
Xly_n yn my vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ same as ly_p
Xrmy_p yp my vss sky130_fd_pr__res_high_po w=0.35 l=536   $ 500 kohm common-mode sense
Xrmy_n yn my vss sky130_fd_pr__res_high_po w=0.35 l=536   $ same as rmy_p
Xc_rep yp yn sky130_fd_pr__cap_mim_m3_1 w=5 l=27.9 mult=4 m=4   $ 1.16 pF, 2 % (half a code) short of 64 ns at the tt code, so that the logic's lowest in-window code is the filters' own
Cyp yp vss 5f   $ est. wire
Cyn yn vss 5f   $ est. wire

* step and threshold
* One string on one current, so the threshold is four steps whatever the current, and only the
* resistors' own match is left. The units are wide for that match.
Xra_p ra ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 9.6 uA, sits near the filters' output common mode
Xrt0 ra rb vss sky130_fd_pr__res_high_po w=1.41 l=14   $ unit, 3.7 kohm, a 35 mV step
Xrt1 rb th2 vss sky130_fd_pr__res_high_po w=1.41 l=14   $ unit
Xrt2 th2 th3 vss sky130_fd_pr__res_high_po w=1.41 l=14   $ unit
Xrt3 th3 thb vss sky130_fd_pr__res_high_po w=1.41 l=14   $ unit, 141 mV across the four
Xth_n thb na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 9.6 uA

* hold and step switches
Xtune_inv tr tune_b vdd vss balance_inv
Xhold_n yp tune_b yn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shorts the integrator, no current flows in it
Xhold_p yp tr yn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, the outputs sit near 1 V
Xstep_an rg tune_b ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives one gate line only
Xstep_ap rg tr ra vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same
Xstep_bn rg tr rb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same
Xstep_bp rg tune_b rb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same

* threshold detector
* Two equal pairs compare yn - yp with ra - thb, so their curvature cancels at the crossing. A
* mirror stage follows because a single stage took 10 ns to swing on the slow ramp.
Xd1_a da yn sd1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA, large for its offset against the 141 mV threshold
Xd1_b db yp sd1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as d1_a
Xd1_t sd1 na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=25 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 20 uA
Xd2_a da thb sd2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as d1_a
Xd2_b db ra sd2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as d1_a
Xd2_t sd2 na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=25 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 20 uA
Xdl_a da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode load, twice the first cut's area for its offset
Xdl_b db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as dl_a
Xe_a ea db se vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA, four times the first cut's area
Xe_b eb da se vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as e_a
Xe_t se na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=25 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 20 uA
Xel_a ea ea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror, as dl_a
Xel_b eb ea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as el_a
Xd_inv1 eb dx1 vdd vss balance_inv
Xd_inv2 dx1 tune_out vdd vss balance_inv

* tune taken on clk_div's edge at the lane, so that the race starts from clk_div at the cell whatever the
* logic's own output delay (0.8 to 2.2 ns over the corners); listed last so that the devices above keep
* the mismatch draws of the fixed-seed runs made before it
Xtune_ff tune clk tr vdd vss balance_dff

.ends balance
