# Crossed corners

The locked corners pair each process corner with one end of the supply and temperature ranges and with the
matching passive spread: ss_hot is ss at 1.71 V and 125 C with res_high_po and MIM high, ff_cold is ff at
1.89 V and -40 C with both low. The specification allows every combination inside 1.8 V +-5 % and -40 to
125 C, so before the corners count as closed each block's shortest bench is run once at the crossings
below. These runs are not part of CI. `benches/crossed.toml` includes the project's configuration and adds
the four corners, and `make crossed` runs the block benches at each of them.

| Corner | Process | Supply | Temperature | res_high_po, MIM | What it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | slow devices at the cold end, where threshold voltages are highest |
| ff_hot | ff | 1.71 V | 125 C | low | fast devices at low supply and the hot end, where leakage is largest |
| ss_rclow | ss | 1.71 V | 125 C | low | slow devices against low passives |
| ff_rchigh | ff | 1.89 V | -40 C | high | fast devices against high passives |

In the first two the passives follow their process as in the locked corners, so only temperature and supply
move. The last two keep the supply and temperature of their own locked corner and flip the passives. For
slow devices 1.71 V and 125 C is the harder end: it leaves the least headroom in the CTLE and gives the
slowest slicer and clock path, and with low passives the constant-gm bias gives its largest current while
the CTLE loads give their smallest gain. For fast devices 1.89 V and -40 C is the harder end: the bias
current, which follows 1/(mobility R^2), is lowest there with high resistors, so the CTLE's common-mode loop
has the least current against the largest drop it must make, and the digital paths are fastest for hold.
The slicer, clock buffer, counters and demultiplexers hold no kit resistor and only the slicer's trim-line
MIMs, so for them ss_rclow gives the same figures as ss_hot and ff_rchigh the same as ff_cold.

## Results

Every figure is from the schematic with junction areas and estimated wire loads. A limit that names a
corner binds there in the specification or the project's rows, and is shown at the crossings for
comparison. The wordorder and clkpath figures are from the runs after the clkdiv change described below, and the
frontend figures from a re-run with the CTLE as it stood then (its input pass gates are part of the pin).

| Block | Bench | Figure | ss_cold | ff_hot | ss_rclow | ff_rchigh | Limit | Met |
|---|---|---|---|---|---|---|---|---|
| frontend | frontend | termination, ohm | 109.5 | 88.6 | 88.3 | 109.9 | 80 to 120 | yes |
| frontend | frontend | pin capacitance, fF | 202.2 | 201.2 | 217.2 | 194.2 | 180 to 230 | yes |
| bias | bias | unit current after a slow ramp, uA | 14.4 | 31.4 | 33.5 | 14.7 | at least 10 | yes |
| slicer | slicer | resolution, 15 mV beyond offset, ps | 207 | 187 | 224 | 152 | 400 (ss_hot) | yes |
| slicer | slicer_trim | offset after trim, no mismatch, mV | 0.29 | 1.27 | 0.88 | 0.29 | 12 | yes |
| slicer | trim range | threshold at codes 15 and 31, mV | +-37.0 | +-65.9 | +-51.9 | +-62.0 | none | see below |
| clkbuf | clkpath | source to slicer clock pin, ps | 134.3 | 107.3 | 141.7 | 87.6 | 200 | yes |
| clkbuf | clkpath | skew of the four paths, ps | 3.04 | 1.93 | 1.25 | 0.45 | 10 | yes |
| clkdiv, demux | wordorder | word-order errors, four rates | 0 | 0 | 0 | 0 | 0 | yes |
| clkdiv, demux | wordorder | setup at the first flop, ps | 402 | 504 | 391 | 547 | 250 | yes |
| clkdiv, demux | wordorder | hold at the first flop, ps | 452 | 405 | 479 | 363 | 300 | yes |
| clkdiv, demux | wordorder | setup at the parallel registers, ps | 362 | 564 | 372 | 633 | 250 (proposed) | yes |
| ctle | ctle | boost at 1 GHz over DC, code 31, 2 Gb/s, dB | 19.1 | 17.2 | 15.2 | 20.1 | 13 (ss_hot) | yes |
| ctle | ctle | boost at code 0, dB | -1.72 | -0.34 | -0.35 | -1.39 | 1 | yes |
| ctle | ctle | steps that fail to raise the boost, four rates | 0 | 0 | 0 | 0 | 0 | yes |
| ctle | ctle | largest DC gain step between codes, dB | 0.13 | 0.11 | 0.09 | 0.12 | none | |
| ctle | ctle | supply current, mA | 2.40 | 5.11 | 5.48 | 2.26 | none | |
| ctle | ctle_cal | output in cal mode with PRBS on the pads, mVpp | 0.028 | 0.044 | 0.023 | 0.014 | 1 | yes |
| balance | tune | gm code of the logic's own search at 2.0 Gb/s (margin to a rail) | 25 (6) | 11 (11) | 13 (13) | 19 (12) | 2 codes | yes |
| balance | tune | f1 after the searches, error, worst, % | 3.33 | 17.26 | 18.87 | 3.33 | 5 | no at ff_hot, ss_rclow |
| balance | tune | worst f2 after the searches, error, worst, % | 7.11 | 16.58 | 17.04 | 3.97 | 5 | no at ss_cold, ff_hot, ss_rclow |

