# OMERA receive lane

OMERA is the receive half of a multi-rate host-link PHY: a differential NRZ receiver on SKY130 at 1.8 V,
running at 2.0, 1.5, 1.0 and 0.625 Gb/s over a 100 ohm board channel. A two-stage continuous-time equaliser
(CTLE) with a 5-bit boost code opens the eye, and a spectrum-balance detector compares the power below two
cutoffs of the equalised signal to tell the boost loop whether to raise or lower the code. Two half-rate
StrongARM slicers with offset trim sample on quadrature clocks, and two transistor 1:4 demultiplexers hand
eight 250 Mb/s streams to the control logic. Every block of the data path is hand-written transistor-level
SPICE on the SKY130 kit. The control logic is synthesisable SystemVerilog: it tunes the detector's filters,
calibrates the slicer and detector offsets, runs the boost search and checks the PRBS. A bit-by-bit link
model, whose parameters come from block simulations at the same corner, closes the logic's loops in cocotb
and sets the codes that the transistor lane then runs with.

```
 bench TX -- pad 200f -- channel 14 dB --+-- frontend -- ctle ---+-- slicer even (ck0)   -- demux 1:4 (ck270) --> 4
 PRBS7/31, 800 mVppd                     |  pads, ESD,  two      +-- slicer odd (ck180)  -- demux 1:4 (ck90)  --> 4
 50 ohm a leg, 40 ps                     |  2 x 50 ohm  stages,  +-- balance detector ----------------------> bal_out
                                         |  to vcm      b[4:0], r[1:0], cal              (clk_div, g[4:0], trim)
 bench ck0/90/180/270 -- clkbuf -- slicer and capture clocks;  clkdiv: /4 of ck270 -- ld_e, ld_o, clk_div
 bias (constant gm, start-up) -- every analog block

 control logic (rtl/, clk_word): deser 1:2 -> prbs_check; tune -> g[4:0]; offset_cal -> slicer
 trims; detector_cal -> detector trim; boost_loop -> b[4:0]; sequencer; regs (doc/registers.md)
```

The link from the bench transmitter is DC-coupled. The receiver sets no input common mode of its own, so the
transmitter holds it at 1.2 V, where every figure here was taken; AC coupling is not supported.

## Results

The table is written by `scripts/results_table.py` from the sign-off tables of one clean-clone CI run, and
names that run and its commit. "Extracted" means the CTLE from its Magic drawing, with capacitance only,
and every other block as schematic. "Schematic" is a block as written in `spice/`, with junction areas and
estimated wire loads. "Model" is the bit-by-bit link model, whose parameters come from block simulations
at the same corner. A row that is not met is on signoff/pending with its reason and best figure, and the
sign-off run then ends SIGNOFF OPEN. doc/design_notes.md holds the design, every run behind the figures
there, and the history of the runs before this table.

<!-- results table: written by scripts/results_table.py; do not edit by hand -->

Every figure below is from run CI2 (eight-core clean-clone CI, design notes), the clean-clone `.ci/run` of 7b24b27, as its sign-off wrote it. A sampled row gives the worst sample at each corner, and the tuned code's spread gives mean minus and plus three sigma.

