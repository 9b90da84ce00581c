slicer offset trim: raw offset, 5-bit trim search at zero input, residual offset

* supplies
Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* trim code, set by the search below
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0

* clock, 1 GHz from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rclk clk_src clk 50

* input at 1.2 V common mode, differential offset set below
Vcm_p src_p 0 1.2
Vcm_n src_n 0 1.2

* CTLE output stand-in: estimated 500 ohm load, wire and the detector input
Rsrc_p src_p inp 500
Rsrc_n src_n inn 500
Cwire_p inp 0 25f
Cwire_n inn 0 25f
Cdet_p inp 0 15f
Cdet_n inn 0 15f

Xdut inp inn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer

* replica of the demux d input plus 10 fF est. wire on q, equal dummy on qb
Xload_qn q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_qp q_load q vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cload_q q 0 10f
Xload_qbn qb_load qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_qbp qb_load qb vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cload_qb qb 0 10f

.control
op
let level = v(vdd)
set supply = "$&level"
let level = v(vdd)/2
set half = "$&level"
destroy all

* threshold bisection, first with zero trim, then with the code found
* Each step takes the majority of five decisions; the window is 0.2 mV wide at the end.
foreach trimmed 0 1
  if $trimmed

    * trim search at zero input, sign first, then magnitude from the MSB, seven decisions each
    alter vcm_p dc = 1.2
    alter vcm_n dc = 1.2
    tran 10p 8n
    let ones = 0
    foreach sample 1.9n 2.9n 3.9n 4.9n 5.9n 6.9n 7.9n
      meas tran level find v(q) at=$sample > /dev/null
      let ones = ones + (level gt $half)
    end
    * Mostly ones at zero input means a negative threshold, and t4 = 1 raises it.
    if ones ge 4
      set sign = 1
      alter vt4 dc = $supply
    else
      set sign = 0
    end
    destroy all
    set magnitude = 0
    foreach bit 3 2 1 0
      alter vt$bit dc = $supply
      tran 10p 8n
      let ones = 0
      foreach sample 1.9n 2.9n 3.9n 4.9n 5.9n 6.9n 7.9n
        meas tran level find v(q) at=$sample > /dev/null
        let ones = ones + (level gt $half)
      end
      let same_side = (ones ge 4) eq $sign
      if same_side
        let level = $magnitude + 2^$bit
        set magnitude = "$&level"
      else
        alter vt$bit dc = 0
      end
      destroy all
    end
    let code = 16*$sign + $magnitude
    set code = "$&code"
  end

  set low = -0.1
  set high = 0.1
  repeat 10
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let level = 1.2 + middle/2
    alter vcm_p dc = $&level
    let level = 1.2 - middle/2
    alter vcm_n dc = $&level
    tran 10p 6n
    let ones = 0
    foreach sample 1.9n 2.9n 3.9n 4.9n 5.9n
      meas tran level find v(q) at=$sample > /dev/null
      let ones = ones + (level gt $half)
    end
    if ones ge 3
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let level = 500*($low + $high)
  set offset_$trimmed = "$&level"
end

echo "trim code $code, threshold $offset_0 mV before and $offset_1 mV after"
let offset_raw_mv = $offset_0
let offset_mv = abs($offset_1)
let trim_code = $code
print offset_mv
print offset_raw_mv
print trim_code
.endc

.end
