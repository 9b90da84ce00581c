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
                                         |  to vcm      b[4:0], r[1:0], cal              (clk_div, g[3:0], trim)
 bench ck0/90/180/270 -- clkbuf -- slicer and capture clocks;  clkdiv: /4 of ck270 -- ld_e, ld_o, clk_div
 bias (constant gm, start-up) -- every analog block

 control logic (rtl/, clk_word): deser 1:2 -> prbs_check; tune -> g[3:0]; offset_cal -> slicer and
 detector trims; boost_loop -> b[4:0]; sequencer; regs (doc/registers.md)
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit b85dd0a, the run that CI makes
(`signoff run signoff/omera.toml`, SIGNOFF OPEN, every failure on the pending list). "Schematic" is
every block as drawn in `spice/`, with junction areas and estimated wire loads. No block in this tree is
laid out yet, and the specification asks for the PRBS, eye and boost rows on the extracted CTLE. "Model"
is the bit-by-bit link model with its parameters from block simulations at the same corner. "Lane" is the
whole transistor lane carrying PRBS7 at 2 Gb/s from the bench transmitter through the 14 dB channel to the
demultiplexer outputs, with the boost code, trims, detector gm code and sampling phase that the control
logic found on the model at that corner.

| Row (limit) | tt | ss_hot | ff_cold | From | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s over 14 dB (0) | 0 | 0 | 0 | schematic | lane |
| Bits compared (at least 254) | 264 | 264 | 264 | schematic | lane |
| Slicer-input eye height, mVppd (at least 60 at ss_hot) | 456 | 441 | 395 | schematic | lane |
| Slicer-input eye width, UI (at least 0.40 at ss_hot) | 0.81 | 0.80 | 0.83 | schematic | lane |
| Energy, pJ/bit (at most 20 at tt; stretch 12) | 4.76 | 4.61 | 4.99 | schematic | lane |
| Model eye against the transistor eye, % (at most 20) | 9.8 | 7.7 | 9.3 | model and schematic | lane |
| Boost code and detector gm code trained on the model (no limit) | 20, 6 | 16, 12 | 25, 2 | model | lane |
| CTLE boost at 1 GHz, top code, dB (at least 13 at ss_hot) | 18.8 | 19.7 | 17.3 | schematic | ctle |
| CTLE code-0 boost, dB (at most 1) | -0.94 | -0.71 | -0.86 | schematic | ctle |
| CTLE steps that fail to raise the boost, any rate (0) | 0 | 0 | 0 | schematic | ctle |
| CTLE output in cal mode, PRBS on the pads, mVpp (at most 1) | 0.013 | 0.057 | 0.008 | schematic | ctle_cal |
| Slicer offset after trim, worst of 20 samples, mV (at most 12) | 3.8 | 4.6 | 4.4 | schematic | slicer_trim |
| Slicer resolution, 15 mV beyond offset, ps (at most 400 at ss_hot) |  | 224 |  | schematic | slicer |
| Calibration residual at the slicer inputs, worst of 16 samples, mV (at most 12) | 3.5 |  |  | schematic | cal_mismatch |
| Pin capacitance at 1 GHz, fF (180 to 230) | 205 | 219 | 192 | schematic | frontend |
| Differential termination, ohm (80 to 120) | 98.7 | 116.6 | 83.3 | schematic | frontend |
| Channel loss at 1 GHz, dB (14.0 to 14.3) | 14.15 |  |  | schematic | channel |
| Bias unit current after a slow ramp, uA (at least 10) | 21.3 | 21.3 | 22.1 | schematic | bias |
| Clock path delay, source to slicer clock pin, ps (at most 200) | 110.6 | 141.7 | 87.6 | schematic | clkpath |
| Clock path skew, ps (at most 10) | 0.67 | 1.25 | 0.45 | schematic | clkpath |
| Word-order errors, four rates (0) | 0 | 0 | 0 | schematic | wordorder |
| Demultiplexer setup, worst of four rates, ps (at least 250) | 481 | 391 | 548 | schematic | wordorder |
| Demultiplexer hold, worst of four rates, ps (at least 300) | 402 | 478 | 363 | schematic | wordorder |
| Detector f1 error after tuning, % (at most 5) | 0.16 | 1.01 | 4.08 | schematic | balance |
| Detector worst f2 error after tuning, % (at most 5) | 0.18 | 2.84 | 5.65 | schematic | balance |
| Detector decisions asking for more at code 0 (at least 0.5) | 1.00 |  |  | schematic | balance |
| Detector decisions asking for more at code 31 (at most 0.5) | 0.00 |  |  | schematic | balance |
| DR4 residual balance error, worst of 10 samples, steps (at most 0.33) | 11.8 (9 of 10 measured) | | | schematic | detector_residual |
| Adaptation settling, worst of 12 cases, us (at most 100) | never (110) * | never (110) | never (110) | model | model |
| Cases settled within one step of eye-optimal, of 12 (12) | 1 * | 4 | 0 | model | model |
| 24 dB rails with its flag (1) | 0 * | 0 | 1 | model | model |
| Error-rate estimate at 2 Gb/s over 14 dB, log10 (stretch: at most -12) | -943 * | -974 | -850 | model | model |
| 14 dB eye steps against code that go the wrong way (0) | 1 * | 2 | 0 | model | model |

