# OMERA receive lane

OMERA is the receive half of a multi-rate host-link PHY: a differential NRZ receiver on SKY130 at 1.8 V,
running at 2.0, 1.5, 1.0 and 0.625 Gb/s over a 100 ohm board channel. A two-stage continuous-time equaliser
(CTLE) with a 5-bit boost code opens the eye, and a spectrum-balance detector compares the power below two
cutoffs of the equalised signal to tell the boost loop whether to raise or lower the code. Two half-rate
StrongARM slicers with offset trim sample on quadrature clocks, and two transistor 1:4 demultiplexers hand
eight 250 Mb/s streams to the control logic. Every block of the data path is hand-written transistor-level
SPICE on the SKY130 kit.

```
 bench TX -- pad 200f -- channel 14 dB --+-- frontend -- ctle ---+-- slicer even (ck0)   -- demux 1:4 (ck270) --> 4
 PRBS7/31, 800 mVppd                     |  pads, ESD,  two      +-- slicer odd (ck180)  -- demux 1:4 (ck90)  --> 4
 50 ohm a leg, 40 ps                     |  2 x 50 ohm  stages,  +-- balance detector ----------------------> bal_out
                                         |  to vcm      b[4:0], r[1:0], cal              (clk_div, g[3:0], trim)
 bench ck0/90/180/270 -- clkbuf -- slicer and capture clocks;  clkdiv: /4 of ck270 -- ld_e, ld_o, clk_div
 bias (constant gm, start-up) -- every analog block
```

## Results

Every figure is from the schematic. The block rows are from `signoff run signoff/omera.toml` on commit
19987d0, the run that CI makes. The lane rows are from `signoff sim signoff/omera.toml lane --corner
tt,ss_hot,ff_cold` on the same commit, with the bench's time limit raised because the machine was shared.
"Lane" is the whole transistor lane carrying PRBS7 at 2 Gb/s from the bench transmitter through the 14 dB
channel to the demultiplexer outputs.

| Row (limit) | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, 14 dB (0) | 0 | 0 | 0 | lane |
| Bits compared (at least 254) | 256 | 256 | 256 | lane |
| Slicer-input eye height, mVppd (at least 60 at ss_hot) | 373 | 363 | 319 | lane |
| Slicer-input eye width, UI (at least 0.40 at ss_hot) | 0.78 | 0.79 | 0.79 | lane |
| Energy, pJ/bit (at most 20 at tt; stretch 12) | 4.65 | 4.50 | 4.88 | lane |
| CTLE boost at 1 GHz, top code, dB (at least 13 at ss_hot) | 18.9 | 20.1 | 16.9 | ctle |
| Slicer offset after trim, worst of 20 samples, mV (at most 12) | 3.8 | 4.6 | 4.4 | slicer_trim |
| Slicer resolution, 15 mV beyond offset, ps (at most 400 at ss_hot) | | 224 | | slicer |
| Pin capacitance at 1 GHz, fF (180 to 230) | 205 | 218 | 192 | frontend |
| Channel loss at 1 GHz, dB (14.0 to 14.3) | 14.15 | | | channel |
| Differential termination, ohm (80 to 120) | 98.7 | 116.6 | 83.3 | frontend |
| Bias unit current after a slow ramp, uA (at least 10) | 21.3 | 21.3 | 22.1 | bias |
| CTLE code-0 boost, dB (at most 1) | -0.66 | -0.29 | -0.70 | ctle |
| CTLE code steps that fail to raise the boost, any rate (0) | 0 | 0 | 0 | ctle |
| CTLE output in cal mode, PRBS on the pads, mVpp (at most 1) | 0.013 | 0.054 | 0.008 | ctle_cal |
| Clock path delay, source to slicer clock pin, ps (at most 200) | 110.6 | 141.7 | 87.6 | clkpath |
| Clock path skew, ps (at most 10) | 0.66 | 1.25 | 0.46 | clkpath |
| Word-order errors, four rates (0) | 0 | 0 | 0 | wordorder |
| Demultiplexer setup / hold, worst of four rates, ps (at least 250 / 300) | 484 / 402 | 392 / 478 | 548 / 363 | wordorder |
| Detector trim code; f1 and worst f2 error after tuning, % (at most 5) | 6; 0.00, 0.09 | 14; 1.98, 1.92 | 1; 1.21, 3.02 | balance |
| Detector decisions asking for more boost at code 0 / code 31 (at least 0.5 / at most 0.5) | 1.00 / 0.00 | | | balance |

Rows not yet measured: the model's agreement with the transistor eye, the adaptation rows, the model's
error-rate estimate, and the logic's bench and flow. The specification asks for the PRBS, eye and boost
rows on the extracted CTLE; they are met here on the schematic, and the extracted CTLE is pending.

The lane bench characterises the blocks at its corner before it runs: the CTLE's AC response for all 32
codes, the clock path delay with its real loads, the slicer's sampling delay, and the detector's trim code
from timing its replica. A first-cut linear eye search then picks the boost code and the clock phase (codes
23, 15 and 31 at tt, ss_hot and ff_cold). The detector's comparator asked for more boost in 32, 29 and 32
of the 32 decisions over the run, but the run lasts about 160 ns while the detector averages over 0.2 us
behind a 2.1 MHz high-pass, so these counts come from an unsettled detector and are not a result; the
balance bench shows the technique. The transistor run cost 9.8 to 11.2 CPU seconds a bit (characterisation
included) on a machine running other simulations beside it, and 5 to 6 in CI, which took 57 minutes on 8
cores for commit 19987d0, above its 30-minute aim: the lane's three corners set that time.

The figures are from the schematic (every block as drawn in `spice/`, with junction areas and estimated
wire loads); nothing has been laid out or extracted yet. The lane's boost code and clock phase come from a
first-cut linear eye search in the lane bench, not yet from the logic. signoff/pending lists every row and
part of the specification that is not met or not built, with its reason.

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Python 3 with numpy, matplotlib
and pytest (installed by `make setup`), and `signoff`, the project's sign-off command. Only a `signoff run`
that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

```
make setup && make lane CORNER=tt RATE=2.0     # the transistor lane at one corner
make test                                      # the tests of the measurement and channel code
```

`make ctle`, `make balance` and `make slicer` run those blocks' benches at `CORNER`, `make signoff` the whole
sign-off, and `.ci/run` what CI runs: the tests, then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, and `rx_lane.spice`, which only wires them |
| `benches/` | ngspice decks and the command benches (`lane.py`, `balance.py`, `wordorder.py`) |
| `benches/channel/` | the channel ladders, generated by `scripts/gen_channel.py` |
| `omera/` | channel definition, bench transmitter, first-cut eye model, measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
| `tests/` | pytest tests; `tests/cases/` holds the inputs written for them |
