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

## Results

The table is written by `scripts/results_table.py` from the sign-off tables of one clean-clone CI run, and
names that run and its commit. "Extracted" means the CTLE from its Magic drawing, with capacitance only,
and every other block as schematic. "Schematic" is a block as written in `spice/`, with junction areas and
estimated wire loads. "Model" is the bit-by-bit link model, whose parameters come from block simulations
at the same corner. A row that is not met is on signoff/pending with its reason and best figure, and the
sign-off run then ends SIGNOFF OPEN. doc/design_notes.md holds the design, every run behind the figures
there, and the history of the runs before this table.

<!-- results table: written by scripts/results_table.py; do not edit by hand -->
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
| `make lane`, `make ctle`, `make balance`, `make slicer` | one bench at `CORNER` (the lane at `RATE` over `CHANNEL`, ch14db unless given) |
| `make layout` | the CTLE drawn by Magic, then DRC, LVS and extraction |
| `make model`, `make logic` | the model's twelve cases and the rail case at `CORNER`; the logic bench |
| `make flow` | the logic through ORFS on sky130hd (flow/run.sh) and its figures |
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
| `benches/` | ngspice decks and the command benches (lane, model, logic, balance, balance_weight, detector, sign_trial, wordorder) |
| `benches/channel/` | the channel ladders, generated by `scripts/gen_channel.py` |
| `omera/` | channel definition, bench transmitter, characterisation, measurements, ngspice runner |
| `linkmodel/` | the link model: parameters, channel and CTLE per code, detector, slicers, closed loop, spectrum |
| `layout/` | the CTLE's drawing script (ctle.tcl), which places and wires the kit's generated devices |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `flow/` | the logic's ORFS configuration, SDC and run script |
| `tb/` | cocotb tests of each module and the Icarus reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, crossed corners, registers, plots |
| `tests/` | pytest tests; `tests/cases/` holds the inputs written for them, `tests/faults/` the planted bugs |
