OMERA calibration through the CTLE in cal mode: residual threshold at each slicer's input

Vdd vdd 0 {vdd}

* bias
Ven en 0 {vdd}
Xbias vdd 0 en nb nb_det nb_clk bias

* bench source, 1.2 V common mode behind 50 ohm a leg
Vcm_src src_cm 0 1.2
Vhalf_p src_p src_cm 0
Vhalf_n src_cm src_n 0
Rsrc_p src_p padp 50
Rsrc_n src_n padn 50

* frontend without its ESD diodes
* The pad-to-vdd ESD diodes (diode_pd2nw_05v5) stalled transients that start from a quiet operating
* point, at steps of a fraction of a femtosecond, so the pads here carry the frontend's termination
* and pad metal only. Each ESD diode passes about 1 pA at the pads' 1.2 V, mostly the simulator's gmin,
* which moves no threshold.
* pad metal, est. wire
Cpadp padp 0 45f
Cpadn padn 0 45f
* termination legs and centre tap bypass, as in the frontend cell
Xterm_p padp vcm 0 sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4
Xterm_n padn vcm 0 sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4
Xbypass vcm 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* code 16 at the 2 Gb/s setting, mid-range where training lands on the 14 dB channel, cal asserted
* Every static pin is driven through 1 kohm, as from a register. Ideal sources straight on these
* gates made the trapezoidal steps ring in the sources' currents and stall for minutes.
Vb0 b0_drive 0 0
Vb1 b1_drive 0 0
Vb2 b2_drive 0 0
Vb3 b3_drive 0 0
Vb4 b4_drive 0 {vdd}
Vr0 r0_drive 0 0
Vr1 r1_drive 0 0
Vcal cal_drive 0 {vdd}
Rb0 b0_drive b0 1k
Rb1 b1_drive b1 1k
Rb2 b2_drive b2 1k
Rb3 b3_drive b3 1k
Rb4 b4_drive b4 1k
Rr0 r0_drive r0 1k
Rr1 r1_drive r1 1k
Rcal cal_drive cal 1k

Xctle padp padn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd 0 ctle

* slicer clocks, ck0 and ck180 at 1 GHz from 50 ohm through the clock buffer
* Straight from the 50 ohm sources the sharper edges pulled the slicers' tails below ground, and
* some steps needed thirty times the Newton iterations.
Vck0 ck0_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rck0 ck0_src ck0 50
Vck180 ck180_src 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
Rck180 ck180_src ck180 50
Xclkbuf ck0 0 ck180 0 clk_even clk_unused90 clk_odd clk_unused270 vdd 0 clkbuf

* trim codes, set by the search below
Vte0 te0_drive 0 0
Vte1 te1_drive 0 0
Vte2 te2_drive 0 0
Vte3 te3_drive 0 0
Vte4 te4_drive 0 0
Vto0 to0_drive 0 0
Vto1 to1_drive 0 0
Vto2 to2_drive 0 0
Vto3 to3_drive 0 0
Vto4 to4_drive 0 0
Rte0 te0_drive te0 1k
Rte1 te1_drive te1 1k
Rte2 te2_drive te2 1k
Rte3 te3_drive te3 1k
Rte4 te4_drive te4 1k
Rto0 to0_drive to0 1k
Rto1 to1_drive to1 1k
Rto2 to2_drive to2 1k
Rto3 to3_drive to3 1k
Rto4 to4_drive to4 1k

Xslicer_even outp outn clk_even te0 te1 te2 te3 te4 qe qbe vdd 0 slicer
Xslicer_odd outp outn clk_odd to0 to1 to2 to3 to4 qo qbo vdd 0 slicer

* replica of the demux d input plus 10 fF est. wire on every slicer output
Xqe_n qe_load qe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqe_p qe_load qe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqbe_n qbe_load qbe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqbe_p qbe_load qbe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqo_n qo_load qo 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqo_p qo_load qo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqbo_n qbo_load qbo 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqbo_p qbo_load qbo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cqe qe 0 10f
Cqbe qbe 0 10f
Cqo qo 0 10f
Cqbo qbo 0 10f