The CTLE rows hold at every crossing. Its supply current follows the bias, which is set by a res_high_po,
so it runs from 2.3 mA with high resistors to 5.5 mA with low ones. The boost at ss_rclow, 15.2 dB, is the
lowest seen at any corner, 2.2 dB above the row, because low degeneration resistors raise the DC gain that
the boost is measured against. The four-codes headroom on 14 dB (R2) is judged by the model's balance map,
which is not run at the crossings.

The tune bench runs the logic's own gm search on the detector (tune.sv in co-simulation with the cell
clocked on clk_div, which takes tune on the edge after the logic raises it, and tune and tune_out carrying
the routed logic's delays) and measures the filters at the codes it ends on. Runs AC3 (schematic, in the
design notes, the gm search with the logic's own delays) ran it at 2 Gb/s with the delays as they are and
20 % shorter and longer, and all three searches kept the same code at every crossing, six or more codes
from either rail. Both cutoffs hold at ff_rchigh, and at ss_cold f2 is 7.11 % high. At ff_hot and ss_rclow,
where low passives meet 125 C, both cutoffs are 17 to 19 % high. The replica's pair
is six times longer than the filters', and the two part at the larger current that low passives give the
constant-gm bias at 125 C, while each filter's pole also holds its loads' output conductance and its
devices' capacitance, which do not follow the array's gm/C. The case stays on the pending list
(crossed_detector_tuning) for the replica with the filters' own pair geometry (design review, R19).

The trim range has no row or bench of its own. It was taken with a scratch deck on the slicer_trim fixture,
which bisects the threshold at the two full-scale codes with no mismatch. At ss_cold it is +-37 mV against +-52.6 mV at ss_hot and +-58.7 mV at tt,
because a trim capacitor only loads the pair's drain while the drain is a threshold voltage above its trim
line, and threshold voltages are highest there. It still covers three sigma of the slicer's own offset
(about 9 mV sigma), but less of the CTLE offset that calibration now includes (DR5). The slicer_trim mismatch
run at ss_cold (20 samples) tests that margin: the raw offsets spread from -18.8 to +15.7 mV (8.7 mV sigma),
the largest magnitude code was 6 of 15, and the worst offset after trim was 3.4 mV against the 12 mV row.

## On the drawn CTLE

The CTLE is now the block drawn in Magic and extracted, so its benches and the frontend's, whose pins it
loads, were run again at the four crossings: first on the drawing with one pass gate a side (commit
0d582de), then on the drawing whose input switch is split in two with a shunt to vcm between the halves
(commit 0373376, the CTLE of the design now; doc/design_notes.md gives the reason). Each figure is the
extracted CTLE with every other block as schematic.

