OMERA ctle: boost against code and rate setting, DC gain, supply current

Vdd vdd 0 {vdd}
Vsupply vdd vdd_ctle 0

* bias
Ven en 0 {vdd}
Xbias vdd 0 en nb nb_det nb_clk bias

* source behind 50 ohm a leg, 1.2 V common mode, into the frontend
Vcm_src src_cm 0 1.2
Vhalf_p src_p src_cm dc 0 ac 0.5
Vhalf_n src_cm src_n dc 0 ac 0.5
Rsrc_p src_p padp 50
Rsrc_n src_n padn 50
Xfrontend padp padn vcm vdd 0 frontend

* code pins
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vr0 r0 0 0
Vr1 r1 0 0
Vcal cal 0 0

Xctle padp padn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb vdd_ctle 0 ctle

* both slicers, held in evaluation where their input capacitance is largest
Vclk clk 0 {vdd}
Xslicer_even outp outn clk 0 0 0 0 0 q_even qb_even vdd 0 slicer
Xslicer_odd outp outn clk 0 0 0 0 0 q_odd qb_odd vdd 0 slicer

* the detector on the same nodes, on its own supply, at rate 00, gm code 15, clock stopped
Vdet_supply vdd_det 0 {vdd}
Vdet_high det_high 0 {vdd}
Xdet outp outn 0 0 det_high det_high det_high det_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 det_out det_tune nb_det vdd_det 0 balance

* est. wire to the slicers and the detector
Cwire_outp outp 0 25f
Cwire_outn outn 0 25f

* KLU: each code's operating point and AC in about half Sparse's time
.option klu

.control
setplot const
let dc_db = vector(128)
let nyq_db = vector(128)
compose nyquist values 1e9 750e6 500e6 312.5e6

* operating point and current
op
let level = v(vdd)
set high = $&level
let supply_ma = i(vsupply) * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
print supply_ma
print out_cm_v

* compression at 350 mV differential on the pads, code 0
alter vhalf_p dc = 0.005
alter vhalf_n dc = 0.005
op
let small = (v(outp) - v(outn)) / (v(padp) - v(padn))
set small = $&small
alter vhalf_p dc = 0.35
alter vhalf_n dc = 0.35
op
let out_high = v(outp) - v(outn)
let pad_high = v(padp) - v(padn)
set out_high = $&out_high
set pad_high = $&pad_high
alter vhalf_p dc = -0.35
alter vhalf_n dc = -0.35
op
let large = ($out_high - v(outp) + v(outn)) / ($pad_high - v(padp) + v(padn))
let compression_db = db($small) - db(large)
print compression_db
alter vhalf_p dc = 0
alter vhalf_n dc = 0

* sweep of rate setting and code
foreach rate 0 1 2 3
  let level = $high * ($rate - 2 * floor($rate / 2))
  alter vr0 dc = $&level
  let level = $high * floor($rate / 2)
  alter vr1 dc = $&level
  let fn = nyquist[$rate]
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let level = $high * ($code - 2 * floor($code / 2))
    alter vb0 dc = $&level
    let level = $high * (floor($code / 2) - 2 * floor($code / 4))
    alter vb1 dc = $&level
    let level = $high * (floor($code / 4) - 2 * floor($code / 8))
    alter vb2 dc = $&level
    let level = $high * (floor($code / 8) - 2 * floor($code / 16))
    alter vb3 dc = $&level
    let level = $high * floor($code / 16)
    alter vb4 dc = $&level
    * ac lin 2 gives a single point here, so take three and skip the middle one
    ac lin 3 1e3 $&fn
    let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
    let index = $rate * 32 + $code
    let dc_db[$&index] = gain[0]
    let nyq_db[$&index] = gain[2] - gain[0]
    destroy $curplot
  end
end

* figures
let boost_db = nyq_db[31]
let boost0_db = nyq_db[0]
let dc_gain_db = dc_db[0]
let dc_gain_min_db = vecmin(dc_db)
let boost_r1_db = nyq_db[63]
let boost_r2_db = nyq_db[95]
let boost_r3_db = nyq_db[127]
let steps = nyq_db[1,31] - nyq_db[0,30]
let nonmono_r0 = 31 * mean(steps le 0)
let steps = nyq_db[33,63] - nyq_db[32,62]
let nonmono_r1 = 31 * mean(steps le 0)
let steps = nyq_db[65,95] - nyq_db[64,94]
let nonmono_r2 = 31 * mean(steps le 0)
let steps = nyq_db[97,127] - nyq_db[96,126]
let nonmono_r3 = 31 * mean(steps le 0)
print boost_db
print boost0_db
print dc_gain_db
print dc_gain_min_db
print nonmono_r0
print nonmono_r1
print nonmono_r2
print nonmono_r3
print boost_r1_db
print boost_r2_db
print boost_r3_db

* DC gain spread over the codes at each rate setting
let dc_spread_r0 = vecmax(dc_db[0,31]) - vecmin(dc_db[0,31])
let dc_spread_r1 = vecmax(dc_db[32,63]) - vecmin(dc_db[32,63])
let dc_spread_r2 = vecmax(dc_db[64,95]) - vecmin(dc_db[64,95])
let dc_spread_r3 = vecmax(dc_db[96,127]) - vecmin(dc_db[96,127])
let spreads = vector(4)
let spreads[0] = dc_spread_r0
let spreads[1] = dc_spread_r1
let spreads[2] = dc_spread_r2
let spreads[3] = dc_spread_r3
let dc_spread_db = vecmax(spreads)

* largest DC gain change over one code step, at any rate setting
let step_max = vector(4)
let dc_steps = abs(dc_db[1,31] - dc_db[0,30])
let step_max[0] = vecmax(dc_steps)
let dc_steps = abs(dc_db[33,63] - dc_db[32,62])
let step_max[1] = vecmax(dc_steps)
let dc_steps = abs(dc_db[65,95] - dc_db[64,94])
let step_max[2] = vecmax(dc_steps)
let dc_steps = abs(dc_db[97,127] - dc_db[96,126])
let step_max[3] = vecmax(dc_steps)
let dc_step_db = vecmax(step_max)
print dc_spread_r0
print dc_spread_r1
print dc_spread_r2
print dc_spread_r3
print dc_spread_db
print dc_step_db
.endc

.end
