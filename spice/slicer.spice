* Half-rate StrongARM slicer with NAND SR latch and 5-bit sign-magnitude offset trim

.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss

* Clocked tail and input pair
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ keeps the pair's sources under 75 mV at ss_hot
Xin_p pair_p inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.2 um2 of gate for about 9 mV of offset (1 sigma)
Xin_n pair_n inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.2 um2 of gate for about 9 mV of offset (1 sigma)

* Regenerative latch
Xlatch_np set_n reset_n pair_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps gm up with the outputs near mid-rail at ss_hot
Xlatch_nn reset_n set_n pair_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps gm up with the outputs near mid-rail at ss_hot
Xlatch_pp set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output; wider only adds load
Xlatch_pn reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output; wider only adds load

* Precharge
Xpre_sp set_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ back to vdd within the 0.5 ns low phase at ss_hot
Xpre_rn reset_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ back to vdd within the 0.5 ns low phase at ss_hot
Xpre_pp pair_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clears the pair's drains, so no decision carries over
Xpre_pn pair_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ clears the pair's drains, so no decision carries over

* SR latch, q side
* The pull-up that set_n drives is high-Vt, so it stays off while both outputs dip together at
* the start of evaluation. A regular device there pulls q part way and gives 3 mV of hysteresis.
Xq_up q set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 13 fF demux load plus the other gate
Xq_keep q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q high only; the fall must not fight it
Xq_fb q qb q_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds q low through reset
Xq_in q_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at the bottom so its gate load does not depend on the latch state

* SR latch, qb side
Xqb_up qb reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 13 fF demux load plus the other gate
Xqb_keep qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds qb high only; the fall must not fight it
Xqb_fb qb q qb_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds qb low through reset
Xqb_in qb_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at the bottom so its gate load does not depend on the latch state

* Pull-down assist
* Each output is pulled down straight from the opposite StrongARM side, so a falling q does not
* wait for qb to rise first. That wait made the falling edge 120 ps slower than the rising one.
Xset_p set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold 0.9 V, under the 1.05 V dip of the losing side
Xset_n set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold 0.9 V, under the 1.05 V dip of the losing side
Xreset_p reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold 0.9 V, under the 1.05 V dip of the losing side
Xreset_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold 0.9 V, under the 1.05 V dip of the losing side
Xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the 0.42 um keeper at every corner
Xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the 0.42 um keeper at every corner

* Trim decode
* Line up<k> is low when bit k is set and t4 = 1, down<k> when bit k is set and t4 = 0.
Xsign_p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xsign_n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup0_pb up0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup0_ps up0 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup0_nb up0 t0 up0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup0_ns up0_stack t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown0_pb down0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown0_ps down0 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown0_nb down0 t0 down0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown0_ns down0_stack t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup1_pb up1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup1_ps up1 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup1_nb up1 t1 up1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup1_ns up1_stack t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown1_pb down1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown1_ps down1 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown1_nb down1 t1 down1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown1_ns down1_stack t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup2_pb up2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup2_ps up2 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup2_nb up2 t2 up2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup2_ns up2_stack t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown2_pb down2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown2_ps down2 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown2_nb down2 t2 down2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown2_ns down2_stack t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup3_pb up3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup3_ps up3 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup3_nb up3 t3 up3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xup3_ns up3_stack t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown3_pb down3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown3_ps down3 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown3_nb down3 t3 down3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
Xdown3_ns down3_stack t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* Trim line decoupling
* The trim capacitors couple the pair's full swing into their lines, and the NAND drivers are
* minimum size. A MIM capacitor holds every line in either state. Undecoupled lines put the zero
* code 2.3 mV off, and MOS decoupling (which holds only a high line) left 40 mV of range at ss_hot.
Xhold_up0 up0 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_down0 down0 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_up1 up1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_down1 down1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_up2 up2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_down2 down2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_up3 up3 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
Xhold_down3 down3 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF

* Trim capacitors
* Gate on the pair's drain, source and drain on a trim line: inverted (loading) when the line is
* low, overlap only when it is high. Loading pair_p delays the inp side, so up<k> raises the
* threshold. The weights are binary in width from the 0.42 um minimum.
Xtrim_p0 up0 pair_p up0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB, about 3.9 mV at tt
Xtrim_n0 down0 pair_n down0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LSB, about 3.9 mV at tt
Xtrim_p1 up1 pair_p up1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 LSB
Xtrim_n1 down1 pair_n down1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 LSB
Xtrim_p2 up2 pair_p up2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 LSB
Xtrim_n2 down2 pair_n down2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 LSB
Xtrim_p3 up3 pair_p up3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 LSB
Xtrim_n3 down3 pair_n down3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 LSB

* est. wire
Cw_clk clk vss 2f
Cw_tail tail vss 0.5f
Cw_pp pair_p vss 0.5f
Cw_pn pair_n vss 0.5f
Cw_sn set_n vss 1f
Cw_rn reset_n vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f

.ends