| Bench | Figure | Drawing | ss_cold | ff_hot | ss_rclow | ff_rchigh | Limit | Met |
|---|---|---|---|---|---|---|---|---|
| frontend | pin capacitance, fF | one pass gate | 192.0 | 211.2 | 222.1 | 193.2 | 180 to 230 | yes |
| frontend | pin capacitance, fF | split switch | 174.3 | 232.8 | 223.8 | 192.9 | 180 to 230 | no at ss_cold, ff_hot |
| frontend | pin capacitance, fF | vcm well | 182.9 | 228.3 | 223.8 | 196.7 | 180 to 230 | yes |
| frontend | termination, ohm | both | 109.5 | 88.6 | 88.3 | 110.0 | 80 to 120 | yes |
| ctle | boost at 1 GHz over DC, code 31, 2 Gb/s, dB | one pass gate | 17.6 | 18.6 | 16.2 | 19.4 | 13 (ss_hot) | yes |
| ctle | boost at 1 GHz over DC, code 31, 2 Gb/s, dB | split switch | 11.3 | 16.6 | 12.9 | 15.5 | 13 (ss_hot) | no at ss_cold, ss_rclow |
| ctle | boost at 1 GHz over DC, code 31, 2 Gb/s, dB | vcm well | 13.1 | 16.2 | 12.8 | 15.9 | 13 (ss_hot) | no at ss_rclow |
| ctle | boost at code 0, dB | one pass gate | -1.60 | 0.82 | 0.27 | -0.49 | 1 | yes |
| ctle | boost at code 0, dB | split switch | -7.30 | -0.67 | -2.36 | -3.51 | 1 | yes |
| ctle | boost at code 0, dB | vcm well | -5.67 | -0.97 | -2.47 | -3.20 | 1 | yes |
| ctle | steps that fail to raise the boost, four rates | both | 0 | 0 | 0 | 0 | 0 | yes |
| ctle | DC gain spread over the codes, dB | split switch | 8.0 | 7.1 | 6.3 | 7.7 | none | |
| ctle | DC gain spread over the codes, dB | vcm well | 8.0 | 7.1 | 6.3 | 7.7 | none | |
| ctle_cal | output in cal mode with PRBS on the pads, mVpp | one pass gate | 108.1 | 22.5 | 30.3 | 78.2 | 1 | no |
| ctle_cal | output in cal mode with PRBS on the pads, mVpp | split switch | 1.23 | 0.25 | 0.24 | 0.73 | 1 | no at ss_cold |
| ctle_cal | output in cal mode with PRBS on the pads, mVpp | vcm well | 0.62 | 0.22 | 0.22 | 0.43 | 1 | yes |

The split switch meets the cal-mode isolation at the locked corners (0.49 / 0.38 / 0.54 mVpp at tt /
ss_hot / ff_cold) and at three of the four crossings, where the single pass gate missed by 20 to 100
times. Its two pass gates in series cost bandwidth at the input, most where the pfet is slowest: at
ss_cold the top code's boost falls to 11.3 dB and code 0 droops 7.3 dB at 1 GHz. The pins then see less
of the input pair's capacitance at ss_cold and more at ff_hot, and leave the 180 to 230 fF window at
both. These cases are on the pending list (crossed_pin_cap, crossed_ctle_boost, crossed_cal_isolation).
The code-0 row only bounds boost from above, so the droop passes it.

