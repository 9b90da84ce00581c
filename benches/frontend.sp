OMERA frontend: pin capacitance and termination

Vdd vdd 0 {vdd}

* transmitter-like source, 1.2 V common mode behind 50 ohm a leg
Vsrc_p src_p 0 dc 1.2 ac 0.5
Vsrc_n src_n 0 dc 1.2 ac 0.5 180
Rsrc_p src_p padp 50
Rsrc_n src_n padn 50

Xfrontend padp padn vcm vdd 0 frontend

* CTLE input replica
* Transistor replica of the CTLE's first stage input (cal transmission gates on, lvt pair) until
* spice/ctle.spice lands. The tail source and drain resistors are bench parts.
Xcal_np padp vdd gate_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcal_pp padp 0 gate_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcal_nn padn vdd gate_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcal_pn padn 0 gate_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpair_p drain_p gate_p tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpair_n drain_n gate_n tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Rload_p vdd drain_p 300
Rload_n vdd drain_n 300
Itail tail 0 2m

.control
* first point (1 kHz) for the termination, last (1 GHz) for the pins
ac dec 1 1e3 1e9
let current_p = (v(src_p) - v(padp)) / 50
let current_n = (v(src_n) - v(padn)) / 50

* termination
* The drive is differential, so vcm stays quiet and each pin sees its leg's 50 ohm to AC ground.
let differential = real(v(padp, padn) / ((current_p - current_n) / 2))
let rterm_ohm = differential[0]

* pin capacitance
let susceptance_p = imag(current_p / v(padp))
let susceptance_n = imag(current_n / v(padn))
let cap_p = susceptance_p[length(susceptance_p) - 1] / (2 * pi * 1e9) * 1e15
let cap_n = susceptance_n[length(susceptance_n) - 1] / (2 * pi * 1e9) * 1e15

* worse pin, the one farther from the channel's 200 fF
let pin_cap_ff = cap_p
if abs(cap_n - 200) > abs(cap_p - 200)
  let pin_cap_ff = cap_n
end

print pin_cap_ff
print rterm_ohm
.endc

.end
