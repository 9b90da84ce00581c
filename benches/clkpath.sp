OMERA probe
.include $ROOT/spice/slicer.spice
Vdd vdd 0 {vdd}
Vi i0 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Xb i0 i0 i0 i0 o0 o90 o180 o270 vdd 0 clkbuf
Xs 0 0 o0 0 0 0 0 0 q qb vdd 0 slicer
.control
tran 2p 4n
meas tran dl trig v(i0) val=0.9 rise=2 targ v(o0) val=0.9 rise=2
print dl
.endc
.end
