# Control registers

The control logic has a 16-bit register port on clk_word. A write takes `reg_addr` and `reg_wdata` on the
clk_word rising edge where `reg_write` is high. Reads need no strobe: `reg_rdata` shows the register at
`reg_addr` one clk_word later. Unused bits read as 0, and addresses not listed read as 0 and ignore writes.
The reset column gives what a read returns just after reset, which for STATUS is the settle state.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | RATE | [1:0] | rw | 0x0000 | Rate: 0 = 2.0, 1 = 1.5, 2 = 1.0, 3 = 0.625 Gb/s. Any write parks the lane. |
| 0x01 | CONTROL | [0] | w | 0x0000 | Restart: writing 1 clears the flags and runs the lane again from tuning. Reads as 0. |
| | | [1] | w | | Clear the error count. Reads as 0. |
| | | [2] | rw | | PRBS select for the checker: 0 = PRBS7, 1 = PRBS31. |
| 0x02 | STATUS | [2:0] | r | 0x0009 | Sequencer state (below). |
| | | [3] | r | | Busy: every state but run. |
| | | [4] | r | | PRBS checker locked. |
| 0x03 | FLAGS | [9:0] | r | 0x0000 | Sticky flags (below), cleared by restart. |
| 0x04 | ERRORS | [15:0] | r | 0x0000 | Bit errors counted while locked, saturating at 0xffff. A word's errors are added one clk_word after it. |
| 0x05 | BOOST | [4:0] | rw | 0x0010 | Boost code on the pins b4..b0. A write with bit 15 set forces the written code. |
| | | [15] | rw | | Force the boost code. Writing 0 hands the pins back to the loop. |
| 0x06 | GM_TRIM | [4:0] | rw | 0x0010 | Detector gm trim on g4..g0, forced by bit 15 as for BOOST. |
| | | [15] | rw | | Force the gm trim. |
| 0x07 | TRIM_EVEN | [4:0] | rw | 0x0000 | Even slicer trim on te4..te0 (bit 4 sign, bits 3:0 magnitude), forced by bit 15. |
| | | [15] | rw | | Force the even slicer trim. |
| 0x08 | TRIM_ODD | [4:0] | rw | 0x0000 | Odd slicer trim on to4..to0, forced by bit 15. |
| | | [15] | rw | | Force the odd slicer trim. |
| 0x09 | TRIM_DETECTOR | [7:0] | rw | 0x0000 | Detector comparator fine trim on tf7..tf0. Bit 15 forces bits 14:0 together. |
| | | [13:8] | rw | | Coarse trim on tc5..tc0. |
| | | [14] | rw | | Sign on ts: 0 lowers the comparator's ones and 1 raises them. |
| | | [15] | rw | | Force the detector trim. |
| 0x0a | WINDOW_SCALE | [3:0] | rw | 0x0004 | Boost loop windows in quarters of the generated ones (4 = as generated, 0 acts as 1). |
| 0x10 | WINDOW0 | [15:0] | r | 0x0021 | Boost loop window of search step 0 (8 codes) at the current rate, scaled, in clk_word cycles. |
| 0x11 | WINDOW1 | [15:0] | r | 0x0081 | Window of step 1 (4 codes). |
| 0x12 | WINDOW2 | [15:0] | r | 0x0081 | Window of step 2 (4 codes). |
| 0x13 | WINDOW3 | [15:0] | r | 0x0203 | Window of step 3 (2 codes). |
| 0x14 | WINDOW4 | [15:0] | r | 0x0203 | Window of step 4 (2 codes). |
| 0x15 | WINDOW5 | [15:0] | r | 0x080a | Window of step 5 (1 code). |
| 0x16 | WINDOW6 | [15:0] | r | 0x080a | Window of step 6 (1 code). |
| 0x17 | WINDOW7 | [15:0] | r | 0x080a | Window of each of the two check trials. |

Reading BOOST, GM_TRIM and the three trims gives the code on the pins with the force bit in bit 15, so a
read always shows what the lane sees. While a code is forced, the search behind it still runs and keeps its
own result, which reappears on the pins when the force bit is written back to 0. The window reset values
are those at 2.0 Gb/s.

## Sequencer states

| Value | State | cal | Leaves on |
|---|---|---|---|
| 0 | reset | 1 | the first clk_word after reset is released |
| 1 | settle | 1 | 2 us, with the bias enabled |
| 2 | tune | 1 | tuning done, or 5 us |
| 3 | calibrate | 1 | both slicers and the detector comparator done, or 13 us |
| 4 | adapt | 0 | the boost loop holding, or 96 us (longer in proportion when WINDOW_SCALE is above 4) |
| 5 | re-calibrate | 1 | both slicers done at the trained code, or 10 us, with the detector trim kept |
| 6 | run | 0 | a rate write or restart |
| 7 | park | 1 | restart |

A write to RATE moves any state to park, where the CTLE stays isolated and the loop is frozen. Restart is
written once the new clock runs and goes from any state to tune. Reset and settle are fixed waits, so they
have no time-out of their own. In run the checker has 10 us to lock before its flag is raised, and the lane
stays in run either way.

Calibrate starts the slicers' search and the detector comparator's search together and leaves when both are
done. The detector's search sets the sign at zero trim, then tries the coarse bits and the fine bits from the
MSB, 15 trials in all. Re-calibrate runs the slicers' search only, so the detector trim found in calibrate
stays on the pins until the next calibrate. The detector's search is the longer one, with a settle for each
trial of up to 1 us, so calibrate is allowed 13 us while re-calibrate keeps 10 us.

## Flags

| Bit | Flag | Raised when |
|---|---|---|
| 0 | tune_fail | the gm search ended at 31 still crossing late or at 0 still crossing early |
| 1 | cal_fail_even | the even slicer trim ended at magnitude 15 still on the side it started |
| 2 | cal_fail_odd | the same for the odd slicer |
| 3 | cal_fail_detector | the detector comparator's coarse trim ended at 63, or its fine trim at 255, still on the side it started |
| 4 | rail | the boost code sat at 31 and the check still asked for more |
| 5 | tune_timeout | tuning took longer than 5 us |
| 6 | cal_timeout | calibration took longer than 13 us |
| 7 | adapt_timeout | the boost loop did not hold within its time-out |
| 8 | recal_timeout | re-calibration took longer than 10 us |
| 9 | lock_timeout | the PRBS checker did not lock within 10 us of entering run |

## Clocks

`clk_word` is `clk_div` divided by two in a register inside the logic (`word_divider`). The flow declares it
as a generated clock on the clock buffer after that register (`word_clock_buffer`, a sky130hd cell when the
flow's synthesis defines `SKY130HD_CELLS` and a plain assignment in simulation). Its tree starts after the
divider, so clk_word reaches its registers later than clk_div reaches its own. In the routed logic of
b33d4a2 (flow/run.sh, one corner a session) the mean clock arrival is 3.78 ns against 1.03 ns at the slow
corner and 1.44 ns against 0.41 ns at the fast one. The two crossings are built to carry that difference.

| From | To | Registers | They change or sample | Flow constraint |
|---|---|---|---|---|
| clk_div | clk_word | deser's word, tune's code, done and fail | only on the clk_div edges where clk_word falls | hold judged half a clk_word period back (multicycle hold 1, start) |
| clk_word | clk_div | tune's copies of enable and the rate | only on the clk_div edges where clk_word rises | setup over a whole clk_word period (multicycle setup 2, end), hold at the launching edge |

The word is sampled into clk_word once, and the PRBS checker and calibration read that copy, so they see
each word one clk_word after the deserialiser writes it.
