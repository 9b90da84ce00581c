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

 control logic (rtl/, clk_word): deser 1:2 -> prbs_check; tune -> g[4:0]; offset_cal -> slicer
 trims; detector_cal -> detector trim; boost_loop -> b[4:0]; sequencer; regs (doc/registers.md)
```

## Results

The CTLE is drawn in Magic by one script (layout/ctle.tcl), which places the kit's generated devices row by
row and wires them on the tracks, spines and metal5 straps that it lists for each row. The drawing is clean
in DRC (the kit's KLayout deck and Magic's full rules) and LVS. Every bench that uses it simulates its
capacitance-only extraction: "extracted" below means that CTLE with every other block as schematic. "Schematic" is a block as written in
`spice/`, with junction areas and estimated wire loads. "Model" is the bit-by-bit link model with its
parameters from block simulations at the same corner, the extracted CTLE among them. "Lane" is the whole
transistor lane carrying PRBS7 at 2 Gb/s from the bench transmitter through the 14 dB channel to the
demultiplexer outputs, with the boost code, trims, detector gm code and sampling phase that the control
logic found on the model at that corner.

Each figure names its run. Runs G are `signoff sim signoff/omera.toml BENCH --corner CORNER` on commit
a399bc7, whose CTLE has its input switch's pfets in an n-well tied to vcm. Runs C are the same on 0373376
or on f180aa4, whose CTLE had that switch's pfets in the vdd n-well. Runs B are `.ci/run` on a clean clone of commit b85dd0a, before
the CTLE was drawn, for the blocks and benches that the drawing does not touch.
Runs E are `.ci/run` on a clean clone of commit 6ffdc00 (empty HOME, eight cores), with the balance weights
from the plain sinc^2 spectrum and the squarers at twice their first tail current. Runs F, the same on
41e2e95 on six and on two cores, gave the same figures in every row below that runs E made. Runs H are
`.ci/run` on a clean clone of d7f8c02 (empty HOME, six cores), on the CTLE of runs G. Runs T are `signoff sim`
on c58900c, the detector's five-bit gm trim, with 10 mismatch samples a corner for the tuning rows. Runs K are
`signoff sim` of the detector_offset bench with 10 mismatch samples a corner, of the model bench at tt and of
cal_mismatch at ss_hot, on the four-bit trim (b2cffcf and b435cbd, which give the same figures).
Runs C1 are `signoff sim` of detector_offset with 10 mismatch samples a corner on b87148a, the detector's
coarse and fine comparator trim. Runs T5 are `signoff sim` of the model bench at tt on de9cde6, the same trim
with the logic's detector_cal. Runs N are the two-core `.ci/run` of 2079541 on a clean clone (taskset, empty HOME), which failed in the
balance bench's model part alone, for the detector's rows it made. Runs M1 and M2 are the model bench at ss_hot and ff_cold on d0f893c and 2079541, whose model and circuits are the same.

| Row (limit) | tt | ss_hot | ff_cold | From | Bench, run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s over 14 dB (0) | 0 | 0 | 0 | extracted | lane, H |
| Bits compared (at least 254) | 264 | 264 | 264 | extracted | lane, H |
| Slicer-input eye height, mVppd (at least 60 at ss_hot) | 576 | 532 | 516 | extracted | lane, H |
| Slicer-input eye width, UI (at least 0.40 at ss_hot) | 0.80 | 0.77 | 0.82 | extracted | lane, H |
| Energy, pJ/bit (at most 20 at tt; stretch 12) | 4.80 | 4.59 | 5.15 | extracted | lane, H |
| Model eye against the transistor eye, % (at most 20) | 7.1 | 8.2 | 5.5 | model and extracted | lane, H |
| Boost code and detector gm code trained on the model (no limit) | 14, 6 | 12, 12 | 17, 2 | model | lane, H |
| CTLE boost at 1 GHz, top code, dB (at least 13 at ss_hot) | 15.2 | 15.5 | 14.6 | extracted | ctle, G |
| CTLE code-0 boost, dB (at most 1) | -3.02 | -2.39 | -3.08 | extracted | ctle, G |
| CTLE steps that fail to raise the boost, any rate (0) | 0 | 0 | 0 | extracted | ctle, G |
| CTLE DC gain spread over the codes, dB (no limit) | 7.6 | 7.5 | 7.5 | extracted | ctle, G |
| CTLE output in cal mode, PRBS on the pads, mVpp (at most 1) | 0.53 | 0.32 | 0.39 | extracted | ctle_cal, G |
| Pin capacitance at 1 GHz, fF (180 to 230) | 210.9 | 225.1 | 194.6 | extracted | frontend, G |
| Differential termination, ohm (80 to 120) | 98.7 | 116.6 | 83.3 | extracted | frontend, G |
| Slicer offset after trim, worst of 20 samples, mV (at most 12) | 3.8 | 4.6 | 4.4 | schematic | slicer_trim, B |
| Slicer resolution, 15 mV beyond offset, ps (at most 400 at ss_hot) |  | 224 |  | schematic | slicer, B |
| Calibration residual at the slicer inputs, worst of 16 samples, mV (at most 12) | 3.5 |  |  | schematic CTLE | cal_mismatch, B |
| Channel loss at 1 GHz, dB (14.0 to 14.3) | 14.15 |  |  | schematic | channel, B |
| Bias unit current after a slow ramp, uA (at least 10) | 21.3 | 21.3 | 22.1 | schematic | bias, B |
| Clock path delay, source to slicer clock pin, ps (at most 200) | 110.6 | 141.7 | 87.6 | schematic | clkpath, B |
| Clock path skew, ps (at most 10) | 0.67 | 1.25 | 0.45 | schematic | clkpath, B |
| Word-order errors, four rates (0) | 0 | 0 | 0 | schematic | wordorder, B |
| Demultiplexer setup, worst of four rates, ps (at least 250) | 481 | 391 | 548 | schematic | wordorder, B |
| Demultiplexer hold, worst of four rates, ps (at least 300) | 402 | 478 | 363 | schematic | wordorder, B |
| Detector f1 error after tuning, % (at most 5) | 0.12 | 0.59 | 0.35 | schematic | balance, T |
| Detector worst f2 error after tuning, % (at most 5) | 0.92 | 2.70 | 1.61 | schematic | balance, T |
| Fraction of 40 detector decisions asking for more at code 0 (at least 0.5) | 1.00 |  |  | extracted CTLE | balance, E |
| Fraction of 40 detector decisions asking for more at code 31 (at most 0.5) | 0.00 |  |  | extracted CTLE | balance, E |
| DR4 residual balance error, worst of 10 samples, steps (at most 0.33) | 2.47 † | | | schematic | detector_residual, N |
| Detector gm code's margin to the nearer rail, least of 10 samples, codes (at least 2) | 9 | 5 | 2 | schematic | detector_residual, N |
| Samples whose tuning would raise tune_fail, of 10 (0) | 0 | 0 | 0 | schematic | detector_residual, N |
| Detector gm code, mean - 3 sigma and mean + 3 sigma over 10 samples (within 1 to 30) | 4.4, 23.0 | 14.9, 30.1 † | -1.5 †, 12.7 | schematic | detector_residual, N |
| Detector offset left by its coarse and fine calibration, worst of 10 samples, codes at the least slope (at most 1) | 0.21 (N, C1) | 0.17 ‡ | 0.23 ‡ | schematic | detector_offset, N and C1 |
| Closed-loop cases with the largest measured detector offsets within one code of the optimum, of 4 (4) | 2 † | 2 † | 2 † | model | model, T5, M1 and M2 |
| The same cases within one code of the case trained with no offset, no flag, of 4 (no limit) | 4 | 3 | 4 | model | model, T5, M1 and M2 |
| Adaptation settling, worst of 12 cases, us (at most 100) | never (110) † | never (110) † | never (110) † | model | model, H |
| Cases settled within one step of eye-optimal, of 12 (12) | 10 † | 10 † | 8 † | model | model, H |
| 24 dB rails with its flag (1) | 0 † | 0 † | 0 † | model | model, H |
| Error-rate estimate at 2 Gb/s over 14 dB, log10 (stretch: at most -12) | -1518 | -1042 | -1367 | model | model, H |
| 14 dB eye steps against code that go the wrong way (0) | 3 † | 0 | 3 † | model | model, H |
| Eye at the trained code, share of the best, worst of 12 cases, % (at least 85) | 98.3 | 95.2 | 92.1 | model | model, H |

† Not met, and listed in signoff/pending with its reason. ‡ Printed by the run outside the row, which holds at
tt only, in codes at the typical corner's least slopes.

Drawing the CTLE changed the figures before it. The code-0 boost first came out at 3.9 dB on the extracted
block, from the capacitance on the degeneration source nodes, and the degeneration now starts at 0.61 kohm.
Its DC gain then falls 7.5 dB over the codes, so the absolute eye peaks at low codes and the detector's
balance codes sit well above it. The pins rose to 239 to 252 fF with the CTLE's input wiring, and the pad
estimate is now a metal5-only pad. The input pass gates, off in cal mode, coupled about 5.5 fF each from
pin to gate and let 51 to 59 mVpp through in cal mode; each is now split in two with a shunt to vcm
between the halves, which meets the 1 mV at the three corners but costs 3.4 to 3.9 dB of boost at the top
code (19.0 / 18.1 dB before at ss_hot / ff_cold) and lowers the lane's eye from 576 / 550 / 487 mVppd to
489 / 481 / 398 at tt / ss_hot / ff_cold. At the crossed corners that switch left the pins at 174 and
233 fF, the boost at 11.3 dB and the cal-mode output at 1.23 mVpp at slow and cold, because its pfets sat
in the vdd n-well and at ss, 1.71 V, -40 C their body bias left 0.13 V of overdrive. The switch's pfets
now sit in a row of their own whose n-well is tied to vcm, and the pass gates are narrower. That puts the
pins at 182.9 to 228.3 fF and the cal-mode output at 0.62 mVpp or less over the seven corners, and the
boost at 13.1 dB at slow and cold. The boost at ss, 1.71 V, 125 C with low passives, 12.8 dB, stays on
the pending list (doc/crossed_corners.md).
doc/design_notes.md gives each failure with its cause and fix, and doc/design_review.rst the findings L1
to L4.

| CTLE layout (signoff run signoff/ctle.toml, SIGNOFF PASS, on a399bc7) | Figure |
|---|---|
| Script | layout/ctle.tcl, 892 lines |
| Size | 184.9 x 729.1 um, 134,839 um2 |
| Devices matched in LVS | 286 |
| Extracted wiring capacitance | 5,973 fF |
| Boost at 1 GHz, top code, ss_hot (at least 13 dB) | 15.5 dB |

![CTLE layout](doc/ctle_layout.png)

The logic bench runs once, in Icarus on the link model with the tt parameters of
tests/cases/model_params_tt.json (generated by `make params` on the extracted CTLE):

| Row (limit) | Figure | From |
|---|---|---|
| Logic bench checks that fail (0) | 1 † | model and RTL |
| Outputs unknown after reset in the Icarus reset test (0) | 0 | RTL |
| Calibration that cannot succeed raises cal_fail (1) | 1 | model and RTL |
| DR8 search, seeds settling within one code of balance 8, 16 and 24 (at least 0.9 each) | 1.00, 1.00, 1.00 | model and RTL |

The one logic check that fails is the code check of bring-up at 0.625 Gb/s over 14 dB, which trains code 8
against an eye-optimal 13, where the detector's balance and the eye optimum part (DR3). The logic figures are from
runs H, with the parameters that `make params` wrote on a399bc7.

The control logic is taken through ORFS on sky130hd by `flow/run.sh`, from the same SystemVerilog, and timed
after the route at the cell library's slow and fast corners (ss, 100 C, 1.60 V and ff, -40 C, 1.95 V) with a
5 % derate, one corner a session:

| Row (limit) | Slow | Fast |
|---|---|---|
| Worst setup slack (at least 0 ns) | 0.23 ns | 2.71 ns |
| Worst hold slack (at least 0 ns) | 0.34 ns | 0.15 ns |
| Detailed-route violations (0) | 0 | |
| Antenna violations (0) | 0 | |
| Cells with logic | 3,596 | |
| Area, with tap cells | 34,109 um2 | |
| Power at the flow's default activity | 2.35 mW | 3.45 mW |

Those figures are from the flow bench in the clean-clone `.ci/run` of 41e2e95 on six cores (runs F), which
took 525 s of CPU on one thread. The core has a 3 um margin, so that no IO pin sits against the via pads of
a power strap at the core's edge, and the cells are padded by a site in detailed placement. The first route
is clean after its fifth pass, and the second, which follows the antenna repair, after its fourth
(doc/design_notes.md, control logic through the flow). The lane's energy row
(4.80 pJ/bit at tt) counts the transistor lane alone, and the logic's power above, at the flow's default
activity, is not in it. The picture shows the metals of that route (doc/logic_layout.png, drawn by
scripts/plot_layout.py from the run's 6_final.gds).

![logic layout](doc/logic_layout.png)

The eye below is from the tt lane of runs B (doc/eye_tt.png, drawn by scripts/plot_eye.py), and the
training trace from the training run of `make plots` (scripts/adapt.py at 2 Gb/s over 14 dB on the
committed tt parameters of e8d7ba3; doc/training_trace.png, drawn by scripts/plot_training.py).

![tt eye](doc/eye_tt.png)

![training trace](doc/training_trace.png)

The detector's weight per rate now comes from the plain sinc^2 spectrum of random NRZ through the tuned
filters, as in the published design, and is drawn as unit counts 13/16, 7/12, 7/16 and 7/24 in the balance
cell (c = 7.41, 5.32, 3.99 and 2.66 at 2.0, 1.5, 1.0 and 0.625 Gb/s, against 7.77, 5.92, 4.08 and 2.70 for
the plain spectrum through the designed filters). The published design's Table 1, recomputed, gives 7.94,
6.24, 4.44 and 2.81 at its own rates and f1 of 30 MHz. `make weights` prints the derivation, the noiseless
map and the windows. On the model the loop lands within one code of the eye-optimal code in 10, 9 and 8 of
the 12 cases at tt, ss_hot and ff_cold, and the eye at the trained code is at least 98.2, 95.8 and 91.5 %
of the best (runs E). The
adaptation rows are still not met. The one-code decision windows carry 1.3 to 2.5 sigma within the 100 us,
and at 1.0 and 0.625 Gb/s the eye is flat within 3 % over several codes, so the balance and the eye optimum
part there. The 24 dB channel's own eye optimum lies inside the boost range (codes 24, 21, 17 and 18 at
tt), so a loop that lands on the eye optimum does not rail there. doc/design_review.rst (DR2, DR3, R6 and
RV1 to RV3) and the design notes give the analysis.

The lane bench characterises the blocks at its corner (the CTLE at the lane's own rate), trains the
control logic on the link model from reset (PRBS31 from the all-ones state), and runs the transient as one
segment: 40 settling bits, then 264 compared, 334 bits simulated. The slicer input stays within 3 mV of its
level one PRBS7 period later from bit 44, so the settling bits are not cut further.

## CI time

`.ci/run` prints, at its end, its own wall time and CPU minutes (user and system time of every process it
started), each configuration's wall time and CPU minutes, and a table of CPU by bench and corner
(scripts/ci_cpu.py). It runs at most four simulations at a time, since a lane deck ran 1.3 times as slowly
with eight runs beside it as with three. Where the CPU went, measured at tt one bench at a time with
`signoff sim signoff/omera.toml BENCH --corner tt` on the commits named, on the eight-core machine shared
with other runs (so the figures compare run against run, not with an idle machine):

| Bench at tt | Before (e817a37), CPU s | After, CPU s | What changed |
|---|---|---|---|
| lane | 3,002 (474 bits) | 1,296 (334 bits) | one segment, the lane's own rate characterised, KLU for the CTLE's AC, device bypass, faster closed loop |
| balance, decision at code 0 and 31 | 5,170 | 3,540 | 30 ps maximum step |
| model | 1,353 | 1,110 | KLU for the CTLE's AC; the closed loop's cut came after |
| ctle | 274 | 204 | KLU |
| logic fault (DR8 at balance 16) | whole logic bench | 347 | DR8 searches as benches of their own |
| closed loop, 2 Gb/s over 14 dB, 110 us | 15.9 | 6.7 | cocotb's assertion rewriting and OpenBLAS threads off, kernels kept |
| flow | none | 1,740 | new: the logic through ORFS on one thread, 1,274 s of it detailed routing |
| slicer_trim, a sample | 20 | 20 | unchanged |

Each cut's effect on the figures is in doc/design_notes.md (CI within two cores).

Two clean-clone runs of `.ci/run` on 392644d, with an empty HOME and side by side on this eight-core
machine, give the figures below. Both ended green, with signoff/omera.toml SIGNOFF OPEN (every failure on the
pending list) and signoff/ctle.toml SIGNOFF PASS.

| Cores | Wall time | CPU-minutes | Costliest benches, CPU-minutes |
|---|---|---|---|
| six (`taskset -c 2-7`) | 1,963 s | 148.6 | lane 36.6, balance decision 27.0, model 15.8, flow 15.6 |
| two (`taskset -c 0,1`) | 4,347 s (72 minutes) | 143.4 | lane 38.7, balance decision 23.8, flow 22.2, model 18.4 |

On two cores signoff/omera.toml took 4,283 s and signoff/ctle.toml 204 s. The project's CI machine ran the same commit green in 1,862 s; its CPU-minutes are not on record, since CI keeps the output of failed runs only. On
a189c21, whose benches are the same as 9bd41c1's, that machine printed 269.3 CPU-minutes in 3,600 s, against
152.6 here. The lane's 10 ps maximum step binds on 95 % of its time points, and no solver option tried held
its eye (doc/design_notes.md, CI within two cores).

The work since pushed the run over the budget, and two cuts brought it back on six cores. The clean-clone
run of 6ffdc00 (runs E) on all eight cores took 3,124 s wall and 186.1 CPU-minutes, its flow held by four
metal 3 spacing violations for 18 routing passes. The flow now keeps its pins clear of the edge strap's via
pads (525 against 1,686 CPU s), and the closed loop queues its periods in a testbench top and takes its
clock from cocotb's GPI clock (30 to 48 % less CPU a case, with the result files of 41 cases equal to the
last bit). Two clean-clone runs of 41e2e95 (runs F), with an empty HOME and side by side on this machine,
both ended green with signoff/omera.toml SIGNOFF OPEN (40 of 47 spec items, every failure on the pending
list, faults 3 of 3 caught) and signoff/ctle.toml SIGNOFF PASS, and wrote the same 185 figures to their
spec tables:

| Cores | Wall time | CPU-minutes | Costliest benches, CPU-minutes |
|---|---|---|---|
| six (`taskset -c 2-7`) | 1,943 s (32 minutes) | 129.0 | lane 30.6, balance 17.4, model under the weight fault 13.4, model 12.1, calibration mismatch 10.3 ‡, flow 8.8 |
| two (`taskset -c 0,1`) | 4,828 s (80 minutes) | 158.2 | lane 34.6, balance 24.3, model under the weight fault 15.7, model 15.1, calibration mismatch 14.6 ‡, flow 10.0 |

‡ The decks' one-thread wall time, which overstates their CPU where more processes than cores ran. The flow's
figures are the CPU time that benches/flow.py prints (525 and 599 s).

A third clean-clone run, of 7e1ec9d (the same benches, with only this README, the pending list, the design notes
and the routed picture changed), alone on all eight cores, ended the same way with the same 185 figures, in
2,109 s wall and 144.1 CPU-minutes: lane 39.8, balance 20.1, model under the weight fault 13.4, model 11.8,
flow 9.3.

Two clean-clone runs of d7f8c02 (runs H), with the CTLE drawn by one script and its switch's pfets in the
vcm n-well, ran side by side on this machine with an empty HOME. Both ended green, with signoff/omera.toml
SIGNOFF OPEN (40 of 47 spec items, every failure on the pending list, faults 3 of 3 caught) and
signoff/ctle.toml SIGNOFF PASS:

| Cores | Wall time | CPU-minutes | Costliest benches, CPU-minutes (six cores) |
|---|---|---|---|
| six (`taskset -c 2-7`) | 1,800 s (30 minutes) | 118.1 | lane 28.4, model under the weight fault 14.0, balance 13.8, model 12.1, flow 9.0 |
| two (`taskset -c 0,1`) | 4,122 s (69 minutes) | 134.9 | |

On two cores signoff/omera.toml took 4,759 s and signoff/ctle.toml 205 s. The same benches cost 23 % more
CPU there, and the cause is this machine rather than the run. The balance bench at tt, the same work each
time, took 848 CPU s on two cores beside other runs, 1,010 in the six-core run, 1,417 in the two-core run
and 1,642 alone on the two idle cores of that run an hour later, and one fixed Python loop took 2.5 to
4.7 s on one core from minute to minute. The two-core run stays well inside CI's 120 minutes, but a budget
of 150 CPU-minutes needs the benches about a quarter below it to hold on such a machine, so it stays on the
pending list (ci_cpu_budget).

A clean-clone run of 873329b on six cores (`taskset -c 2-7`), with the five-bit gm trim and the detector's
offset and tuning mismatch runs, failed in the CTLE benches, whose decks still wired the detector's old port
list. It took 2,491 s wall and 169.7 CPU-minutes: lane 45.0, balance 24.1, model 16.1, model under the
weight fault 14.2, wordorder 12.7, detector_residual 12.6 (30 samples), cal_mismatch 10.6, detector_offset 6.7.
The two-core run beside it was stopped, so the two-core time of this work is not measured, and at that CPU it
would be near 90 minutes. Runs I are the clean-clone run of 7d19fdf, with the decks fixed, on all eight
cores with an empty HOME. It ended rc 0 in 2,368 s wall and 159.0 CPU-minutes, with 493 tests passed,
signoff/omera.toml SIGNOFF OPEN (43 of 52 spec items, every failure on the pending list, faults 3 of 3 caught) and
signoff/ctle.toml SIGNOFF PASS.

Runs P are the clean-clone `.ci/run` of 215fac2, the detector's coarse and fine comparator trim, on two cores
(`taskset` to two cores, empty HOME). It ended rc 0 in 4,785 s wall (80 minutes) and 155.8 CPU-minutes, with
544 tests passed, signoff/omera.toml SIGNOFF OPEN (44 of 52 spec items, every failure on the pending list,
faults 3 of 3 caught) and signoff/ctle.toml SIGNOFF PASS. Its costliest benches were the lane 33.2, balance
18.9, model 14.8, detector_residual 13.8, flow 13.6 and the model under the weight fault 13.6 CPU-minutes.
Runs N, the same on 2079541, took 4,809 s and 156.8 CPU-minutes and failed in the balance bench's model part
alone, whose detector still took the four-bit trim's arguments.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Icarus Verilog, Verilator,
Yosys, Magic and Tcl, Python 3 with the packages of requirements.txt (installed into `.venv` by `make setup`), and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed is on the pending list.

```
make setup && make test                      # the tests of the measurement, model and logic code
make lane CORNER=tt CHANNEL=ch24db           # the transistor lane at one corner, into build/lane/CHANNEL
make adapt RATE=2.0 CHANNEL=ch14db           # the logic trained on the model, with its trace
```

| Target | What it runs |
|---|---|
| `make test`, `make rtl-test`, `make lint` | pytest and cocotb tests; Verilator, Icarus and Yosys on the logic |
| `make lane`, `make ctle`, `make balance`, `make slicer` | one bench at `CORNER` (the lane at `RATE` over `CHANNEL`, ch14db unless given) |
| `make layout` | the CTLE drawn by Magic, then DRC, LVS and extraction |
| `make model`, `make logic` | the model's twelve cases and the rail case at `CORNER`; the logic bench |
| `make flow` | the logic through ORFS on sky130hd (flow/run.sh) and its figures |
| `make adapt` | training on the committed tt parameters, or at `CORNER` when it is given |
| `make params` | tests/cases/model_params_tt.json, characterised through signoff at tt |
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
| `benches/` | ngspice decks and the command benches (lane, model, logic, balance, wordorder) |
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