* the detector's input, about 18 fF a side behind its MIM high-pass
* The whole detector tripled the run time and adds nothing at DC, since its clock is stopped in cal
* mode and the MIM blocks DC.
Cdet_p outp 0 18f
Cdet_n outn 0 18f

* est. wire to the slicers and the detector
Cwire_outp outp 0 25f
Cwire_outn outn 0 25f

.control
setplot const
let sign = 0*vector(2)
let magnitude = 0*vector(2)
let low = -0.016 + 0*vector(2)
let high = 0.016 + 0*vector(2)
let ctle_offset_mv = 0
let source_gain = 0
let ctle_dc_gain = 0

* CTLE offset in cal mode
op
let level = v(vdd)
set supply = "$&level"
let level = v(vdd)/2
set half = "$&level"
let ctle_offset_mv[0] = 1e3*(v(outp) - v(outn))
destroy all

* trim search in cal mode, both slicers side by side
* Sign first at magnitude 0, then the magnitude bits from the MSB, each kept while the majority
* of three decisions stays on the same side. The odd slicer decides half a period after the even one.
foreach step 4 3 2 1 0
  if $step lt 4
    alter vte$step dc = $supply
    alter vto$step dc = $supply
  end
  tran 10p 3.5n
  let index = 0
  foreach side e o
    let ones = 0
    foreach sample 0.9 1.9 2.9
      let instant = ($sample + 0.5*index)*1e-9
      meas tran level find v(q$side) at=$&instant > /dev/null
      let ones = ones + (level gt $half)
    end
    let mostly_ones = ones ge 2
    if $step eq 4
      * Mostly ones at zero input means a negative threshold, and t4 = 1 raises it.
      let sign[index] = mostly_ones
      if mostly_ones
        alter vt$side$step dc = $supply
      end
    else
      let kept = mostly_ones eq sign[index]
      if kept
        let magnitude[index] = magnitude[index] + 2^$step
      else
        alter vt$side$step dc = 0
      end
    end
    let index = index + 1
  end
  destroy all
end

* DC gain from the source to the slicer inputs with cal released, +-10 mV on each source half
alter vcal dc = 0
alter vhalf_p dc = 0.01
alter vhalf_n dc = 0.01
op
let level = v(outp) - v(outn)
set out_high = "$&level"
let level = v(padp) - v(padn)
set pad_high = "$&level"
alter vhalf_p dc = -0.01
alter vhalf_n dc = -0.01
op
let source_gain[0] = ($out_high - v(outp) + v(outn))/0.04
let ctle_dc_gain[0] = ($out_high - v(outp) + v(outn))/($pad_high - v(padp) + v(padn))
destroy all

* both thresholds, bisected together from the source and referred to the slicer input
* Each step tries the middle of the wider window, and every slicer whose window holds that level
* narrows its own. The windows start at +-16 mV, beyond the row, and end at 1 mV. One decision a
* step serves, because the simulation has no noise to outvote.
while vecmax(high - low) gt 0.0011
  let wider = (high[1] - low[1]) gt (high[0] - low[0])
  let middle = (low[wider] + high[wider])/2
  let level = middle/source_gain/2
  alter vhalf_p dc = $&level
  alter vhalf_n dc = $&level
  tran 10p 1.5n
  let index = 0
  foreach side e o
    let instant = (0.9 + 0.5*index)*1e-9
    meas tran level find v(q$side) at=$&instant > /dev/null
    let inside = (middle gt low[index]) and (middle lt high[index])
    if inside
      if level gt $half
        let high[index] = middle
      else
        let low[index] = middle
      end
    end
    let index = index + 1
  end
  destroy all
end

let residual = 500*(low + high)
let residual_even_mv = residual[0]
let residual_odd_mv = residual[1]
let residual_mv = vecmax(abs(residual))
let code = 16*sign + magnitude
let code_even = code[0]
let code_odd = code[1]
print residual_mv
print residual_even_mv
print residual_odd_mv
print ctle_offset_mv
print ctle_dc_gain
print code_even
print code_odd
.endc

.end
