* Receiver pads, ESD and 100 ohm centre-tapped termination

.subckt frontend padp padn vcm vdd vss

* pad metal, est. wire
* A 60 um pad on metal5 alone, with metals 1 to 4 kept out from under it (32 fF by the kit's
* metal5 area and fringe figures), plus the via stack and the route to ESD and termination. The
* pad ring must draw it so. A stacked pad (73 fF) put the pin at 239 to 252 fF once the CTLE's
* input wiring was extracted.
Cpadp padp vss 45f   $ est. wire
Cpadn padn vss 45f   $ est. wire

* ESD diodes
* Two 20 x 1 um stripes each, long and thin for perimeter at little area cap
Xesd_np vss padp sky130_fd_pr__diode_pw2nd_05v5 area=40 pj=84   $ about 35 fF at 1.2 V reverse
Xesd_pp padp vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 pj=84   $ about 24 fF at 0.6 V reverse
Xesd_nn vss padn sky130_fd_pr__diode_pw2nd_05v5 area=40 pj=84
Xesd_pn padn vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 pj=84

* termination legs
* Four 5.73 um segments in parallel a leg, because one segment's poly head alone is 59 ohm.
Xterm_p padp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4   $ 4 x 198 ohm, 49.4 ohm
Xterm_n padn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4   $ 4 x 198 ohm, 49.4 ohm

* centre tap bypass
Xbypass vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF, 50 ohm at 1 GHz in common mode

.ends frontend