| Row (limit) | tt | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, 14 dB channel, transistors, typical (at most 0 bits) | 0 |  |  | schematic | met on the schematic |
| PRBS7 errors at 2 Gb/s, 14 dB channel, transistors with the extracted CTLE, every corner (at most 0 bits) | 0 | 0 | 0 | schematic | met on the schematic |
| bits compared with those sent in each lane run (two PRBS7 periods at least) (at least 254 bits) | 264 | 264 | 264 | schematic | met on the schematic |
| inner eye height at the slicer input, transistors after extraction, slow corner (at least 60 mVppd) |  | 532.1 |  | schematic | met on the schematic |
| eye width at the decision threshold at the slicer input, transistors after extraction, slow corner (at least 0.4 UI) |  | 0.7744 |  | schematic | met on the schematic |
| energy per bit at 2 Gb/s with clock buffers and deserialiser, transistors, typical (at most 20 pJ/bit) | 4.81 |  |  | schematic | met on the schematic |
| energy per bit, stretch goal (at most 12 pJ/bit, stretch) | 4.81 |  |  | schematic | met on the schematic (stretch) |
| link model's eye height against the transistor eye on the same bits, same corner (at most 20 %) | 7.22 | 8.26 | 4.65 | schematic | met on the schematic |
| CTLE boost at 1 GHz over DC at the top code, extracted block, slow corner (at least 13 dB) |  | 15.53 |  | schematic | met on the schematic |
| slicer offset after the 5-bit trim, worst of the fixed-seed mismatch run (at most 12 mV) | 3.809 | 4.59 | 4.395 | schematic | met on the schematic |
| clock edge to SR-latch output for 15 mV beyond the offset, slow corner (at most 400 ps) |  | 223.6 |  | schematic | met on the schematic |
| pad and ESD capacitance at each receiver pin at 1 GHz (the channel's 200 fF) (180 to 230 fF) | 210.9 | 225.1 | 194.6 | schematic | met on the schematic |
| stripline differential insertion loss at 1 GHz between 100 ohm ports, pads excluded (14 to 14.3 dB) | 14.15 |  |  | configured | met |
| worst of 12 cases (4 rates; 4, 9, 14 dB): time from reset until the boost code stays within one step of the eye-optimal code (at most 100 us) | 110 | 110 | 110 | schematic | missed on the schematic |
| cases of the 12 whose boost code settled within one step of the eye-optimal code within 100 us (at least 12 cases) | 10 | 8 | 7 | schematic | missed on the schematic |
| 24 dB channel: the loop rails at the top code and raises its flag (1 when both hold) (at least 1 flag) | 0 | 0 | 0 | schematic | missed on the schematic |
| model estimate of the error rate at 2 Gb/s over the 14 dB channel, with its stated noise and jitter (at most -12 log10, stretch) | -1518 | -1047 | -1317 | schematic | met on the schematic (stretch) |
| failed checks of the self-checking logic bench closed around the model (at most 0 checks) | 1 |  |  | configured | missed |
| outputs unknown after reset in the Icarus reset test (at most 0 outputs) | 0 |  |  | configured | met |
| the bench case where offset calibration can't succeed ends with its flag raised (at least 1 flag) | 1 |  |  | configured | met |
| worst setup slack of the routed logic, slow and fast cell corners, 5 % derate (at least 0 ns) | 0.15 |  |  | configured | met |
| worst hold slack of the routed logic, slow and fast cell corners, 5 % derate (at least 0 ns) | 0.13 |  |  | configured | met |
| detailed-route violations of the routed logic (at most 0 markers) | 0 |  |  | configured | met |
| antenna violations of the routed logic (at most 0 nets) | 0 |  |  | configured | met |
| share of the comparator's decisions asking for more boost, CTLE at code 0 behind the 14 dB channel (at least 0.5 fraction) | 1 |  |  | schematic | met on the schematic |
| share of the comparator's decisions asking for more boost, CTLE at code 31 behind the 14 dB channel (at most 0.5 fraction) | 0 |  |  | schematic | met on the schematic |
| differential termination at low frequency, with the kit's resistor spread (80 to 120 ohm) | 98.73 | 116.6 | 83.27 | schematic | met on the schematic |
| unit bias current delivered after a slow supply ramp (start-up circuit) (at least 10 uA) | 21.3 | 21.3 | 22.06 | schematic | met on the schematic |
| CTLE boost at 1 GHz over DC at code 0, 2 Gb/s setting (at most 1 dB) | -3.019 | -2.387 | -3.084 | schematic | met on the schematic |
| boost code steps that fail to raise the boost at Nyquist, 2.0 Gb/s setting (at most 0 steps) | 0 | 0 | 0 | schematic | met on the schematic |
| boost code steps that fail to raise the boost at Nyquist, 1.5 Gb/s setting (at most 0 steps) | 0 | 0 | 0 | schematic | met on the schematic |
| boost code steps that fail to raise the boost at Nyquist, 1.0 Gb/s setting (at most 0 steps) | 0 | 0 | 0 | schematic | met on the schematic |
| boost code steps that fail to raise the boost at Nyquist, 0.625 Gb/s setting (at most 0 steps) | 0 | 0 | 0 | schematic | met on the schematic |
| CTLE output in cal mode with PRBS7 on the pads through the 14 dB channel (DR5) (at most 1 mVpp) | 0.4772 | 0.3168 | 0.3818 | schematic | met on the schematic |
| bench clock source to the even slicer's clock pin, real loads, 1 GHz (DR7); the lane takes it out (at most 200 ps) | 110.6 | 141.7 | 87.6 | schematic | met on the schematic |
| largest difference between the four clock paths' delays, real loads (at most 10 ps) | 0.6691 | 1.25 | 0.454 | schematic | met on the schematic |
| word-order errors of clkbuf, clkdiv and both demultiplexers at all four rates (DR1) (at most 0 bits) | 0 | 0 | 0 | schematic | met on the schematic |
| worst setup at the demultiplexers' first flops over both demultiplexers and all four rates (at least 250 ps) | 481.2 | 391.4 | 547.5 | schematic | met on the schematic |
| worst hold at the demultiplexers' first flops over both demultiplexers and all four rates (at least 300 ps) | 401.6 | 478.5 | 363 | schematic | met on the schematic |
| worst setup at the demultiplexers' parallel registers behind the load select, both demultiplexers, four rates (at least 250 ps) | 526.8 | 371.8 | 632.8 | schematic | met on the schematic |
| the gm search's path delays that the benches take from omera/logic_delays.json against the flow's own routed logic, largest difference over the kit's Liberty corners (at most 0.01 ns) | 0 |  |  | configured | met |
| LPF1 cutoff against its design after the logic's own trim search on the cell, each trial stepped from the one before, with the routed logic's delays at the corner and at 2 Gb/s also 20 % shorter and longer, worst over the searches and the rate settings (DR4) (at most 5 %) | 0.02 | 0.52 | 0.07 | schematic | met on the schematic |
| LPF2 cutoff against its design after the logic's own trim search on the cell, each trial stepped from the one before, with the routed logic's delays at the corner and at 2 Gb/s also 20 % shorter and longer, worst over the searches and the four rate settings (DR4) (at most 5 %) | 0.87 | 3.44 | 3.59 | schematic | met on the schematic |
| the logic's own trim search on the cell raises tune_fail in any of the tune bench's searches (R12) (at most 0) | 0 | 0 | 0 | schematic | met on the schematic |
| the sequencer's tune time-out less the time from enable to done of the logic's own trim search on the cell, least over the tune bench's searches (at least 0 us) | 1.561 | 1.561 | 1.587 | schematic | met on the schematic |
| drawn weight N / D (the copy units' currents into avg_a and avg_b) against the unit counts 13/16, 7/12, 7/16 and 7/24, worst of the four rates; 1.25 % moves the balance by half a boost step at the least slope (2.54 % a step at 0.625 Gb/s) (at most 1.25 %) | 0.01 | 0 | 0.01 | schematic | met on the schematic |
| R1: steps of the 14 dB eye height against boost code that go the wrong way, worst of the four rates, link model (at most 0 steps) | 3 | 0 | 3 | schematic | missed on the schematic |
| R6: the eye at the code that the logic trains, as a share of the best code's eye, worst of the 12 cases and three PRBS31 seeds, link model (at least 85 %) | 98.3 | 92 | 92.1 | schematic | met on the schematic |
| DR8: share of 20 PRBS31 seeds whose boost search ends within one code of a balance code set at 8 (2 Gb/s, 14 dB) (at least 0.9 fraction) | 1 |  |  | configured | met |
| DR8: share of 20 PRBS31 seeds whose boost search ends within one code of a balance code set at 16 (2 Gb/s, 14 dB) (at least 0.9 fraction) | 1 |  |  | configured | met |
| DR8: share of 20 PRBS31 seeds whose boost search ends within one code of a balance code set at 24 (2 Gb/s, 14 dB) (at least 0.9 fraction) | 1 |  |  | configured | met |
| DR4: balance error after the trim search over a fixed-seed mismatch run at tt, worst of the four rates, in boost steps (a third of a step is the review's budget) (at most 0.33 steps) | 0.968 |  |  | schematic | missed on the schematic |
| R12: codes between the tuned gm code and the nearer end of 0 to 31, every sample of a fixed-seed mismatch run (at least 2 codes) | 11 | 5 | 4 | schematic | met on the schematic |
| R12: samples where the logic's search would end on a rail and raise tune_fail (at most 0) | 0 | 0 | 0 | schematic | met on the schematic |
| R12: mean and three sigma of the tuned gm code over the mismatch run, inside 1 to 30 (1 to 30 codes) | 6.76 to 20.8 | 16.3 to 28.7 | 0.0343 to 11.4 | schematic | missed on the schematic |
| R11: the detector's offset at zero input left by its calibration, over a fixed-seed mismatch run, in boost codes at each rate's least slope at the corner, worst of the four rates (at most 1 codes) | 0.173 | 0.517 | 0.188 | schematic | met on the schematic |
| R17: avg_a - avg_b against the comparator's trip point, calibrated at zero input and then under each rate's balance-level signal, less the nominal circuit's response, over a fixed-seed mismatch run, in boost codes at each rate's least slope at the corner, worst of the four rates (a third of a code is the review's budget for the detector's error) (at most 0.33 codes) | 0.7 | 0.547 | 1.057 | schematic | missed on the schematic |
| DR5: the balance code's shift against the mismatch-free run, the comparator's shift under signal (residual included) plus the filters' error in steps, over a fixed-seed mismatch run at ss_hot, worst of the four rates; the CTLE's own offset does not pass the detector's 1 MHz input high-pass (at most 1 codes) |  | 1.288 |  | schematic | missed on the schematic |
| R11: closed-loop runs at 2.0 and 0.625 Gb/s over 14 dB with the detector's largest raw offset of each sign from its mismatch run, that end within one code of the eye optimum (at least 4 cases) | 2 | 2 | 2 | schematic | missed on the schematic |
| DR5: worst residual threshold at either slicer's input after the trim search in cal mode, CTLE offset included (code 16, 2 Gb/s), held to the specification's 12 mV after trim (at most 12 mV) | 4.5 |  |  | schematic | met on the schematic |

Rows without a value in this run: none.

<!-- end of results table -->

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Icarus Verilog, Verilator,
Yosys, Magic and Tcl, Python 3 with the packages of requirements.txt (installed into `.venv` by `make setup`), and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed is on the pending list.

```
make setup && make test                      # the tests of the measurement, model and logic code
make lane CORNER=tt CHANNEL=ch24db           # the transistor lane at one corner, into build/lane/CHANNEL/RATE/CORNER
make adapt RATE=2.0 CHANNEL=ch14db           # the logic trained on the model, with its trace
```

A bench runs as many simulations side by side as `OMERA_WORKERS` says, and as many as the cores it may use
when that is unset. `.ci/run` sets it from its own cores, so that signoff's jobs times each bench's
workers stays within them (two jobs of one worker on two cores, four of two on eight). On a shared machine,
set it to the cores you were given, as in `OMERA_WORKERS=1 make balance`.

| Target | What it runs |
|---|---|
| `make test`, `make rtl-test`, `make lint` | pytest and cocotb tests; Verilator, Icarus and Yosys on the logic |
| `make lane`, `make ctle`, `make balance`, `make tune`, `make slicer` | one bench at `CORNER` (the lane at `RATE` over `CHANNEL`, ch14db unless given; `tune` is the logic's gm search on the detector) |
| `make layout` | the CTLE drawn by Magic, then DRC, LVS and extraction |
| `make model`, `make logic` | the model's twelve cases and the rail case at `CORNER`; the logic bench |
| `make flow` | the logic through ORFS on sky130hd (flow/run.sh) and its figures |
| `make logic-delays` | the flow, then omera/logic_delays.json: the routed logic's delays on the gm search's path at every Liberty corner, which the benches' co-simulation puts on tune and tune_out (scripts/logic_delays.py) |
| `make adapt` | training on the committed tt parameters, or at `CORNER` when it is given |
| `make params` | tests/cases/model_params_tt.json, characterised through signoff at tt |
| `make detector_cases` | the detector bench's least slopes, balance levels and nominal references at tt, ss_hot and ff_cold (tests/cases/detector_*.json), after `make params` |
| `make windows` | rtl/loop_windows.svh from linkmodel/spectrum.py |
| `make weights` | the blocks characterised at tt, ss_hot and ff_cold, then the balance weights beside the plain sinc^2 values and the published design's, the noiseless map and the windows (scripts/weights.py) |
| `make crossed` | every block's shortest bench at the crossed corners (doc/crossed_corners.md) |
| `make sign-trial` | the detector comparator's calibration in one transient at tt, its search in Icarus, over a sweep of injected offsets (design notes, the sign trial under the comparator's kick) |
| `make channel`, `make sources`, `make plots` | generated ladders, bench sources and plots |
| `make signoff` | the whole sign-off; `.ci/run` is what CI runs |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, and `rx_lane.spice`, which only wires them |
| `benches/` | ngspice decks and the command benches (lane, model, logic, balance, balance_weight, detector, tune, sign_trial, wordorder) |
| `benches/channel/` | the channel ladders, generated by `scripts/gen_channel.py` |
| `omera/` | channel definition, bench transmitter, characterisation, measurements, ngspice runner |
| `linkmodel/` | the link model: parameters, channel and CTLE per code, detector, slicers, closed loop, spectrum |
| `layout/` | the CTLE's drawing script (ctle.tcl), which places and wires the kit's generated devices |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `flow/` | the logic's ORFS configuration, SDC, run script and the gm search's path-delay report (tune_path_delays.tcl) |
| `tb/` | cocotb tests of each module and the Icarus reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, crossed corners, registers, plots |
| `tests/` | pytest tests; `tests/cases/` holds the inputs written for them, `tests/faults/` the planted bugs |