The "vcm well" rows are the drawing of a399bc7, in which the switch's eight pfets sit in a row of their own
whose n-well is tied to vcm and the pass gates are narrower (pfets 9.4 and 8.5 um, lvt nfets 2.5 and 2.3 um).
With the n-well at vdd the pass pfet saw 0.51 V of body bias at the 1.2 V common mode, and at ss_cold its
threshold of 1.07 V left 0.13 V of overdrive. The pins, which see the gate node through the switch's
resistance, then swung from 174.3 to 232.8 fF over the crossings. Runs that isolate that cause, the 11 %
wider shunt and tie that were tried first (1.05 mVpp at ss_cold) and the strap placement of the new row
are in doc/design_notes.md (the input switch at the crossed corners). At the locked corners the same
drawing gives pins of 210.9 / 225.1 / 194.6 fF, 0.53 / 0.32 / 0.39 mVpp in cal mode and 15.2 / 15.5 /
14.6 dB at the top code at tt / ss_hot / ff_cold. The one crossing left is the top code's boost at
ss_rclow, 12.8 dB, where the low load resistors lower the DC gain. Wider pass gates would lift it only
through the pins, which already read 228.3 fF at ff_hot.

To see whether the lane still works where the CTLE is weakest, the lane bench ran once at ss_cold on the
split switch (`signoff sim benches/crossed.toml lane --corner ss_cold` on commit f180aa4): trained on the
model at boost code 26 and gm code 13, it carried PRBS7 with 0 errors in 264 bits compared (474 simulated),
with a 287 mVppd, 0.45 UI eye at the slicer inputs, 3.32 pJ/bit, and the model's eye 9.8 % from it.

These runs are `signoff sim benches/crossed.toml BENCH --corner NAME` on each commit, one ngspice thread a
run; the folders are under /work/runs/s6/ on the machine that made them (crossed/ for the single pass
gate, xcal/ for the split switch), and under /work/runs/final/ for the vcm well (BENCH_CORNER).

## Word order at ss_cold

The first wordorder run at ss_cold gave 11 word-order errors at 2 Gb/s, while setup and hold at the first
flop were 402 and 451 ps. The slicers decided every bit correctly, but the odd demultiplexer's parallel
register did not take its loads. ld_o was decoded from the odd counter's outputs, which copy the even
counter half a capture period later. At ss_cold the even flop's output reached the odd flop only about
300 ps before that flop closed, its clock-to-q stretched to 516 ps, the decode gate added 220 ps, and ld_o
rose 736 ps after ck90. The demultiplexer's select then put the new value on the register's input after the
register had closed. The even side passed with little to spare. The first-flop setup that the bench printed
does not see this path, and ss_hot passes because at 1.71 V these devices are slower cold than hot.

Each load enable is now registered on its own capture clock from state 11 (spice/clkdiv.spice), so it rises
one clock-to-q and a buffer after the edge, and the odd counter only feeds that register. The wordorder bench
now also prints the worst setup and hold at the parallel registers' inputs behind the select (load_setup_ps,
load_hold_ps) over both demultiplexers and all four rates. The load hold is a path from one clock edge to
the same register, a clock-to-q long, and is printed without a row. The locked corners after the change:

| Corner | Word-order errors | Setup / hold at the first flop, ps | Setup / hold at the parallel registers, ps |
|---|---|---|---|
| tt | 0 | 481 / 402 | 527 / 91 |
| ss_hot | 0 | 391 / 479 | 372 / 145 |
| ff_cold | 0 | 548 / 363 | 633 / 65 |

The first-flop figures are those of the earlier runs within 3 ps, and the clock path delays and skews at
all seven corners are unchanged within 0.02 ps, since the counters' clock inputs were not touched.

## Runs

Each run was made with `signoff sim benches/crossed.toml BENCH --corner NAME --out FOLDER`, one ngspice
thread per run; the locked corners come from the same file. The folders are under /work/runs/crossed/ on
the machine that made them: BENCH_CORNER for the first runs, fix1_BENCH_CORNER for clkpath, wordorder and
frontend after the clkdiv change, slicer_trim_s20_ss_cold for the mismatch run and trim_range_CORNER for the
trim range. The ctle, ctle_cal, frontend and balance rows of the table are from the runs on the CTLE's smooth
code family and the detector with its input attenuator (s2_BENCH_CORNER), which gave the frontend figures of
the earlier runs within 0.1 ohm and 0.1 fF.
