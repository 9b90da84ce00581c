slicer resolution: offset found by bisection, then 15 mV either side of it, alternating

.param amp=0

* supplies
Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* zero trim code
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0

* clock, 1 GHz from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rclk clk_src clk 50

* input: common mode plus offset, then the alternating step
* The steps fall in the middle of the reset phase, so each one settles long before the next rising edge.
Vcm_p cm_p 0 1.2
Vcm_n cm_n 0 1.2
Vstep_p src_p cm_p pwl(0 {amp/2}
+ 0.93n {amp/2} 0.97n {-amp/2}  1.93n {-amp/2} 1.97n {amp/2}
+ 2.93n {amp/2} 2.97n {-amp/2}  3.93n {-amp/2} 3.97n {amp/2}
+ 4.93n {amp/2} 4.97n {-amp/2}  5.93n {-amp/2} 5.97n {amp/2}
+ 6.93n {amp/2} 6.97n {-amp/2}  7.93n {-amp/2} 7.97n {amp/2})
Vstep_n src_n cm_n pwl(0 {-amp/2}
+ 0.93n {-amp/2} 0.97n {amp/2}  1.93n {amp/2} 1.97n {-amp/2}
+ 2.93n {-amp/2} 2.97n {amp/2}  3.93n {amp/2} 3.97n {-amp/2}
+ 4.93n {-amp/2} 4.97n {amp/2}  5.93n {amp/2} 5.97n {-amp/2}
+ 6.93n {-amp/2} 6.97n {amp/2}  7.93n {amp/2} 7.97n {-amp/2})

* CTLE output stand-in: estimated 500 ohm load, wire and the detector input
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500
Cwire_p inp 0 25f
Cwire_n inn 0 25f
Cdet_p inp 0 15f
Cdet_n inn 0 15f

Xdut inp inn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer

* next stage: a demultiplexer on q, an equal one on qb for symmetry, each with 10 fF est. wire
Xdemux_q q 0 0 dq0 dq1 dq2 dq3 vdd_load 0 demux
Xdemux_qb qb 0 0 dqb0 dqb1 dqb2 dqb3 vdd_load 0 demux
Cload_q q 0 10f
Cload_qb qb 0 10f

.control
op
let half = v(vdd)/2
set half = "$&half"
destroy all

* offset bisection, majority of five decisions
set low = -0.05
set high = 0.05
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let level = 1.2 + middle/2
  alter vcm_p dc = $&level
  let level = 1.2 - middle/2
  alter vcm_n dc = $&level
  tran 10p 6n
  meas tran q1 find v(q) at=1.9n > /dev/null
  meas tran q2 find v(q) at=2.9n > /dev/null
  meas tran q3 find v(q) at=3.9n > /dev/null
  meas tran q4 find v(q) at=4.9n > /dev/null
  meas tran q5 find v(q) at=5.9n > /dev/null
  let ones = (q1 gt $half) + (q2 gt $half) + (q3 gt $half) + (q4 gt $half) + (q5 gt $half)
  if ones ge 3
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let offset = ($low + $high)/2
let offset_mv = offset*1000
echo "slicer offset at this corner: $&offset_mv mV"

* 15 mV beyond the offset, either sign
alterparam amp = 0.015
reset
let level = 1.2 + offset/2
alter vcm_p dc = $&level
let level = 1.2 - offset/2
alter vcm_n dc = $&level
tran 2p 8.5n
meas tran rise_a trig v(clk) val=$half rise=1 td=4.1n targ v(q) val=$half rise=1 td=4.1n > /dev/null
meas tran fall_a trig v(clk) val=$half rise=1 td=5.1n targ v(q) val=$half fall=1 td=5.1n > /dev/null
meas tran rise_b trig v(clk) val=$half rise=1 td=6.1n targ v(q) val=$half rise=1 td=6.1n > /dev/null
meas tran fall_b trig v(clk) val=$half rise=1 td=7.1n targ v(q) val=$half fall=1 td=7.1n > /dev/null
meas tran current avg i(vdd) from=2.1n to=8.1n > /dev/null
let delays = 1e12*vector(4)
let delays[0] = 1e12*rise_a
let delays[1] = 1e12*fall_a
let delays[2] = 1e12*rise_b
let delays[3] = 1e12*fall_b
echo "q delays in ps (rise, fall, rise, fall): $&delays"
let resolve_ps = vecmax(delays)
let supply_ua = -1e6*current
print resolve_ps
print supply_ua
.endc

.end
