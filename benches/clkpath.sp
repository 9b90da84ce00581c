OMERA clock path: delay to the slicer clock pins, skew and clkbuf current at 1 GHz

.param period=1n edge=40p start=1n
Vbuf vbuf 0 {vdd}
Vdd vdd 0 {vdd}

* bench clocks behind 50 ohm
Vck0 src0 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vck90 src90 0 pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
Vck180 src180 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
Vck270 src270 0 pulse(0 {vdd} {start+3*period/4} {edge} {edge} {period/2-edge} {period})
Rck0 src0 ck0 50
Rck90 src90 ck90 50
Rck180 src180 ck180 50
Rck270 src270 ck270 50

Xbuf ck0 ck90 ck180 ck270 c0 c90 c180 c270 vbuf 0 clkbuf

* real loads: both slicers, both demultiplexers and the counters
Xeven_slicer inp inn c0 0 0 0 0 0 qe qbe vdd 0 slicer
Xodd_slicer inp inn c180 0 0 0 0 0 qo qbo vdd 0 slicer
Xdiv c270 c90 rst ld_e ld_o clk_div vdd 0 clkdiv
Xeven qe c270 ld_e e0 e1 e2 e3 vdd 0 demux
Xodd qo c90 ld_o o0 o1 o2 o3 vdd 0 demux

* slicer inputs and the logic's reset
Vinp inp 0 1.22
Vinn inn 0 1.18
Vrst rst 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)

.control
tran 1p 12n 0 10p
let half = v(vdd)[0] / 2
meas tran path0 trig v(src0) val=$&half rise=8 targ v(c0) val=$&half rise=8 >> measures.log
meas tran path90 trig v(src90) val=$&half rise=8 targ v(c90) val=$&half rise=8 >> measures.log
meas tran path180 trig v(src180) val=$&half rise=8 targ v(c180) val=$&half rise=8 >> measures.log
meas tran path270 trig v(src270) val=$&half rise=8 targ v(c270) val=$&half rise=8 >> measures.log
meas tran ibuf avg i(vbuf) from=6n to=11n >> measures.log
let delay = path0 * 1e12
let delay180 = path180 * 1e12
let longest = max(max(path0, path90), max(path180, path270))
let shortest = min(min(path0, path90), min(path180, path270))
let skew = (longest - shortest) * 1e12
let supply = -ibuf * 1e3
echo "delay_ps = $&delay"
echo "delay180_ps = $&delay180"
echo "skew_ps = $&skew"
echo "supply_ma = $&supply"
.endc
.end