\* The model bench's tt run in that CI run was stopped by the machine's memory limit while it characterised
the CTLE (one ngspice holding every AC plot of its 128 analyses, 2.4 GB). The tt model figures are from
`signoff sim signoff/omera.toml model --corner tt` on commit 446ce48, whose circuits and model are those of
b85dd0a, and the same figures came from a whole-spec run of the same tree. The sweep now frees each plot
after reading it, and gives the same parameters at 0.7 GB.

The logic bench runs once, in Icarus on the link model with the tt parameters of
tests/cases/model_params_tt.json:

| Row (limit) | Figure | From |
|---|---|---|
| Logic bench checks that fail (0) | 7 | model and RTL |
| Outputs unknown after reset in the Icarus reset test (0) | 0 | RTL |
| Calibration that cannot succeed raises cal_fail (1) | 1 | model and RTL |
| DR8 search, seeds settling within one code of balance 8, 16 and 24 (at least 0.9 each) | 1.00, 1.00, 1.00 | model and RTL |

The seven logic checks that fail are the code checks of bring-up at 2.0, 1.0 and 0.625 Gb/s over 14 dB and
of the four rate changes over 4 dB (DR6). Each ends within a code of where the detector balances, which is
more than one code from the eye-optimal code there (DR3).

The eye below is from the tt lane of the same CI run (doc/eye_tt.png, drawn by scripts/plot_eye.py), and the
training trace from the training run of `make plots` (scripts/adapt.py at 2 Gb/s over 14 dB on the committed
tt parameters; doc/training_trace.png, drawn by scripts/plot_training.py).

![tt eye](doc/eye_tt.png)

![training trace](doc/training_trace.png)

The adaptation rows are not met, and signoff/pending gives each open row with its reason. On the model the
loop settles where the detector balances, and the detector's noiseless balance code lies more than one
code from the eye-optimal code in most of the twelve cases (9, 5 and 11 of 12 at tt, ss_hot and ff_cold).
The eye is flat near its peak, so the eye at the balance code is within 7 % of the best in every case, but
the specification asks for the code itself. The design review (doc/design_review.rst, DR2 and DR3) and the
design notes give the attempts made so far.

The lane bench characterises the blocks at its corner, trains the control logic on the link model from
reset (PRBS31 from the all-ones state), and runs the transient as three segments side by side, each with 40
settling bits before its compared window. The transient costs 3.8 CPU seconds a bit simulated at tt (5.3 at
ss_hot; 471 bits simulated for 264 compared; characterisation and training excluded), and CI took 88
minutes on 8 cores for commit b85dd0a, above its 30-minute aim.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Icarus Verilog, Verilator and
Yosys, Python 3 with the packages of requirements.txt (installed into `.venv` by `make setup`), and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed is on the pending list.

```
make setup && make test                      # the tests of the measurement, model and logic code
make lane CORNER=tt RATE=2.0                 # the transistor lane at one corner
make adapt RATE=2.0 CHANNEL=ch14db           # the logic trained on the model, with its trace
```

| Target | What it runs |
|---|---|
| `make test`, `make rtl-test`, `make lint` | pytest and cocotb tests; Verilator, Icarus and Yosys on the logic |
| `make lane`, `make ctle`, `make balance`, `make slicer` | one bench at `CORNER` |
| `make model`, `make logic` | the model's twelve cases and the rail case at `CORNER`; the logic bench |
| `make adapt` | training on the committed tt parameters, or at `CORNER` when it is given |
| `make params` | tests/cases/model_params_tt.json, characterised through signoff at tt |
| `make windows` | rtl/loop_windows.svh from linkmodel/spectrum.py |
| `make crossed` | every block's shortest bench at the crossed corners (doc/crossed_corners.md) |
| `make channel`, `make sources`, `make plots` | generated ladders, bench sources and plots |
| `make signoff` | the whole sign-off; `.ci/run` is what CI runs |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, and `rx_lane.spice`, which only wires them |
| `benches/` | ngspice decks and the command benches (lane, model, logic, balance, wordorder) |
| `benches/channel/` | the channel ladders, generated by `scripts/gen_channel.py` |
| `omera/` | channel definition, bench transmitter, characterisation, measurements, ngspice runner |
| `linkmodel/` | the link model: parameters, channel and CTLE per code, detector, slicers, closed loop, spectrum |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `tb/` | cocotb tests of each module and the Icarus reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, crossed corners, registers, plots |
| `tests/` | pytest tests; `tests/cases/` holds the inputs written for them, `tests/faults/` the planted bugs |
