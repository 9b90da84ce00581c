* OMERA load counters and word clock
.subckt clkdiv ck270 ck90 rst ld_e ld_o clk_div vdd vss

* C2MOS flip-flop as in the demux, with an asynchronous clear that blocks the opposing
* stack instead of fighting it, so q = 0 while rst is high in either clock phase.
.subckt clkdiv_flop d q ckp ckn rst rstn vdd vss
* master, open while the clock is low, set to 1 (q = 0) by rst
Xm_pd md d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, matches the pull-down
Xm_pc m1 ckp md vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xm_pd
Xm_nc m1 ckn mr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, as fast as the demux master
Xm_nr mr rstn ms vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xm_nc
Xm_nd ms d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xm_nc
Xm_pr m1 rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear, no opposing path
Xm_pi m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives only the keeper
Xm_ni m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xm_pk mkd m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xm_pkc m1 ckn mkd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xm_nkc m1 ckp mkr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xm_nkr mkr rstn mks vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xm_nk mks m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, open while the clock is high, cleared by rst
Xs_pd sd m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three, as fast as the demux slave
Xs_pr sr rst sd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as Xs_pd
Xs_pc s1 ckn sr vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as Xs_pd
Xs_nc s1 ckp ss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, as the demux
Xs_nd ss m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as Xs_nc
Xs_nr s1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear, no opposing path
Xs_pi s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper and output stage
Xs_ni s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xs_pk skd s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xs_pkr skr rst skd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xs_pkc s1 ckp skr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xs_nkc s1 ckn sks vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xs_nk sks s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* output
Xq_p q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two flops and a gate, under 6 fF
Xq_n q s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends clkdiv_flop

* state 11 decode, settles well inside a capture period
.subckt clkdiv_and a b y vdd vss
Xpa yn a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xpb yn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xna yn a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, doubled
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, doubled
Xp y yn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flop input
Xn y yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends clkdiv_and

* load enable driver
.subckt clkdiv_buffer a y vdd vss
Xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the flop output
Xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ld pin, eight select gates and route, about 25 fF
Xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xp2
Cmid mid vss 2f $ est. wire
.ends clkdiv_buffer

* reset
Xrstn_p rstn rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ not timed, reset is asynchronous
Xrstn_n rstn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* local clocks
Xckne_p ckn_e ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three flops and the next inverter, about 19 fF
Xckne_n ckn_e ck270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xckne_p
Xckpe_p ckp_e ckn_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three flops, about 14 fF
Xckpe_n ckp_e ckn_e vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xckpe_p
Xckno_p ckn_o ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xckne_p
Xckno_n ckn_o ck90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xckne_p
Xckpo_p ckp_o ckn_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xckpe_p
Xckpo_n ckp_o ckn_o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xckpe_p
Ccke ckn_e vss 4f $ est. wire
Cckpe ckp_e vss 4f $ est. wire
Ccko ckn_o vss 4f $ est. wire
Cckpo ckp_o vss 4f $ est. wire

* even Johnson counter on ck270, states ab 00 10 11 01
Xa_e bn_e a_e ckp_e ckn_e rst rstn vdd vss clkdiv_flop
Xb_e a_e b_e ckp_e ckn_e rst rstn vdd vss clkdiv_flop
Xbn_e_p bn_e b_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ word clock driver and a flop, about 20 fF
Xbn_e_n bn_e b_e vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xbn_e_p

* The odd counter copies the even one half a capture period later, so ld_o always follows
* ld_e by half a period and the odd register loads the four bits after the even ones.
Xa_o a_e a_o ckp_o ckn_o rst rstn vdd vss clkdiv_flop
Xb_o b_e b_o ckp_o ckn_o rst rstn vdd vss clkdiv_flop

* load enables, high in state 01
* Each enable is registered from state 11 on its own capture clock, so it rises one clock-to-q and
* a buffer after the edge. Decoded from the counter outputs it came 740 ps after ck90 at ss, 1.71 V,
* -40 C, and the odd register missed its load at 2 Gb/s.
Xlde_next a_e b_e lde_next vdd vss clkdiv_and
Xlde_reg lde_next lde_q ckp_e ckn_e rst rstn vdd vss clkdiv_flop
Xlde_buf lde_q ld_e vdd vss clkdiv_buffer
Xldo_next a_o b_o ldo_next vdd vss clkdiv_and
Xldo_reg ldo_next ldo_q ckp_o ckn_o rst rstn vdd vss clkdiv_flop
Xldo_buf ldo_q ld_o vdd vss clkdiv_buffer
Clde ld_e vss 15f $ est. wire
Cldo ld_o vss 15f $ est. wire

* word clock, rising two capture periods after the even load
Xdiv_p clk_div bn_e vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ detector clock, logic clock root and route, about 100 fF
Xdiv_n clk_div bn_e vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as Xdiv_p
Cdiv clk_div vss 50f $ est. wire

.ends clkdiv
