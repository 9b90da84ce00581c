OMERA frontend: pin capacitance and termination

Vdd vdd 0 {vdd}

* transmitter-like source, 1.2 V common mode behind 50 ohm a leg
Vsrc_p src_p 0 dc 1.2 ac 0.5
Vsrc_n src_n 0 dc 1.2 ac 0.5 180
Rsrc_p src_p padp 50
Rsrc_n src_n padn 50

Xfrontend padp padn vcm vdd 0 frontend

* next stage: the CTLE in normal mode with its bias; its outputs carry the slicers and detector as capacitance
Xbias vdd 0 vdd nb_ctle nb_det nb_clk bias
Xctle padp padn vcm outp outn 0 0 0 0 0 0 0 0 nb_ctle vdd 0 ctle
Cload_p outp 0 40f
Cload_n outn 0 40f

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
