slicer draft
Vdd vdd 0 {vdd}
Xdut inp inn clk 0 0 0 0 0 q qb vdd 0 slicer
Vp inp 0 1.21
Vn inn 0 1.19
Vclk clk 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
.tran 1p 3n
.control
run
meas tran qend find v(q) at=2.9n
.endc
.end
