# Design notes

Each failure met while the first lane was designed, with its cause and the fix that was kept. Figures are
schematic simulations at the corner named.

## Channel and benches

- **Ladder too coarse above 2 GHz.** The first ladder had 10 mm sections with the loss in every section.
  Its loss at 2 and 3 GHz came out 2.6 dB and 9 dB above the distributed line's with the same RLGC, which
  would have closed the 14 dB channel's eye more than the line does. Cause: about 1.3 rad of phase a section
  at 3 GHz. Fix: 5 mm L-C sections with the skin and dielectric branches lumped once every two sections,
  which keeps the simulation cost near the old one (72 s against 58 s for 320 bits) and brings the error
  to 0.6 dB at 2 GHz. The lumping leaves a notch near 7 GHz, far above the band in use.
- **Slow AC characterisation.** The lane's AC characterisation first swept the channel and the CTLE
  together for every code, which took four minutes a corner. The CTLE's transfer from the pad voltage does
  not depend on what drives the pads, so the 32 code sweeps now run without the channel.
- **Command benches simulated differently from decks.** A run outside signoff read pin capacitances about
  5 fF high, because signoff's own decks start ngspice with `ngbehavior=hsa` and other settings. The
  command benches now write the same start-up file into each run folder.
- **`pi` is a constant in ngspice.** A vector named `pi` in the lane's AC deck silently stayed a scalar, so
  the waveform file had uneven columns. Renamed.

## frontend and bias

- **Bias did not start.** Without its start-up circuit the constant-gm reference stayed off at tt and
  ff_cold and started at ss_hot only through leakage. Fix: a weak pull-up and a kick transistor pull the
  mirror gate down at power-up and release it once the core runs.
- **Probe read 7 % high.** Channel-length modulation with the probe's drain at vdd against 0.82 V at the
  diode. The reference resistor (4.55 kohm with its poly heads) is trimmed for 20 uA in the diode at tt;
  block mirrors at a low drain voltage see slightly less.
- **Pin over 230 fF at ss_hot with the real CTLE.** The pad estimate had been trimmed against a replica of
  the CTLE input, but the real input (with its 12 um cal pass gate) adds 67 fF a pin, which gave 225, 238
  and 212 fF at tt, ss_hot and ff_cold. Fix: the pad estimate cut from 93 to 73 fF and the bench loaded with
  the real CTLE: 205, 218 and 192 fF.
- **Replica pins out of order.** The CTLE input replica in the frontend bench had its transmission gates'
  pins in the wrong order, which left the pair's gates at 0 V. The bias point of every replica is now
  checked before a figure is taken from it.

## slicer

- **Incomplete reset at ss_hot.** The output nodes and the pair's drains did not return to vdd in the
  0.5 ns low phase, so the slicer kept its last decision at +-15 mV. Fix: precharge pfets of 1.2 um on the
  outputs and 0.8 um on the pair's drains.
- **Latch hysteresis of +-3.1 mV at tt.** The NAND latch's pull-up pfet started to conduct while both
  StrongARM outputs dipped together, and its gate-drain coupling slowed that side. Fix: a high-Vt pfet
  there and the StrongARM-driven nfet at the bottom of the NAND stack. The hysteresis left is +-0.7 mV.
- **Slow falling q.** In a NAND latch q can only fall after qb rises, which made the falling edge 118 ps
  slower than the rising one at ss_hot (336 ps). Fix: a pull-down assist driven from the opposite StrongARM
  side, with a 0.42 um keeper. The two edges now differ by about 1 ps.
- **Trim code 0 off by 2.3 mV and range short at ss_hot.** The trim lines bounced by different amounts
  through their NAND drivers. MOS decoupling held only the high lines and saturated the range at +-40 mV.
  Fix: 72 fF of MIM on every trim line, which gives a symmetric zero and +-52.6 mV at ss_hot.
- **First cut too slow.** The plain design resolved in 456 ps at tt. A larger tail and pair, low-Vt latch
  nfets and the fixes above bring it to 176 ps at tt and 224 ps at ss_hot.

## ctle

- **Capacitor array far too small.** `m=` on the block's own helper subcircuit was ignored by ngspice in some
  instances, so the array came out at a sixteenth of its size and the boost came from parasitics. Fix: `m=`
  only on the kit's device lines.
- **Code 0 boosted 5.4 dB.** Open switches left their junctions in series with the MIMs (about 100 fF a
  source) on top of the 57 fF tail drain, worst with series rate switches and 1.5 um bit switches. Fix:
  the rate MIMs are switched by the bit into shared per-rate nodes, with switches sized per bit and
  1.1 um base units. Code 0 is now between -0.6 and 0 dB.
- **Output common mode outside 1.1 to 1.3 V.** With resistor loads alone, supply and res_high_po spread
  moved it over 1.03 to 1.38 V. Fix: pfet bleeders in a loop that holds the output common mode at vcm, with
  the load sized so that the loop still regulates at ff_cold with 15 % less bias.
- **DC gain of -4.1 dB at ss_hot.** A 30 um bleeder was nearly out of saturation at 0.51 V of headroom and
  its output resistance shunted the load. Fix: 60 um bleeders and a separate differential shunt that sets
  the gain apart from the headroom.
- **A resistor in every capacitor branch doubled code-0 boost at ss_hot.** The poly heads' parasitics did
  it. Fix: the code switches two parallel degeneration resistors (b3, b4), each with its switch at the
  branch's midpoint.
- **Cal feedthrough of 1.2 mV.** A 24 um pass pfet coupled the pad swing through its off capacitance. A
  T-switch cut it below 1 uV but cost half as much pin capacitance again and 0.5 dB at 1 GHz. Fix: a 12 um
  pass pfet and an 8 um tie, 0.29 mV with the transmitter on the pads and 0.013 mV through the channel.
- **Bench mechanics.** `ac lin 2` gives one point, `meas` lines print figures that signoff judges,
  `linearize` changes the current plot, and pfet_01v8_lvt has no model at L = 0.15 um. The bench uses
  `lin 3`, vector functions, prints before `linearize`, and L >= 0.35 um for that device.

## clkbuf, clkdiv and demux

- **Hold too short on the first cut.** The ck270 capture leaves 250 ps plus the slicer's clock-to-q less the
  demultiplexer's own clock delay, and the latch's fast q edge arrived only about 25 ps after the
  demultiplexer's clock: 274 ps of hold at tt, 2 Gb/s. Fix: a chain of inverters on the demultiplexer's d
  input.
- **Long-channel delay cells overcorrected.** Two inverters with L = 0.35 um gave 283 ps of setup at ss_hot
  while hold at ff_cold stayed at 392 ps, since long devices slow down far more at ss_hot than at ff_cold.
  Fix: minimum-length inverters, set by count (six).
- **A slicer change moved the clock path.** When the slicer's tail grew from 3 to 12 um its clock pin rose to
  about 28 fF, the skew rose to 12.6 ps at tt and the faster slicer left 321 ps of hold at ff_cold. Fix:
  larger output stages on o0 and o180, the capture chains retuned (skew 1.3 ps or less at every corner) and
  the delay chain lengthened from four to six inverters. Both clock benches must be re-run whenever the
  slicer changes.
- **A load from the wrong counter passes at 2 Gb/s.** With ld_e fed to the odd demultiplexer in a scratch
  copy, 1.0 and 0.625 Gb/s gave 4 errors, but 2 Gb/s gave none, because ld_e settles about half a period
  after the ck270 edge there. This is the race that the retimed odd counter removes, and the reason the
  word-order bench runs at all four rates.
- **Word-order runs took 10.5 minutes a corner.** A 10 ps step and five words after a long skip. Fix: a
  40 ps maximum step and four words read from the first valid load, about 7 minutes a corner.

## balance

- **f1 read 8 % high.** The filter response was normalised at 20 MHz, too close to the 2 MHz input
  high-pass. The cutoffs are now taken from the high-pass output to each filter's output.
- **Trim not monotonic.** Code 8 gave less gm than code 7, because the smallest cells have more gm per uA.
  Fix: bit 2 at m = 5 and bit 3 at m = 11.
- **f2/f1 drifted by +-2 % over the corners.** The MIM edge spread moves small and large capacitors
  differently. Fix: every filter and replica MIM is 5 um wide. Equal shapes throughout fixed the ratio but
  pushed the total spread beyond the trim range, so that was not kept.
- **Replica reset level off by 8 % at ff_cold.** Forcing the replica to its threshold through switches
  loaded the resistor chain. Fix: the replica resets by shorting its outputs, and a two-pair comparator
  detects the threshold.
- **Replica out of step with LPF1 by +-9 %.** A 45 mV step, then a 222 mV threshold, took the smallest cells
  and the detector pairs out of their linear range. Fix: an 18 mV step and a 72 mV threshold from four equal
  resistors.
- **Slow crossing detector.** One stage took 10 to 15 ns to swing on the slow ramp, and that delay moved with
  the corner. Fix: a preamplifier and a mirror stage, about 1 ns.
- **Comparator hysteresis of 9 mV.** The NAND latch loaded the comparator outputs differently with its
  stored state. Fix: a NOR latch driven through inverters, offset now under 0.5 mV.
- **"More boost" even at code 31.** The first thousand or so bits of PRBS31 from the all-ones state read
  c = 4.2 through ideal filters instead of 7.63. The bench now starts 98304 bits into the sequence, where
  the sent window reads 7.90 (logged with each run). That start was chosen after the first run showed the
  problem, and a microsecond of PRBS31 remains only a sample of its spectrum.
- **Decision runs too slow.** 0.14 us took 600 s of CPU. Holding the transmitter at its common mode for the
  first 20 ns and a 20 ps maximum step bring a 0.82 us run to about 1550 s. The two codes now run side by
  side.

## lane bench

- **Sampling a quarter UI early.** The first-cut eye search took the phase of the highest inner opening. With
  the CTLE's overshoot the opening is nearly flat over most of the UI, and the highest point sat 0.25 UI
  before the middle of the eye (388 mV and 0.84 UI at tt, error-free, but with little room for the clock's
  own error). Fix: the search takes the middle of the open window around the highest opening, and the
  boost code is chosen by the opening there.
- **A lane run costs 8 to 9 CPU seconds a bit.** About 570 kit transistors evaluated at every Newton
  iteration, with 4 to 5 iterations a time point at a 10 ps step (5 ps cost 2.5 times as much for the same
  eye, 20 ps failed to converge). The compared window is therefore kept at 32 words (256 bits) after
  40 bits of settling, about 320 bits in all, which takes 40 to 50 minutes a corner on a loaded machine.
- **Only whole words count.** A window set in bits gave 31 or 32 words depending on the clock phase, and 31
  words (248 bits) would miss the 254-bit row. The bench now reads exactly 32 clk_div edges after settling
  and fails if the run holds fewer.

## ctle, second cut

- **Saw-tooth eye against code.** The resistor branches were switched by b3 and b4 only, a 0.3 dB DC step
  a stage at codes 8, 16 and 24, so the eye-optimal code always sat on a tooth. Fix: five binary
  res_high_po branches, one per code bit, each with its switch at its midpoint. The degeneration now goes
  from 0.88 to 1.15 kohm in equal steps and the largest DC step is 0.12 dB.
- **Two eye humps at 1.0 and 0.625 Gb/s.** With both stages alike, one zero a stage could correct either
  the skin-loss shelf or the loss near Nyquist, and the 14 dB eye against code had two maxima (441 mV at
  code 8 and 446 mV at 23, tt, 1.0 Gb/s). Fix: each stage has its own capacitor array, 95 fF units in
  stage 1 (zero near 95 MHz at code 31) and 25 fF in stage 2 (near 350 MHz).
- **Wiggles of 3 mV in the eye against code.** The middle of the open window was found on a UI/128 grid.
  Fix: UI/512.
- **`vm(expression)` fails in ngspice** with "bad v() syntax". Fix: `mag()`.

## balance, second cut

- **Trim range too narrow.** The search landed on 14 of 15 at ss_hot and needed more than 15 at ss, 1.71 V,
  -40 C. Fix: the base tail cut from 20 to 15 units and wider bit tails, so the base is about 6.5 LSB.
- **c from the ideal sinc^2 spectrum put the 14 dB balance 5 to 8 codes low, and c shaped by the target
  response stopped 24 dB from railing.** The weights are now the smallest that rail 24 dB at every rate and
  corner in the noiseless map. The map still misses the eye-optimal code by more than one code in most
  cases (see the design review, DR3).
- **The replica is far too sensitive to mismatch.** Six mismatch samples at tt gave gm codes 0 to 12 against
  6 nominal, because an 18 mV step and a 72 mV threshold meet the offsets of small pairs. Open (DR4).

## balance, third cut

- **The transistor detector balanced near code 31 on 14 dB while the model balanced near 20.** The CTLE's
  output runs at 0.4 to 0.7 V rms near the balance codes, and the filters' input pairs took half of it, far
  past their linear range, so the high band was clipped and read low. Fix: a capacitive divider behind the
  input high-pass passes 0.15 of the signal (0.09 at the two slow rates, whose swing is larger), with the
  filters' input pairs doubled to keep their output level. The high-pass is now 1.0 MHz.
- **The squarers compressed.** In weak inversion (L = 0.25 um) the quad lost a third of its gain at 0.1 V
  across the filter. Fix: L = 2 um at about 0.12 V overdrive, square within 2 % to 0.1 V and 6 % at 0.15 V.
- **avg_a and avg_b moved by 0.6 V with the rate and corner.** The copies' whole current flowed in the load
  resistors. Fix: two sinks whose gates sit at the common mode of avg_a and avg_b carry the common current,
  so only the difference flows in the resistors, and both nodes stay near 0.9 V.
- **The averaging was 0.34 us against 0.2.** The copies' own gates added about 0.4 pF to the 400 fF. Fix:
  half the resistance.
- **f2 after tuning fell to 5.65 % low at ff_cold** (1.0 % high at ss_hot, run s2/balance_CORNER), where
  the first cut had been within 3 %. The doubled input pairs and loads put more device capacitance on the
  filter nodes, most of all at 640 MHz, and the MIM replica does not follow it over the corners. On top of
  that the trim step is about 7 % of the gm at the low codes where ff_cold lands. Open: a finer trim step
  at the low codes, or less device capacitance at the LPF2 nodes.
- **The residual balance error over mismatch is 1.3 to 11.8 steps against a third of a step** (DR4, 10
  fixed-seed samples at tt, detector_residual bench, run dr4/final). Three causes each exceed the budget on
  their own. The replica's trim search lands 3.0 codes rms from the code that would set the sample's own f1,
  because the array's small pairs (about 15 mV sigma), the replica loads and the threshold detector's loads
  meet an 18 mV step and a 72 mV threshold. The filters' gain and cutoff also scatter at a fixed code
  (f1 -11 to +15 %, g1/g2 2.92 to 3.51), because up to 40 mV of DC offset at the filter outputs compresses
  the diode-connected trim cells. And a common error of half a trim step costs 0.8 steps at 0.625 Gb/s.
  A larger replica (four arrays on 4.7 pF, a 36 mV step, long pairs and loads) still scattered by 3.4
  codes, so it was not kept. Open: a replica timed twice with the step reversed, an offset servo on the
  filter outputs and a finer trim step.
- **The residual read 0.2 steps at tt without mismatch.** The reference assumed a 1.0 MHz input high-pass
  at every rate, while the cell has 0.63 MHz at the two slow rates. Fix: the measured high-pass on both
  sides.

With these changes the balance bench at tt (run s2/balance_tt, schematic) asks for more boost in 80 of 80
decisions at code 0 and in none at code 31, with avg_a - avg_b at +21.6 and -15.1 mV, against +22.0 and
-19.1 mV from the link model's detector on the same bits. The model's noiseless 14 dB balance code is now 19
or 20 at all four rates at tt (run s2/model_tt), where the compressed squarers had spread it by rate.

## clkdiv and demux, crossed corners

- **The odd register missed its load at ss, 1.71 V, -40 C.** Word order failed with 11 errors there while
  the first flops had ample setup and hold. ld_o was decoded from the odd counter, which copies the even one
  half a capture period later, and the retiming flop's clock-to-q (516 ps), the decode (220 ps) and the
  select (about 300 ps) brought the load value to the parallel register after it had closed. Fix: each load
  enable is registered from state 11 on its own capture clock and buffered. The worst parallel-register
  setup over the seven corners is now 362 ps, and the wordorder bench prints it.
- **The calibration mismatch deck stalled for minutes in single steps.** Bench clocks straight from 50 ohm
  pulled the slicer tails below ground, the whole detector tripled the equation count, and ideal sources on
  the static pins made trapezoidal steps ring. Fix: clocks through clkbuf, the detector's 18 fF input load
  in its place, and 1 kohm on every static pin. Some samples still stalled, and the frontend's pad-to-vdd
  ESD diodes (diode_pd2nw_05v5) were the cause. A transient that starts from a quiet operating point took
  0.1 fs steps at about 19 Newton iterations a point, and shorting only those two diodes, with the same
  draw, took the first 30 ps from 9.7 s to 0.5 s of CPU. Gear integration, rshunt and a larger itl4 did not
  help, and the same diode alone behind 50 ohm runs cleanly. Fix: the bench carries the frontend's
  termination, centre tap and pad metal without the ESD, whose 1 pA (mostly gmin) moves no threshold. With
  the same draw the codes and CTLE offset match the frontend version, and one sample's residuals differ by
  one 1 mV bisection step. Sixteen tt samples give 0.5 to 3.5 mV in 6 minutes on two cores (schematic,
  run dr5/final16). The residual lands anywhere within one trim LSB (about 3.9 mV), because the search keeps
  a bit only while the decision stays on the same side.

## control logic

- **The PRBS checker simulated at 2000 cycles a second.** Icarus re-evaluated a per-bit loop in a function
  on every input change. Fix: vector XORs, with PRBS7 predicted through x^28 + x^24 + 1 once locked so that
  no tap falls inside the word.
- **A register write right after reset was lost.** It came before the reset synchronisers released. The
  host now waits 8 clk_word cycles after reset and reads the registers back.
- **Calibration went wrong after the first cocotb test.** A cocotb clock keeps running after its test unless
  it is stopped, so later tests had two clocks. One clock object is stopped before the next starts.

## control logic through the flow

The figures before placement are OpenSTA at ss_100C_1v60 with the flow's SDC, on ORFS's synthesis of the
commit named and with fanouts buffered. The later ones are from `flow/run.sh` on one thread.

- **Setup missed by up to 11.9 ns at the slow corner.** On e817a37 with the clock buffer, the checker's
  error count needed 19.6 ns against 7.7, because the word, written half a clk_word period earlier, went
  through a 16-bit popcount and a saturating add in one clock. Tuning's choice needed 12.0 ns against 3.7 (a
  subtraction, a comparison and an increment in one clk_div period), and the loop's timer 14.5 ns (window,
  scale multiply and comparison). Fix: the word is sampled into clk_word once for the checker and
  calibration, the checker registers a word's differences and counts them two clocks later, and tuning
  counts its distances to the window during the race and takes its lateness, comparison and choice a clock
  each. The loop's window and the sequencer's time-out are registered, and every step's scaled window comes
  from the registered rate and scale, so only a mux lies between `reg_addr` and the read data.
- **The kit's full adders and majority gates were slow at the slow corner.** ORFS maps adders onto fa_1
  and ha_1 (about 1.1 ns a bit there), and ABC, which maps on the typical library, built comparisons from
  maj3 chains at 0.85 ns a gate. Fix: no adder map and maj3 not used. The checker's path on e817a37 went
  from -11.9 to -6.3 ns without the adder map, and tuning's choice on 931a102 from -2.43 to -0.27 ns without
  maj3.
- **clk_word reached its registers 3.5 ns after clk_div at the slow corner.** After the tree of 931a102,
  clk_word's registers were clocked at 4.36 ns against 0.87 ns for clk_div's, through the divider (1.04 ns),
  its clkbuf_2 (0.77 ns) and four levels of clk_word's own tree; at the fast corner the difference was
  1.3 ns. That left 0.5 ns of the half period into clk_div, where tune's enable missed setup by 2.1 ns, and
  the other direction needed hold buffers. Fix: tune takes enable and the rate only on the clk_div edges
  where clk_word rises, with a multicycle path of a whole clk_word period for that crossing, and the hold
  into clk_word is judged half a period back, where its registers change (doc/registers.md). The buffer is a
  clkbuf_16, and the port budgets count from the registers' mean clock arrival.
- **Hold at the fast corner read 1.75 ns worse with both corners in one session.** On 931a102 after the
  tree, control.flags[5] had -2.14 ns of hold in the flow's session and -0.39 ns with the fast library
  alone, because the divided clock took the slow corner's latency up to the divider. Fix: the flow's figures
  come from one session for each corner (flow/corner_report.tcl).
- **Pin access took 300 s of CPU before global routing and as much again in detailed routing** (cd7a70b).
  Fix: one access point a pin for global routing, 57 to 89 s. With one for detailed routing too (fffc79b),
  three shorts stayed open through more than ten minutes of stubborn-tile passes, so the detailed router
  keeps its default.
- **One antenna violation after global routing cost a second detailed route.** On b33d4a2 the router's
  check found one net, and the repair ran the whole detailed route again, pin access included: 29 minutes of
  CPU in all for detailed routing. Fix: global routing's repair works with a ratio margin of 20 %. On ede6cef
  the detailed route ran once, in 1,274 s of CPU, and the flow took 1,740 s (flow bench through signoff).
  Of that, pin access took 207 s, the first four passes 14 minutes and a stubborn-tile pass for the last
  three shorts 329 s.
- **The first corner report stopped the session without a word.** This OpenROAD's report_worst_slack takes
  no -corner (STA-0562), and the error inside a string redirect hid the session's output. Fix: report_checks
  with `-format slack_only`, and the redirect closed before an error is raised. ORFS's run target pipes the
  tool through tee, so flow/run.sh checks that the report reached its last part.
- **Detailed routing spent most of its CPU untangling metal 1.** On 392644d global routing filled metal 1 to
  42 % and metal 3 to 10 %, and the router's first pass left 2,294 violations, mostly metal 1 shorts and
  spacing at the pins. Its first four passes took 399 s of CPU and a stubborn-tile pass for the last three
  shorts 167 s. Fix: flow/fastroute.tcl gives global routing 40 % of metal 1's tracks (an adjustment of 0.6,
  the other layers keep the kit's 0.2), so metal 1 carries 25 % less of its demand and metal 3 more than
  twice as much. On 4661165 the first pass left 1,391 violations and the fifth none. The longer upper-layer
  wires left one antenna violation after detailed routing, and its repair ran a second route of 146 s, pin
  access included. Every limit holds and no figure got worse:

  | Figure | 392644d | 4661165 |
  |---|---|---|
  | Setup slack, slow / fast (ns) | 0.27 / 2.71 | 0.27 / 2.72 |
  | Hold slack, slow / fast (ns) | 0.25 / 0.12 | 0.30 / 0.14 |
  | Route / antenna violations | 0 / 0 | 0 / 0 |
  | Cells | 3,563 | 3,574 |
  | Cell area (um^2) | 33,586 | 33,677 |
  | Power, slow / fast (mW) | 2.31 / 3.39 | 2.22 / 3.27 |
  | CPU, detailed routing (s) | 718 | 577 |
  | CPU, flow (s) | 841 | 702 |

  The CPU figures are benches/flow.py's, with two flows at a time on two cores. The same commit had been
  measured at 1,073 s before, so only figures from one set of runs are compared.
- **An adjustment of 0.5 and a lower place density were rejected.** With 0.5 on metal 1 (392644d otherwise)
  the flow took 756 s, with the same second route for an antenna, and setup slack at the slow corner fell to
  0.21 ns while fast-corner power rose to 3.50 mW. A place density of 0.45 in place of 0.5 (392644d
  otherwise) left metal 1 at 44 % and the first pass at 2,264 violations. It took 718 s only because the
  fifth pass happened to clear the last 20 violations without a stubborn-tile pass, and setup slack fell to
  0.24 ns and power rose to 3.49 mW. Both changes together on 4661165 took 558 s, but with 0.23 ns of setup
  slack and 3.60 mW.
  An antenna ratio margin of 40 % in global routing's repair (on 4661165) did not save the second route,
  which still found one violation, and a stubborn-tile pass of 278 s for one short took the flow to 976 s.
- **The metal 1 setting did not carry over to the next netlist.** With the longer loop windows and the
  96 us adaptation time-out of 902a2c1 the logic synthesises differently, and in the CI run of e8d7ba3
  detailed routing kept four metal 3 spacing violations from its fifth pass to its thirtieth, 1,722 s of CPU
  for the flow against 702 s before. On that netlist, runs of benches/flow.py on one thread each, stopped
  after 25 to 35 minutes, were still held by a few violations: metal 1 at 0.6 (4 after 21 passes), 0.5
  (4 after 18), 0.6 with place density 0.45 (7 after 20), 0.6 with metal 3 at 0.35 (2 after 11), 0.55 with
  the other layers at 0.25 (4 after 9). The platform's own layer settings cleared them on the 25th pass.
  The stubborn passes depend on the netlist, not on a setting found so far, so flow/fastroute.tcl stays.
- **The stubborn violations were right-edge pins next to the power grid's last strap.** The grid places a
  VDD strap on metal 4 every 27.14 um from the core's left edge, and it keeps one at the right edge when it
  fits, even if it overhangs the core a little. At 40 % utilization the core of 03143ec is 271.86 um wide,
  2.76 um more than on 392644d, which is just enough for such a strap (x = 271.98 to 273.58 um). Its via
  stacks down to the metal 1 rails leave a metal 3 pad at every VDD rail out to x = 273.57 um, while the
  right edge's metal 3 pins start at x = 273.545 um. The pins of reg_rdata[9] and reg_rdata[12] lay
  0.025 um above such a pad against a spacing of 0.3 um, and the router found a legal way into them only on
  its 23rd pass. The RTL of 392644d does the same once its core is as wide (39.19 % utilization): six
  right-edge pins (trim_even[2], trim_even[3], reg_rdata[3], reg_rdata[8], reg_rdata[12] and boost[1]) kept
  their violations from the sixth pass to the tenth, where the run was stopped. The layer adjustments and
  place densities tried before do not change the die, so they never moved the pins or the strap.
  Fix: flow/config.mk sets a core margin of 3 um in place of ORFS's 1 um, so the pins lie about 2 um outside
  the pads wherever the strap falls. With the margin alone the edge violations were gone, but on 392644d's
  RTL three metal 1 shorts and two spacing violations between small cells took the first route to eight
  passes, and the flows took 763 s (03143ec) and 808 s (392644d). The cells are therefore also padded by a
  site on either side in detailed placement, which leaves at least two free sites between neighbours. That
  brought the violations after the fourth pass from 65 and 92 down to 51 and 40, halved pin access (54 s
  against 118 s on 03143ec), and both first routes were clean after their fifth pass:

  | Figure | 03143ec | 9e0e641 | 392644d RTL, 03143ec flow | 392644d RTL, 9e0e641 flow |
  |---|---|---|---|---|
  | Setup slack, slow / fast (ns) | 0.21 / 2.72 | 0.23 / 2.71 | 0.27 / 2.72 | 0.25 / 2.66 |
  | Hold slack, slow / fast (ns) | 0.36 / 0.16 | 0.34 / 0.15 | 0.30 / 0.14 | 0.28 / 0.14 |
  | Route / antenna violations | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
  | Cells | 3,597 | 3,596 | 3,574 | 3,569 |
  | Cell area (um^2) | 34,154 | 34,109 | 33,677 | 33,667 |
  | Power, slow / fast (mW) | 2.31 / 3.40 | 2.35 / 3.45 | 2.22 / 3.27 | 2.31 / 3.39 |
  | Detailed routing passes | 23 | 5 + 4 | 5 + 4 | 5 |
  | CPU, detailed routing (s) | 1,547 | 427 | 639 | 402 |
  | CPU, flow (s) | 1,686 | 545 | 773 | 518 |

  9e0e641 has the RTL of 03143ec. The passes after a plus sign are the second route that follows an antenna
  repair. Every column is one run of flow/run.sh on one thread, two at a time on two cores, with the flow's
  CPU taken over the whole run and detailed routing's from its own step. The margin and the padding cost up
  to 0.12 mW at the fast corner and up to 0.06 ns of setup slack, and every limit still holds.
  benches/flow.py through `signoff sim` on 9e0e641 printed the same figures in 535 s of CPU. The RTL of
  392644d at 39.19 % utilization with the flow of 9e0e641, which puts the strap at the core's edge again,
  was also clean after its fifth pass, with no second route, in 422 s of CPU for the flow.

## link model

- **The CTLE sweep cost 146 s of CPU a rate in the whole lane.** Every code's operating point went through
  dynamic gmin stepping with the lane's latches in the matrix. Fix: the CTLE with its own real loads only,
  and nodesets from the first operating point, about 0.8 s a code. It agrees with the whole lane within
  0.2 % at 1 GHz.
- **The channel into the pads cost 18 s a channel in ngspice.** Fix: the lane's input impedance from the
  CTLE deck and the ladder's ABCD from the one stripline definition, equal to its S21 to 1e-15.
- **The closed loop cost 5 ms of CPU a clk_div period.** The scipy.signal import and eight signal reads
  every period. Fix: numpy FFT convolution and edge watchers; a 110 us case at 2 Gb/s takes 15 s of CPU.
- **Half of a closed-loop case's CPU went before and beside the loop.** cocotb puts every module imported
  after it through pytest's assertion rewriting (its default pattern is `*.py`), numpy and scipy included,
  and with PYTHONDONTWRITEBYTECODE set nothing is cached, so every run parsed and compiled them again.
  OpenBLAS also started a spinning thread a core for numpy and again for scipy in every simulator. Fix:
  run_case sets COCOTB_REWRITE_ASSERTION_FILES empty and OPENBLAS_NUM_THREADS to 1. Every product in the
  loop is below OpenBLAS's threading sizes, so no sum changes its order. In the loop itself, each low-pass
  kernel's spectrum and decay and each code's wave spectrum are now kept instead of being computed for
  every 256-period block, the slicer words are decided a block at a time, and d_even and d_odd are written
  only when they change. The result files of nine reference cases (both ends of the rate range, 4, 14 and
  24 dB, a DR8 weight, a rate change, a failing calibration) are identical to the old ones. The 110 us case
  at 2 Gb/s over ch14db on tests/cases/model_params_tt.json (PRBS31 from all ones, noise seed 100) took
  15.9 s of CPU on 227f798 and 6.9 s on 04182a4, and 110 us at 0.625 Gb/s over ch4db 9.5 and 3.5 s. These
  are the simulator's CPU (getrusage of closedloop.run_case's children), two cases at a time on the shared
  machine. cocotb's GPI clock in place of its Python clock gave no clear gain on the same cases and is not
  used, because it moves the clock's write within its time step.
- **The CTLE sweep was killed by the machine's memory limit in CI.** One ngspice kept every AC plot of its
  128 analyses with all node vectors, 2.4 GB, while three corners and the lanes ran beside it. Fix: each
  plot is destroyed once its transfer is written. The tt parameters came out identical, at 0.7 GB for the
  whole characterisation.
- **A 1.5 Gb/s clock would not start.** cocotb needs a period of an even number of ps (5333). Fix: 5334 ps.
- **The squarers compress.** Forcing DC across LPF1's output gives 16.9 V/V^2 at 50 mV and 6.6 at 0.3 V,
  while LPF1's output reaches 0.22 to 0.26 V at 0.625 Gb/s, so the closed loop there balances about five
  codes below the small-signal map. Open, with the detector.
- **DR8 targets set on an unrepresentative stretch.** The detector levels for the DR8 cases first came from
  16 us of PRBS31 from the all-ones state, far from random at low frequency, so the targets sat two codes
  above where the loop turns. Fix: levels from a hashed start state over 48 us, and the weight set by the
  median of the squarer ratio, because the loop counts signs.
- **A closed-loop case still spent most of its CPU beside the model.** linkmodel.spectrum imported
  scipy.optimize when loaded, about a third of a second a case, and every case loads it through the
  characterisation that params.equalised calls. cocotb's Python clock took two scheduler passes a period, and
  the period loop woke on every falling clk_div edge to write d_even, d_odd and bal_out. Fix: least_squares is
  imported inside fit_target, the clock is cocotb's GPI clock, and the loop queues its words. The testbench
  top linkmodel/closedloop_tb.sv wraps omera_ctrl and puts out one word {bal_out, d_odd, d_even} on each
  falling clk_div edge from a queue of 256. The loop wakes one step after the rising edge before a run's first
  period, when the outputs have settled, and works out the run's words from its pins up to the end of the
  link's block, the status read or the rate switch. A pin change or a host event within a run takes back the
  periods after it, and they are set up again with the new pins. link.period sees the same calls in the same
  order as before, so every block is the same.
- **The GPI clock moved tuning by a code on round figures.** It drives its edge ahead of every write of its
  time step, where the Python clock's write went out in the ReadWrite phase together with the replica's
  tune_out. On the synthetic table of tests/test_link.py a crossing falls on a clk_div edge, and tuning ended
  at gm code 10 instead of 9. Fix: tune_out rises one step before the crossing, after that step's edges, so
  an edge at the crossing sees it high as before.
- **Smaller costs in the same runs.** LPF1 and LPF2 now share the spectrum of their common input, 11 FFTs a
  256-period block instead of 12. PRBS bits are generated tap_b bits at a time (28 for PRBS31) instead of
  one, 10 ms instead of 57 ms for a 110 us case at 2 Gb/s.

The result files of 41 cases are identical key for key between 03143ec and a0e4fd8. On
tests/cases/model_params_tt.json these are the model bench's 16 combinations of rate codes 0 to 3 with
ch4db, ch9db, ch14db and ch24db (PRBS31 from all ones, noise seed 100), three more from its other two seeds,
the logic bench's four bring-ups, four rate changes and failing calibration, six DR8 cases at balance codes
8, 16 and 24, and two training runs with flag traces. On the synthetic table they are training at three rates and
the rate change and short run of tests/test_logic_bench.py. The period trace (OMERA_TRACE) of the 0.625 to
2 Gb/s rate change is identical too. The CPU of each case below is the simulator's (getrusage of run_case's
children), the lowest of three runs alternating between the two commits, one core each on the shared machine.

| case | 03143ec, s | a0e4fd8, s | change |
| --- | --- | --- | --- |
| model, 2 Gb/s over ch14db | 3.30 | 2.11 | -36 % |
| model, 1.5 Gb/s over ch9db | 2.83 | 1.82 | -36 % |
| model, 1 Gb/s over ch24db | 2.31 | 1.56 | -33 % |
| model, 0.625 Gb/s over ch4db | 1.93 | 1.26 | -35 % |
| model, 0.625 Gb/s over ch24db | 2.03 | 1.43 | -30 % |
| bring-up, 1 Gb/s | 2.28 | 1.44 | -37 % |
| bring-up, 0.625 Gb/s | 1.82 | 1.17 | -36 % |
| rate change 2 to 0.625 Gb/s, 20 us | 5.52 | 2.88 | -48 % |
| rate change 0.625 to 2 Gb/s, 20 us | 4.70 | 2.62 | -44 % |
| failing calibration | 3.33 | 1.98 | -41 % |
| DR8, balance code 16, seed 1 | 3.18 | 1.98 | -38 % |
| training, 2 Gb/s over ch14db, flag trace | 3.27 | 2.00 | -39 % |
| training, 1.5 Gb/s over ch9db, flag trace | 2.97 | 1.90 | -36 % |

What remains is mostly the detector's FFTs (0.6 s of the 0.625 Gb/s case over ch24db) and half a second
to start the simulator, import cocotb and numpy and find the channel's length, so the lowest rates gain least.

## lane bench, second cut

- **The eye was read before the tails settled.** The operating point held the first bit's level, so at bit 40
  the channel and CTLE tails were still 10 mV off their periodic levels and the eye read 7 mV low. Fix: the
  transmitter holds the PRBS7 mean until the first bit, and each segment has 40 settling bits (within 3 mV).
- **Sparse 1.3 is ngspice 45's default here** and spent a third of the transient factoring and solving. Fix:
  `.option klu`.
- **Source corners cost a third of the time points.** After every corner ngspice restarts with a tenth of
  the last step, and four clocks and the transmitter give about ten corners a ns. Fix: transmitter and
  clocks as B sources with the same corners, which set no breakpoints. A B source extends its last segment,
  so a flat point closes it.
- **Gear and a 15 ps maximum step were rejected.** Gear moved the slicer input by up to 30 mV on the
  channel ladder, and 15 ps by up to 19 mV between samples.
- **The bench timed out under load.** Three corners of the first lane at once on a machine running other
  simulations went past signoff's 75-minute limit. The transient now runs as three segments side by side
  and the bench's limit covers a loaded machine.

## benches and sign-off, third cut

- **The balance bench failed after its 40-minute decision runs** with "unknown subckt slicer". Its model
  comparison characterises the CTLE with the slicers as its load, and the bench did not list the slicer
  cell. Fix: slicer in the bench's cells, and the transistor fractions printed before the model part runs.
- **`scripts/adapt.py --out` with a relative folder failed** in the closed loop, because the simulator runs
  in the run folder and could not find its case file there. Fix: the run folder is made absolute.
- **The logic fault aimed at a row that already failed.** A fault must turn a passing item into a failing
  one, and logic_bench fails on its DR3 code checks without it. Fix: the fault aims at dr8_search_16, which
  the reversed sign breaks.
- **The boost loop's cocotb test could not read the generated windows** once the generator wrote each rate's
  search time as a comment on its case label. Fix: the test's pattern takes the rest of the label line.

## ctle, drawn in Magic

- **Magic wrote some generated cells at its coarser lambda grid**, so rectangles read back from a saved
  .mag came out at half or double size. Cause: a cell whose coordinates all fit the lambda grid is saved
  with a `magscale` line. Fix: the reader scales by the file's own `magscale`.
- **Devices landed away from where the script placed them.** `getcell` puts a child by its own origin
  only with `child 0 0`; without it the child's lower-left corner went to the box. Fix: every placement
  uses `getcell CELL child 0 0`.
- **Edges that should meet missed by a nanometre** and left slivers that DRC flagged: coordinates were
  printed with three decimals from sums of 5 nm values. Fix: every rectangle snaps to 5 nm, and pins,
  tracks and origins to a 10 nm grid, so that edges drawn from them agree exactly.
- **DRC hits while drawing**, each fixed in the script rather than waived: metal4 spacing next to wide
  metal4 (met4.5b, now 0.4 um), connector pitches (now 0.85 um between a device's source, drain and gate
  connectors), a contact too close to a gate in the switch rows (licon.7, 0.135 um now), via4 without its
  landing pad (1.18 um of metal4 and 1.6 um of metal5 now drawn with every via4), and a notch in metal4
  where a strap met a bus.
- **The extracted boost first came out 16.2 dB at the top code and 3.9 dB at code 0** (schematic 20.0 and
  -0.6 at ss_hot). Cause: 0.25 to 0.35 pF on each degeneration source node (wiring, the tails' drains and
  the MIM bottom plates floating behind open switches), which put a zero near 1.2 GHz with the 0.88 kohm of
  code 0 and loaded the top code's zero. Fix: shorter source stubs (22 to 31 fF saved), the metal5 bus moved
  off the plates (5 fF), and the degeneration family starting at 0.61 kohm, which moves the code-0 zero
  near 1.8 GHz: extracted 19.0 / 18.8 / 18.1 dB at the top code and +0.40 / -0.23 / -0.42 dB at code 0 at
  ss_hot / tt / ff_cold (`signoff run signoff/ctle.toml` and `signoff sim signoff/omera.toml ctle`). The
  cost: the DC gain now falls 7.5 dB over the codes (3.1 dB before), so the absolute eye height on 14 dB
  peaks at lower codes than before, and the balance codes sit further above the eye-optimal codes (DR3).
- **A wrong-length resistor is not caught by LVS**: signoff's LVS does not compare resistor bodies. The
  extracted netlist carries the drawn lengths, so the ctle bench on it shows such an error as a boost or DC
  gain shift; the layout fault is a crossed input pair, which LVS catches.
- **The pin capacitance went over 230 fF once the CTLE was extracted** (239 fF at tt, 252 at ss_hot, 227 at
  ff_cold on the frontend bench). The CTLE's input wiring adds about 10 fF on each pin net and 29 fF on
  each pair's gate net, 4 fF of it to the first stage's output, which the Miller effect multiplies. Fix:
  the pad estimate is now a 60 um pad on metal5 alone (45 fF with its via stack and route, against 73 fF
  for a stacked pad), which the pad ring must draw: 211 / 224 / 190 fF at tt / ss_hot / ff_cold
  (`signoff sim signoff/omera.toml frontend`).
- **The CTLE's cal-mode isolation failed on the extracted block**: 51 to 59 mVpp at the output with PRBS
  on the pads, against 1 mV (0.01 to 0.06 on the schematic). Cause: each input pass gate, off, couples
  5.3 to 5.8 fF from its pin to its pair's gate net, in the switch and its connectors, and the
  1.2 kohm tie to vcm does not hold the gate at 1 GHz. Taking those two capacitors out of the extracted
  netlist gives 0.40 mV at tt. A series-shunt-series switch, tried on the extracted netlist (a copy of
  each pass gate in series, a 8 to 24 um shunt pfet to vcm between them and a wider tie), gives 0.54 to
  0.71 mV at tt but puts the pins at 230.4 to 233.0 fF at ss_hot and costs 2.5 dB of boost at the top code
  from the doubled series resistance. Open: the switch must be rebalanced within the pin budget.
- **The drawn split switch first failed LVS**: its schematic held the held nodes' estimated wire
  capacitors, ideal elements that cannot be drawn. Fix: they are gone from spice/ctle.spice, since every
  bench simulates the extraction, which carries the drawn wiring.
- **The series-shunt-series switch, rebalanced and drawn, meets the cal-mode isolation at the locked
  corners.** The first trial's pin figures read about 6 fF high: its runs used ngspice without signoff's
  .spiceinit (ngbehavior=hsa). Each side is now
  a pass gate of 11 um pfet and 3.67 um lvt nfet from the pin to a held node, a 24 um pfet shunt from that
  node to vcm, a second pass gate of 10 um and 3.33 um to the pair's gate, and the gate's tie to vcm
  widened from 8 to 16 um; the held nodes' tracks sit between the gate and pin tracks, so that a pin and
  its gate are two track slots apart. Among the trials on netlist edits of the extracted block before
  this one, a cross-coupled dummy switch put the pins at 242 fF, and two other arrangements left 1.3 and
  about 1.9 mV. Drawn and
  extracted (`signoff sim signoff/omera.toml BENCH --corner CORNER` on commit 0373376): 0.49 / 0.38 /
  0.54 mVpp at tt / ss_hot / ff_cold against 1 mV, pins 208.0 / 225.5 fF at tt / ss_hot. The cost is
  bandwidth at the input: the top code's boost at 1 GHz fell to 15.6 dB at ss_hot and 14.2 at ff_cold
  (19.0 and 18.1 before), code 0 now droops 2.3 and 3.4 dB at 1 GHz, and the trained boost codes rose to
  23 / 20 / 26 at tt / ss_hot / ff_cold. The lane still carries PRBS7 without error at all three, with
  489 / 481 / 398 mVppd at the slicer inputs. At the crossed corners the pins are 174.3 fF at ss,
  1.71 V, -40 C and 232.8 fF at ff, 1.71 V, 125 C, outside 180 to 230 (192 to 222 fF before the split);
  the boost at ss, 1.71 V, 125 C with low passives is 12.9 dB, and the isolation at ss, 1.71 V, -40 C
  1.23 mV (doc/crossed_corners.md); the lane still runs error-free at ss, 1.71 V, -40 C, with a 287 mVppd eye
  at code 26. The suspect for the pins, not yet isolated by a run, is the two pass
  gates' series resistance, which follows the pfet's threshold and decides how much of the input pair's
  Miller capacitance the pins see. Those cases are on the pending list; a pass gate whose resistance
  varies less (a larger lvt nfet share, or a bootstrapped gate) is the next trial.
- **CI stretched to 140 minutes on the extracted CTLE.** The balance bench's decision on real data at tt
  (0.82 us of PRBS31 through the whole front end) takes about 75 minutes on the extracted netlist, against
  about 35 on the schematic, and sign-off starts runs in the order of the rows that need them, so it began
  51 minutes in. Fix: its rows come first among the project's, and the logic bench, whose fault run ends
  CI, uses four workers.
- **The balance decision was still the longest run in CI.** Fix: the bench's transmitter and decision
  clock are now B sources (a B source sets no breakpoints; on a 60 ns slice of the tt decision deck,
  extracted CTLE, run by hand with ngspice on commit 0d582de and the bench as changed, 189 CPU s against
  237 with PWL and pulse sources, and avg_a - avg_b within 0.65 mV of the old deck over the slice), and the decision part reads 40 decisions, 4 ns apart, instead of 80; the detector's average
  spans 0.2 us, so 40 decisions still cover most of one averaging time. `.option klu` was tried on the
  same slice and ran longer than 430 CPU s before it was stopped; it is not used. The whole decision at tt
  then took 36 minutes (`signoff sim signoff/omera.toml balance --corner tt` on f180aa4, extracted CTLE,
  with other runs beside it), asking for more in 40 of 40 decisions at code 0 and 0 of 40 at code 31.
- **Two helper names collided with Magic's own commands.** Magic has `snap` and `grid` commands, and the
  script's procedures of those names replaced them, so Magic's own scripts that call `snap` stopped the
  first build of the single script with "wrong # args". Fix: the helpers are snap_5nm and snap_10nm.
- **The layout fault first broke the build instead of LVS.** The mid_n strap stood at first_in_nb's pin on
  mid_n, and the crossed pair takes that pin off mid_n, so the strap had nowhere to stand. Fix: a strap is
  placed at a named device's pin by its role (source, drain, gate, or a resistor's upper or lower end), which
  a wrong net leaves in place, so the fault builds and LVS refuses it.
- **Moving the OTA straps changed the cal-mode leakage.** Early redraws put the mirror straps over the OTA
  input's drain, 1.8 um further from the output straps, and one of them also gave both stages the same OTA
  strap offsets. The p side's outputs lost about 0.8 fF each (mid_p 69.6 fF against 70.4, outp 41.7 against
  42.6) and the n side's almost nothing, and the cal-mode output at tt rose from 0.54 to 0.57 and 0.59 mVpp
  (`signoff sim signoff/omera.toml ctle_cal --corner tt`). The shared offsets also added 0.12 to 0.14 fF on
  the first stage's source nodes. Fix: every strap stands where it stood before, the OTA mirror straps
  3.3 um beside the output straps.
- **The drawing is now one script.** layout/ctle.tcl places the kit's generated devices row by row and
  wires them itself, with no track packer or general router under it. Each row's channel lists its nets in
  track order (the strapped nets nearest the row), the spines are listed from the block's edge outwards,
  and every metal5 strap stands at a named device's pin plus an offset. The script checks that nets sharing
  a track or spine stay apart and that overlapping straps keep 3.3 um, so a wider device fails the build
  instead of shorting. It is 887 lines, against 1,075 in two files before. The metal is the same as before
  (only the port shapes now land on the pin layers), so the area stays 133,581 um2 (184.9 x 722.3 um),
  the wiring capacitance 6,012 fF and the 270 devices match in LVS (`signoff run signoff/ctle.toml` on
  32d3140). Every sensitive net's extracted capacitance is unchanged to 0.1 fF (first_p 374.6 fF, second_p
  272.1, gate_p 36.0, inp 18.2, in_iso_p 35.1, mid_p 70.4, outp 42.6), and so are the benches on it: 15.65 dB
  of boost at the top code and -2.27 dB at code 0 at ss_hot, 0.54 mVpp in cal mode and 208.0 fF on the pins
  at tt, as on 244c1b5 before the redraw. The input switches (pass, shunt, pass2 and tie) widened by 10 and
  by 25 %, in the script and the schematic, still pass DRC and LVS.

## The input switch at the crossed corners

Runs in this section are the frontend, ctle and ctle_cal benches. The analysis runs used the decks that
`signoff sim benches/crossed.toml BENCH --corner CORNER` writes, on copies of the extracted CTLE of
244c1b5 with the edits named. The figures of the final drawing are `signoff sim` on a399bc7.

- **Code 0 drooped 7.3 dB at 1 GHz at ss, 1.71 V, -40 C, and the top code gave 11.3 dB.** Cause: the
  switch's pfets sat in the vdd n-well, 0.51 V above their sources at the 1.2 V common mode. At that corner
  the pass pfet's threshold read 1.07 V against 1.20 V of gate drive (0.22 mS a 3.67 um finger), and the lvt
  nfet beside it was off (0.83 V against 0.51 V). From the pads to the pair's gates code 0 lost 7.6 dB at
  1 GHz, 4.9 dB of it in the first pass gate, while the stage itself peaked by 0.6 dB. Fix: the eight
  isolation pfets sit in a row of their own whose n-well is tied to vcm, so they see no body effect. The
  p+ junctions are then forward biased by at most the pin's swing above vcm, about 0.2 V. On the
  extracted netlist with only the body terminals moved, the top code gave 14.2 dB and code 0 -4.7 dB at
  ss_cold, and the cal-mode output fell to 0.67 mVpp.
- **The pins left 180 to 230 fF at the crossings (174.3 fF at ss_cold, 232.8 at ff_hot).** Cause, from three
  runs of the frontend bench at five corners: with no CTLE the pins read 99.3 to 120.0 fF, and with the CTLE
  in cal mode 118.7 to 140.8, so the switch and its wiring add about 20 fF that does not move. In normal mode
  the pins also see the held node and the gate node through the switch, 38.9 fF at ss_cold, 72.5 at
  ff_cold, 80.5 at tt, 84.7 at ss_hot and 109.6 at ff_hot. With the second pass gate taken out the pins read
  172 to 177 fF at ss_cold, tt and ff_hot alike. So the part that moves is the gate node (its wiring, the
  tie and the input pair) seen through the series resistance of the two pass gates, and the pass pfet's
  threshold sets that resistance. The suspect of the earlier note was the right one. The body tie shrinks
  the spread from 58.5 to about 45 fF but lifts every corner (244.6 fF at ff_hot, 241.4 at ss_hot). Fix: the
  pass gates narrower with the body tie, pfets 9.4 and 8.5 um (11 and 10 before) and lvt nfets 2.5 and
  2.3 um (3.67 and 3.33). The nfets conduct mostly at the fast corners, where the pins see the most, so
  they lost a larger share. Wiring cuts did not help much: 40 % less extracted wiring on the held and gate
  nodes lowered the pins by only 3 to 8 fF.
- **Widening the shunt and tie 11 % did not bring the cal-mode output within 1 mV at ss_cold.** With the
  n-well at vdd it went from 1.25 to 1.05 mVpp, for 0.05 to 0.07 dB less boost at the top code and up to
  0.5 fF more on the pins at the seven corners. The body-tied shunt and tie at their old widths (24 and
  16 um) give 0.62 mVpp there on the drawing, so they keep their widths.
- **The first drawing of the vcm-well row cost 0.5 dB of boost, and the next one 0.4 mVpp of isolation.**
  The gate straps stood first beside the mid straps, which doubled the gate-to-output coupling of the
  first stage (8.7 fF against 4.4 on the p side), then at the lower row's ties, where their tracks crossed
  the pins' stubs in the new row (0.15 fF from pin to gate, against none). The cal-mode output at ss_cold
  read 1.61 mVpp on that drawing. Fix: each gate strap stands 12 um outboard of its tie in the new row.
- **What the final drawing gives.** The pins are 182.9 to 228.3 fF over the seven corners, the cal-mode
  output at most 0.62 mVpp, and code 0 at most -0.97 dB, with no step that fails to raise the boost. The
  top code gives 15.2, 15.5 and 14.6 dB at tt, ss_hot and ff_cold (15.0, 15.6 and 14.2 before) and
  13.1 dB at ss_cold. At ss, 1.71 V, 125 C with low passives it gives 12.8 dB against 12.9 before. That
  corner is limited by the low load resistors, which lower the DC gain, and not by the switch (code 0 is
  -2.5 dB there). The pins leave no room for wider pass gates, because ff_hot is already at 228.3 fF,
  so this crossing stays on the pending list. The block is 134,839 um2 with 5,973 fF of wiring, against
  133,581 um2 and 6,012 fF (`signoff run signoff/ctle.toml` on a399bc7).
  On that CTLE the lane carries PRBS7 without error at tt, ss_hot and ff_cold (264 bits compared of
  each), with 576 / 532 / 516 mVppd and 0.80 / 0.77 / 0.82 UI at the slicer inputs, against 561 / 539 / 501
  mVppd before, and the model's eye within 7.1 / 8.2 / 5.5 % (clean-clone `.ci/run` of d7f8c02).

## CI within two cores

Runs named "shared" below are `signoff sim signoff/omera.toml BENCH --corner tt` on this section's commits,
one bench at a time beside other simulations on the eight-core machine, extracted CTLE, the rest schematic.
CPU seconds on a shared machine run up to twice those on an idle one, so they are compared only run against
run.

- **The lane simulated 474 bits for 264 compared.** Each of its three segments sent its own 40 settling bits
  and lead. Fix: one segment, 334 bits simulated. At tt (shared) the figures hold: 0 errors in 264, eye
  489.2 against 488.6 mVppd and 0.650 UI, 4.762 against 4.759 pJ/bit, 4.8 CPU s a bit. The one-segment run
  reads its own settling from the bit one PRBS7 period later: within 3 mV from bit 41, so the 40 settling
  bits stay. Its model eye on the same bits reads 470.1 mV against 427.2 mV over three segments (agreement
  3.9 % against 12.6 %). The transistor eye did not move. The model waveform of each segment holds that
  segment's first bit before t = 0, where the bench idles at the pattern's mean, and that start still
  shifts the model's levels by about 40 mV after 40 bits: on the run's own parameters, segments 1 and 2 of
  the three (first bit a one) read their lowest one at 209 and 220 mV and their highest zero at -298 and
  -285 mV, against 252 and -218 mV over the one segment (computed with train.model_waveform on the
  parameters of that lane run). One segment leaves a single such start, 40 bits before its window.
- **The lane spent most of its time loading devices.** Fix: `.option bypass=1` beside KLU. On a 12 ns slice of
  the tt deck it took 13 % less CPU with the slicer input within 4 mV, and the whole tt lane (shared) with the
  characterisation and closed-loop cuts below took 1,296 CPU s against 2,429 for the one-segment run before
  them, at 3.2 CPU s a bit: 0 errors in 264, eye 491.7 against 489.2 mVppd, 0.650 UI, 4.758 pJ/bit, model
  agreement 4.4 %. Its settling reads within 3 mV from bit 44 against 41, the extra bits being the bypass's
  own few millivolts, so the window starts 4 bits before that tolerance is met.
- **The balance decision at tt was the largest single cost**, 88 CPU minutes for both codes (shared). On a
  40 ns slice of its deck the 20 ps maximum step binds (2,036 time points, 3.6 Newton iterations each, 54 %
  of the time in device loading). Fix: 30 ps, which takes 22 % less CPU with the CTLE output within 12 mV
  of a 15 ps run (20 ps: 5 mV) and avg_a - avg_b within 26 uV. `.option bypass=1` took 15 % less but moved
  avg_a - avg_b by 1 mV in 40 ns, and 40 ps or Gear took longer (rejected steps), so neither is used. The
  whole decision at tt (shared) with 30 ps gives the same fractions (1.000 at code 0, 0.000 at code 31) and
  levels of +46.63 and -18.41 mV against +46.84 and -18.50, in 3,540 CPU s against 5,170.
- **The CTLE sweep spent 2.0 s of CPU on each code's AC analysis.** Fix: the AC sweeps on KLU (1.2 s a code)
  and the noise and offsets, which KLU breaks, in a second deck on Sparse. The transfers agree within 0.12 %
  (above 10 GHz), 0.003 dB at 1 GHz, and the noise figures are identical. The model bench at tt (shared)
  finds the same eye-optimal, balance and trained codes in every case, with eye heights within 0.2 mV, and
  its characterisation took 307 CPU s against 627. The lane now characterises its own rate only, since it
  trains and compares at that rate.
- **The CTLE bench spent 274 CPU s at tt** on 128 operating points and three-point AC analyses. Fix:
  `.option klu` in its deck, 204 CPU s (shared), with boost 15.028 against 15.034 dB, code 0 at -3.154
  against -3.151 dB, DC gain 6.324 against 6.322 dB and no non-monotonic step at any rate, as before.
- **The balance bench's model part stopped with "incomplete or empty netlist".** It sweeps the CTLE with no
  noise or offset codes, and the second deck then held no analysis. Fix: that deck runs only when a noise or
  offset figure is asked for.
- **The loop fault reran the whole logic bench**, bring-up, rate changes, calibration and 60 DR8 seeds, to
  read one row. Fix: the DR8 searches are benches of their own, one balance code each, so the fault reruns
  20 seeds (347 CPU s at balance code 16, 20 of 20 settled, shared).
- **The lane transient's step count is set by its 10 ps maximum step.** On the tt deck cut at 24 ns
  (46 bits), 95 % of the 2,490 accepted steps sit at 10 ps, with 5.3 Newton iterations a point and two
  thirds of the transient in device loading. No option tried holds the figures, so the bench keeps 10 ps.
  On that slice 20 ps halves the points (1,234, 5.1 iterations each) and the CPU (71 against 121 s), but
  moves the slicer input by up to 7.9 mV at the sampling instants, and 15 ps takes longer (220 rejected
  steps, 12.8 iterations a point). Gear cuts the iterations by 8 % and moves the input by up to 5.8 mV.
  reltol=2e-3 and vntol=1e-5 with abstol=1e-11 leave the points and iterations as they were. The whole
  tt lane at 20 ps (`signoff sim signoff/omera.toml lane --corner tt` on 9bd41c1 with only the step
  changed) reads 0 errors in 264, eye 477.5
  against 491.7 mVppd, 0.642 against 0.650 UI, 4.758 pJ/bit, model agreement 1.5 % against 4.4 %, in
  384 CPU s on a machine then nearly idle. The eye falls by 14 mV, so 20 ps is rejected.

- **CI failed in its own time summary** after every check had passed (exit 2, the CI run of a189c21). The
  summary passed the kernel time to awk as a variable named `system`, which awk reserves, and it read bash's
  `times` inside a command substitution, where the children of the CI shell are not counted. Fix: the
  variable is named `kernel`, and `times` writes build/ci/times.txt from the CI shell itself. The clean-clone
  run of 9bd41c1 printed 152.6 CPU-minutes against 148.9 user and 3.7 system minutes from `time` around it.
- **Detailed routing is most of the flow's CPU.** In `python3 benches/flow.py` on 9bd41c1 (one thread) it
  took 918 of 1,073 CPU s. It spends 539 s in its first four passes (2,294 violations, mostly metal 1 shorts
  and spacing, with global routing loading metal 1 to 42 % and metal 3 to 10 %), 128 s repeating pin access
  at three access points a pin, and 183 s clearing its last 3 violations. Nothing is changed yet. The
  candidates are a larger metal 1 adjustment in global routing and one access point a pin in detailed
  routing.

- **The balance decision settled for 0.5 us before its 40 decisions**, the longest single run of CI
  (1,450 CPU s for the two codes in the CI run of e8d7ba3). Read from that run's own trace of avg_a - avg_b,
  of which a shorter run is a prefix: the decisions ask for more in 1.000 of 40 at code 0 and 0.000 at code
  31 for every settle from 0.2 to 0.5 us. The mean level at code 0 is +25.4 mV from 0.3 us and +22.1 mV from
  0.5 us (it moves with the data), and at code 31 it is -25.7, -27.9 and -31.4 mV from 0.3, 0.35 and
  0.5 us. Fix: the decisions start at 0.35 us, which cuts the simulated time from 0.66 to 0.51 us a code.
  The model's levels are read at the same instants, so the two stay comparable.

- **CI went over its budget again** with the new weights (the clean-clone run of 6ffdc00 on eight cores:
  186.1 CPU-minutes against 148.6 for 392644d). The flow took 29.5 CPU-minutes against 15.6, because its
  detailed routing kept four metal 3 spacing violations for 18 passes on the netlist of the longer loop
  windows, and the balance weight fault reruns the model at three corners (14.8). The balance decision's
  shorter settle saved about 2.5 CPU-minutes. Not fixed yet; the budget is on the pending list.

  A clean-clone run of 03143ec on six cores of this machine (`taskset -c 2-7`, with two flows and a
  single-bench run beside it) took 163.9 CPU-minutes and 2,967 s wall. By bench: lane 35.4, flow 28.5,
  balance 19.6 (1,131 CPU s of it the decision at tt), model 15.2, the model under the balance weight fault
  14.3, word order 9.4, calibration mismatch 9.4, slicer trim 8.3, CTLE 5.4, CTLE calibration 4.7. The lane
  alone read 646 to 777 CPU s a corner there, against 922 on average in runs E, so the same benches vary by
  a quarter with what runs beside them. The flow's share is fixed under the flow's own notes.
- **The balance decision's step and device bypass change nothing worth having.** Each trial is the whole tt
  bench (`signoff sim signoff/omera.toml balance --corner tt` on 03143ec with only the deck changed), two
  trials side by side. A 50 or 80 ps maximum step took 953 and 871 CPU s for the two decisions against 820
  with 30 ps, so the step is set by the error control and not by the limit. Device bypass took 762 s but
  moved the levels from +23.37 and -27.91 mV to +33.94 and -22.83 mV, so it is rejected. Every trial gave
  the same decisions (1.000 at code 0, 0.000 at code 31).
- **Ending the model's closed-loop runs once the lane runs saves nothing.** The boost code is frozen once
  the sequencer leaves adapt, so a run could stop 12 us after it enters run. At tt on 03143ec, 46 of the 48
  runs reached run only at about 98 us, because the search's windows are fixed in length and use the whole
  adaptation time-out, and the bench took 274 CPU s against 291. The runs keep their 110 us.
- **The word order bench costs twice as much at ff_cold** (231 CPU s alone on one core, against about 150
  at tt). On the 2 Gb/s deck ngspice's accounting gives 16,165 Newton iterations for 2,305 time points at
  ff_cold against 8,506 for 1,871 at tt, with two thirds of the time in device loading. KLU left the
  iterations as they were and did not shorten the run, so the deck is unchanged.
- **The same run costs a quarter more CPU on one day's two cores than on another's six.** With the flow's
  core margin and the closed loop's queued periods, the clean-clone runs of 41e2e95 (runs F), side by side,
  printed 129.0 CPU-minutes on six cores and 158.2 on two, with the same 185 figures in their spec tables.
  The two-core run's balance bench at tt took 1,417 CPU s against 1,010. Rerun alone on the same two cores
  an hour later, with nothing else on the machine, it took 1,642 CPU s, and on two other cores beside other
  runs earlier that night 848. A fixed Python loop took 2.5 to 4.7 s on one core over a few minutes. So the
  CPU time of a fixed piece of work on this virtual machine moves by up to a factor of two with the load
  on its host, and the extra processes that two benches at a time put on two cores are not what sets the
  figure. Not fixed; the budget stays on the pending list until the benches sit about a quarter below it.

## Results and CI runs up to the coarse and fine trim

The front page used to carry the results of every run that had made a figure, each naming its own commit, and the history of CI's time. That history is kept here as it stood at 5a2e830. The front page now carries one table from one clean-clone run.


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

![CTLE layout](ctle_layout.png)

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

![logic layout](logic_layout.png)

The eye below is from the tt lane of runs B (doc/eye_tt.png, drawn by scripts/plot_eye.py), and the
training trace from the training run of `make plots` (scripts/adapt.py at 2 Gb/s over 14 dB on the
committed tt parameters, on 8e316af; doc/training_trace.png, drawn by scripts/plot_training.py).

![tt eye](eye_tt.png)

![training trace](training_trace.png)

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

### CI time up to the coarse and fine trim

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

## Faults in a circuit for the model's rows

- **Two circuit faults aimed at the lane's model agreement (at most 20 %) were not caught.** With the
  CTLE's tail mirror at half its multiplier in spice/bias.spice, the lane bench at tt (on a copy of
  commit 0d582de with the fault applied; extracted CTLE, the rest schematic) trained on the model
  characterised from the same faulty blocks, ran error-free with a 529 mV eye at 3.23 pJ/bit, and the model
  missed the eye by 12.5 %: the model takes the CTLE's response from the faulty block, so it follows the
  fault. With the slicer's input pair at 50 um the lane bench stopped in characterisation, with the
  slicer's sampling instant outside its -150 to 250 ps search; a bench that crashes does not catch a fault.
  A third trial, the mirror at a quarter, trained boost code 27 with a 377.5 mV model eye; its transient
  was lost with the machine before it reported. A fault that moves the agreement has to change the lane
  where the model's block simulations do not look; none is built yet (fault_circuit_model on the pending
  list).
- **A weight unit of the balance cell moves a model row.** The model characterises the balance cell, so a
  slip in its unit counts reaches the closed loop as a different c. With the 2.0 Gb/s units at m=16 in place
  of m=6 (tests/faults/balance_weight_unit.patch, applied to a copy of f7b0459), the model bench at tt
  trained codes 12, 18 and 24 over 4, 9 and 14 dB against eye-optimal codes 4, 8 and 15, and the eye at the
  trained code fell to 79.4 % of the best, against 97.6 % without the fault. The project row
  trained_eye_share (at least 85 %) catches it.

## balance, weights from the plain spectrum

- **The balance codes sat 6 to 17 codes above the eye-optimal codes** in all 12 cases at tt, ss_hot and
  ff_cold on the extracted CTLE. The drawn weights came from the sinc^2 spectrum shaped by a target fitted
  on the schematic, about 1.7 times the plain sinc^2 values, while the extracted CTLE's DC gain falls
  7.2 dB over the codes. The balance is a power ratio and cannot see that fall, but the eye in mV can.
  Fix: each rate's weight from the plain sinc^2 spectrum through the tuned filters (c = 7.77, 5.92, 4.08
  and 2.70 at tt), drawn as unit counts 13/16, 7/12, 7/16 and 7/24 (c = 7.41, 5.32, 3.99 and 2.66). The
  noiseless map of scripts/weights.py on parameters characterised at 902a2c1 puts 9, 9, 7 and 5 cases of
  nine within one code at 2.0, 1.5, 1.0 and 0.625 Gb/s (11, 10 and 9 of 12 at tt, ss_hot and ff_cold),
  with the eye at the balance code at least 96.8 % of the best. The plain values themselves land 5, 3, 5
  and 3 of nine, and the drawn ratios lie 5, 10, 2 and 2 % below them where the map lands the most.
  The misses are at 1.0 and 0.625 Gb/s, on eyes within 3 % of their best over several codes.
- **No rate's three-sigma windows fit the adaptation time.** The least slope a code at the new balance
  codes, over the 12 cases and three corners, is 4.75, 4.03, 3.60 and 2.54 % at 2.0, 1.5, 1.0 and
  0.625 Gb/s (with the squarers below). At f1 = 50 MHz the search with its checks then needs 123, 168, 210
  and 416 us for three sigma
  a decision, and adaptation starts 12.3 us after reset. The windows are the longest that fit 85 us
  (5.8 % a step), which gives 2.4, 2.1, 1.9 and 1.3 sigma at those slopes, and the sequencer's adaptation
  time-out is 96 us. A higher f1 would lower the slope at 0.625 Gb/s (RV3).
- **The lane bench stopped with the logic in re-calibration** in the CI run of e8d7ba3 (all three corners:
  "the logic ended in state 5, not in run"). Training on the model ran 100 us, but with the longer windows
  adaptation may end 96 us after reset and re-calibration follows, so run came at about 112 us. Fix: the
  training runs 120 us (linkmodel/train.py). Trained at 2 Gb/s over 14 dB on the parameters of 4d8c23f, it
  reaches run at tt, ss_hot and ff_cold with codes 14, 12 and 17.
- **The loop trained two codes low at ff_cold over 4 dB.** In the link model at 1.5 Gb/s over 4 dB, the
  squarers' measured curves put the detector's turn at code 2.4 against 4.1 with an ideal square law at
  their small-signal gains; at tt the two differ by half a code. The squarers compressed by 8 % at 0.1 V at
  ff_cold, where the CTLE's output is largest. Fix: the squarer tails at 16 uA in place of 8 (about 0.17 V
  of overdrive) and the comparator sinks twice as wide for the copies' larger pedestal. The turn moved to
  3.35 against 4.27, and on the model bench at ff_cold the worst eye share rose from 73.2 to 91.5 % and the
  cases within one code from 7 to 8. The squarers' gain fell by 16 %, and the ratio of their gains moved
  c by up to 3.5 % at ss_hot, so the noiseless map now lands 10, 10 and 8 of 12 at tt, ss_hot and
  ff_cold. A quad at 32 uA lost five sixths of
  its gain, because its copies and diodes left saturation, and was not kept.


## lane model over 4, 14 and 24 dB

The lane bench compares its slicer-input eye with the model's on the same bits at the same instants
(model_eye_error_pct, at most 20 %). Runs named below are `make lane CORNER=tt CHANNEL=...` or the same
`signoff sim signoff/omera.toml lane --corner tt` with OMERA_CHANNEL set, at 2 Gb/s, extracted CTLE, the rest
schematic. Each trained its boost code on the model and ran 264 bits without error.

- **The model's eye fell below the lane's as the loss grew.** The model waveform held the segment's first bit
  for the whole length of its response before t = 0, while the bench transmitter idles at the PRBS7 mean
  (1/127 of a symbol) and the transient starts from that operating point. The inner eye is read from bit 40,
  and the start's error decays with the channel's low-frequency tail, so it grew with the loss. On the 24 dB
  run of e48f2c5 the model's samples over the first 20 bits of the window sat 82 mV above the lane's on
  average, and within 0.2 mV over the last 100. When the lane still ran three segments, each segment carried
  such a start, and the combined eye took the worst of them. The model over the three-segment plan, on the
  parameters of the e48f2c5 runs, gives 1,096.6 mV at 4 dB (code 11) and 66.4 mV at 24 dB (code 31), which
  are the 7.6 % high and 54 % low found in the design review (R10). Fix: `train.model_waveform` takes the
  level held before t = 0 (the common mode by default, as in `Link`), and the lane passes the pattern's
  mean. The bench also saves the pad voltages, so that the channel and the CTLE can be judged apart. The
  eye-optimal and trained codes come from the periodic eye of `eyemodel.pattern_eye`, which has no start,
  so they did not move.

The lane's own eye is the same at both commits, since only the model changed. Commit 60d9cd8 is e48f2c5
with this fix, before the weights from the plain sinc^2 spectrum; the fix landed as fe428ed.

| Channel | Boost code | Lane eye (mVppd) | Model, e48f2c5 | Model, 60d9cd8 |
|---|---|---|---|---|
| ch4db | 11 | 1,020.1 | 1,106.6 (+8.5 %) | 1,116.5 (+9.5 %) |
| ch14db | 23 | 491.7 | 470.3 (-4.4 %) | 507.1 (+3.1 %) |
| ch24db | 31 | 141.3 | 127.3 (-9.9 %) | 163.9 (+16.0 %) |

- **The model is still 16 % high over 24 dB, because the CTLE is characterised with the slicers' clocks held
  low.** On the 24 dB run of 60d9cd8 the model's channel into the pads matches the lane's pad voltage within
  1 % in gain and 2 ps (5.9 mV rms on a 101 mV rms signal), and the model's CTLE transfer on the lane's own
  pad voltage gives a 157.9 mV eye, so the CTLE accounts for most of the difference. The CTLE
  characterisation deck at code 31, run by hand as a transient on the lane's pad voltage with its slicer
  clocks low as in the AC sweep, gives the same 157.9 mV, and 157.5 mV at a tenth of the swing scaled back,
  so compression does not account for it. With the two slicers clocked at the lane's phase the same deck
  gives 142.1 mV against the lane's 141.3 (the lane's slicer input is 0.999 times the deck's, 1 ps later and
  1.7 mV rms apart), where against the unclocked deck the lane was 6 ps late. Holding one slicer's clock high
  in the AC sweep recovers only about a quarter of the difference (163.9 to 158.3 mV on the model's pads),
  so most of it is the clocked slicers' kickback, which a linear transfer does not hold. Open: the CTLE's
  characterisation leaves out its clocked load.
- **Over 4 dB the model is 9.5 % high, mostly because the CTLE compresses.** The lane's slicer input there
  is 0.84 times the model's (best fit on the waveforms of the 60d9cd8 run), against 0.93 over 14 dB and 0.97
  over 24 dB, and the CTLE swings most over 4 dB (about 1.4 Vppd at the slicers). The characterisation deck
  at code 11 with clocked slicers, run by hand on that run's pad voltage, gives 1,017.2 mV against the lane's
  1,020.1. At a tenth of the swing, scaled back, it gives 1,097.0 mV, and the full-swing output is 0.85
  times that one. Compression thus takes 80 of the 96 mV, and the clocked load most of the rest. The
  small-signal transfer cannot carry it, and the eye stays within the row.

## balance, filter tuning under mismatch

Runs T are `signoff sim` on commit c58900c: the detector_residual bench at 10 fixed-seed samples a corner for
the mismatch figures, and the balance bench's tuning part at tt, ss_hot and ff_cold for the nominal ones.

- **The replica's crossing went backwards with the code under mismatch.** Each trim cell had its own small
  pair, and a pair's offset adds to the replica's 18 mV step, so a cell whose offset is below -18 mV takes
  current away from the integrator when it turns on. On the four-bit design a sample at tt crossed at 55.6,
  57.5, 66.0 and 68.5 ns at codes 4 to 7 and 38.4 ns at code 8. Fix: one pair an array on a tail made of
  equal units, so the trim only moves the pair's current and every step adds gm whatever the offset.
- **One pair at the tail current of all the cells gave too much gm.** A 4 um pair at the old tt current put
  f1 at 50 MHz near code 2 of 32. Fix: a 2.5 um pair and a base of 10 units, which puts the tt code at 15 and
  needs 43 fF for c2 (was 40 fF), since the arrays now bring less device capacitance to LPF2.
- **A fifth bit with the unit step all the way up left too little range, and a coarser step everywhere put
  7 % steps where ff_cold lands.** Fix: four segments of eight codes. The unit step holds over codes 0 to
  15 and two units over 16 to 31 (g0 to g2 repeated while g4 is set), with the segments as a thermometer of
  g4 and g3. The crossing falls by 5.5 % a code at ff_cold's code 6 and by 3 % at the tt and ss_hot codes.
- **The new tail lines shorted the threshold chain.** The first netlist named the doubled lines th0 to th2,
  which the threshold string already used, and the threshold read 484 mV. Fix: they are tx0 to tx2.
- **LPF1 read 0.4 % apart at rate code 0.** The AC run's first operating point, found from scratch, left
  the array's common source slightly off, which the balance bench's rate check rejects. Fix: the filters
  deck solves an operating point first.
- **With LPF1's own pair the replica still scattered by 4.7 codes rms at tt.** Its 18 mV step meets the
  offset of a single 2.5 um by 0.25 um pair. Fix: the replica's array takes the pair six times larger in W
  and L at the same W/L and current, so it keeps the filters' inversion level with a sixth of the offset.
- **The step and the threshold came from two strings.** Their currents and the 0.35 um wide resistors
  matched poorly, and one sample's threshold read 172 mV against 144. Fix: one string on one current, so
  the threshold is always four steps, on 1.41 um wide units for a 35 mV step and a 141 mV threshold. The
  replica's loads are 32 by 4 um and the threshold detector's pairs 8 by 2 um, with its loads and second
  stage at four times their former area.
- **The scatter is still 3.3 codes rms at tt, about 11 % of the gm** (3.7 codes and about 30 % before). On the
  first enlarged replica, one sample diagnosed by hand at tt read a 10 % faster ramp than nominal at code
  16 with an offset ramp of only 3 %, and tripped about 17 mV early at the threshold detector, which is why
  the detector grew. What is left is shared by the detector and the replica's remaining offset. Open: a replica timed twice with the step reversed.

| Corner | Nominal code | f1 error after tuning | f2 error after tuning, worst rate |
|---|---|---|---|
| tt | 15 | 0.12 % | 0.92 % |
| ss_hot | 23 | 0.59 % | 2.70 % |
| ff_cold | 6 | 0.35 % | 1.61 % |

| Corner | Codes over 10 samples | Mean | Sigma | Least margin to a rail | Mean - 3 sigma, mean + 3 sigma | tune_fail |
|---|---|---|---|---|---|---|
| tt | 9 to 19 | 13.2 | 3.26 | 9 | 3.4, 23.0 | 0 |
| ss_hot | 19 to 29 | 22.5 | 2.95 | 2 | 13.6, 31.4 | 0 |
| ff_cold | 2 to 11 | 5.1 | 2.73 | 2 | -3.1, 13.3 | 0 |

The mismatch bench costs 28 CPU s a sample (six or seven replica runs and one AC run). Every sample of the
three corners lands at least two codes inside the range and none would raise tune_fail, but the three-sigma
spread overruns the top at ss_hot and the bottom at ff_cold: the corners alone span 17 codes, and six sigma
takes another 17 of the 31.

Every code from 0 to 31 timed at tt, nominal and on the two samples whose four-bit crossing went backwards,
crosses earlier than the code below it (runs T, the replica timed at every code without mismatch and on seeds 2 and 4). The largest step is 5.3 to
6.2 % of the crossing, at the lowest codes that cross within 110 ns.
- **The crossed corner with low passives at ss and 125 C now tunes 20 % fast.** The search ends at code 13
  with f1 20.3 % and f2 18.7 % high (runs T, benches/crossed.toml), where ff, 1.89 V, -40 C with high passives
  holds 4.8 and 4.5 % at code 19 (runs T). The replica's pair is six times longer than
  the filters', and the two part at the larger bias current that low passives give at 125 C. Open.
- **The CTLE benches stopped on the detector's new port.** The ctle and ctle_cal decks load the CTLE with the
  detector and still wired its four-bit port list, so every run there ended with "too few parameters for
  subcircuit type balance" (clean-clone `.ci/run` of 873329b, rc 1). Fix: the load gains g4 and sits at the
  typical gm code 15, where ctle_cal reads 0.62 mVpp at tt.

## balance, the comparator's offset under mismatch

The detector_offset bench runs the logic's calibration of the detector at zero input on each mismatch sample:
the sign from the decision at zero trim, then the magnitude bits from the MSB, each kept while the decision
stays on its starting side. It then finds the comparator's own trip point by bisecting a current pushed into
the averaging nodes, and prints what the calibration left at avg_a - avg_b beyond that trip point, in mV and
in boost codes at each rate's least slope on the typical parameters (1.10 to 2.27 mV a code,
tests/cases/detector_slopes_tt.json from scripts/detector_slopes.py). Runs K are `signoff sim` of this bench
with 10 samples at tt, ss_hot and ff_cold, on the four-bit gm trim (b2cffcf and b435cbd).

- **The calibration cannot reach the detector's offset.** Over the 10 tt samples the offset at zero trim is
  -805 to +839 mV at 2 Gb/s (sigma 508 mV), and 417 to 457 mV sigma at the other rates. The trim reaches
  about 50 to 90 mV, so it ends at magnitude 15 with the fail bit set in every sample at 2.0, 1.5 and
  1.0 Gb/s and in 7 of 10 at 0.625 Gb/s. The worst residual of a sample is 92 to 739 codes. At ss_hot the
  sigma is 303 to 375 mV and at ff_cold 426 to 552 mV, with the trim railing as often. The design review
  (R11) took the comparator's trim step for the cause. The step matters too, but the range fails first.
- **Cause.** The weight copies carry the squarers' whole 8 uA pedestal, 29 units of 1 uA into each
  averaging node, and only their difference flows in the 500 kohm loads. A 1.6 % error between the two
  nodes' currents is 0.47 uA, or about 470 mV, while the balance moves avg_a - avg_b by 1 to 2 mV a code.
  The error comes from the copy units and from their diodes' gate voltages (5 to 20 mV apart between gs1
  and gr1 on the same samples), which the copies turn into current. The squarer pairs' own mismatch adds
  little: the quad at 16 times its area left the spread as it was (scratch run, 10 tt samples).
- **The comparator's own offset is -26 to +29 mV** (sigma 20 mV) at every corner. The input pair and latch
  are minimum-length devices. Chopping the comparator's inputs, as R11 proposes, cancels only this part.
  With it, no sample at any corner would calibrate, since none has its raw offset within 50 mV at every rate.
- **Larger copies and diodes halve the spread but do not bring it into range.** With the copy units and
  their diodes at 16 times their area and the same W/L, the raw offset over the same 10 tt seeds is 34 to
  431 mV at 2 Gb/s (sigma about 240 mV), in a scratch DC run. Their gates would also load the 0.2 us
  averaging 16 times as much.
- **With the offset in range, the step still leaves 1.6 to 3.3 codes.** The residual of a search that keeps
  bits while the sign holds lies anywhere within one step of about 3.6 mV, against the least slopes of 1.1
  to 2.3 mV a code at tt and 0.37 mV at ss_hot and 0.625 Gb/s (R11).
- **The closed loop with the measured offsets rails.** The model bench now runs 2.0 and 0.625 Gb/s over
  14 dB with the largest raw offset of each sign at 2 Gb/s from runs K (+838.7 and -805.4 mV). The
  calibration rails and raises its fail flag, and the loop trains code 31 for the positive offset (rail flag
  set) and code 0 for the negative one. With a 20 mV offset, inside the trim's reach, it lands 15 and 13 at
  2 Gb/s (optimum 14) but 10 and 6 at 0.625 Gb/s (optimum 13), because the step's residual is several
  codes there (scratch closed-loop runs on tests/cases/model_params_tt.json).
- **Open.** The offset must be cancelled ahead of the copies. The design under study chops the squarers:
  each quad's signal and reference pairs swap roles on a chop pin, so the signal term of ds - dr changes
  sign while every offset behind it (the pairs, diodes, averaging, copies, loads and comparator) does not,
  and the logic counts half of each window inverted. The static offset that the trim leaves must then stay
  within the data ripple at the comparator (3 to 6 mV rms at tt, about two codes' worth) for the decisions
  to stay linear, which needs a coarse trim of about +-1.5 uA beside a fine one of about 1 mV a step. Each
  window gains one swap and its settling (0.26 to 0.51 us).
- **The calibration at ss_hot (DR5).** The cal_mismatch deck with 16 mismatch samples at ss_hot leaves 0.5 to
  4.5 mV at the slicer inputs, CTLE offset included, against the specification's 12 mV after trim (signoff
  sim of cal_mismatch at ss_hot, run K). The balance code's shift against the mismatch-free run is decided
  by the detector's own offset, which its trim does not reach at ss_hot either, so the shift there is the
  rail (code 0 or 31) and not a figure of one code or so.
- **The kit models a device's m as one unit.** Its mismatch term divides by sqrt(l w mult), and mult is a
  subcircuit parameter of its own that m does not set, so an m = 8 diode is modelled with one unit's
  threshold error, fully correlated, where a drawn device of eight units has sqrt(8) less. Every m = k
  device of the detector (the diodes at 8, the copies at 4 to 13, the trim and array tails) therefore
  reads pessimistic by up to sqrt(k) in runs K. The pfet_01v8_lvt copies and diodes also have the kit's
  largest threshold mismatch coefficient (10.9 mV um against 5.9 for pfet_01v8). Both bear on the
  redesign, and neither brings the offset within the present trim's reach on its own.

## balance, a chopper for the detector (study, not built)

The study ran on copies of the detector's netlist outside the project (scratch runs S: seeds 1 to 10 at tt and 1 to 5
at ss_hot and ff_cold). Its devices carry mult equal to m, so their
mismatch is modelled per unit. What it found decides the next cut of the detector.

- **Transmission gates in front of the w = 2 um, l = 2 um squarers either slowed LPF2 or loaded it.** The
  filter outputs and the centre tap sit at 1.05 to 1.10 V, where the nfet half is off, and the squarer gate is
  20 fF. Switches from w = 0.42 to 4 um cut f2 by up to 15 % or left the gate behind a pole below 1 GHz. Fix
  in the study: squarers at w = 1 um, l = 1 um (the chopper cancels their larger offset) and pfet_01v8_lvt
  switches alone at w = 2 um, l = 0.35 um. Then f2 moves 2.9 % at tt and the squarer gate follows LPF2 to
  682 MHz.
- **The chopper works as intended.** With 50 mV across one squarer, avg_a - avg_b moves by +60 to +74 mV at
  chop 0 and -62 to -74 mV at chop 1 (LPF1 at 2 Gb/s, tt), and the two differ by at most 6.4, 7.2 and 4.0 %
  at tt, ss_hot and ff_cold. Demodulated, the spread of c over the samples falls from 4.6 to 5.2 % to 2.4
  to 3.3 %, because each state uses the other pair.
- **Not all of the zero-input level is offset.** Its part that flips with chop is -3 to +51 mV at tt and up
  to 169 mV at ff_cold. It grows with the LPF1 copy count, so it is LPF1's own output offset squared by the
  quad, which the squarer takes as signal. One trim code for both states would leave up to 20 codes. Fix
  in the study: one trim code for each chop state, found by two searches at calibration.
- **A coarse and fine trim reaches about 1 mV.** A coarse sign and 6 bits (110 nA units) and a fine sign and
  7 bits (2.2 nA units, fed from one coarse unit) leave 0.62 to 1.13 mV in each chop state at tt, and the
  demodulated bias is -0.38 to +0.41 mV, about a third of a code at the typical least slopes. The largest
  codes are 28 of 63 and 51 of 127. At ss_hot an nfet-switched fine DAC railed in one sample, because at
  1.1 V its gates had too little overdrive. With pfet switches two ss_hot seeds reached 0.70 mV at every
  rate. The tt and ff_cold seeds have not yet been rerun on that cell.
- **Larger copies do not save a coarse bit.** With each unit's mismatch modelled, the raw offset is 281 to
  357 mV sigma at 1x, 271 to 366 mV at 4x and 269 to 379 mV at 16x area. Most of what is left comes from
  the squarers and the filters' offsets, and the averaging time grows 2 to 7 times.
- **What it costs.** 16 trim and chop pins in place of 5. About 30 calibration decisions a rate in place of
  5. The trim units take about 2,800 um2, and the detector draws about 8 uW more (17 uW at worst). After a
  swap the averaging needs 1.56 to 1.90 us to settle within 0.1 mV, about 15 us over the nine windows of a
  search that already fills most of its time, so the windows or the averaging must change with it.

## balance, a coarse and fine comparator trim

The comparator's trim is now two current DACs behind one sign switch, and the logic finds their codes in
one successive approximation at calibration. The sign pin picks the averaging node the trim sinks from,
and the two magnitudes add.

| pins | weight | unit | step at avg_a - avg_b (typical) |
| --- | --- | --- | --- |
| ts | sign: 0 sinks from avg_a (fewer ones), 1 from avg_b | | |
| tc5..tc0 | coarse, binary | 100 nA | 30 mV |
| tf7..tf0 | fine, binary | 0.63 nA | 0.2 mV |

The logic drives them as trim_det[14:0] = {ts, tc5..tc0, tf7..tf0}, and the lane names the nets td_s,
tdc0..tdc5 and tdf0..tdf7.

Both DACs take their current from the weight copies' gate gr1, as the old trim did, so a code stands for
the same share of the squarers' pedestal at every corner. Four copy units feed a diode of 40 coarse units
(nfet_01v8, w = 1 um, l = 16 um), long enough for about 1 % a unit. One more coarse unit feeds, through a
pfet mirror, a diode of 160 fine units (w = 1 um, l = 8 um, in weak inversion), so the fine step is a
count of units below the coarse one and 255 fine steps span about 1.7 coarse units. A coarse step that
comes out large by mismatch therefore still lands inside the fine range. Every unit conducts at every code,
and its bit steers it onto the trim line or away, so a code change moves no unit's gate.

We chose the trim over a chopper. A chopper would still need one trim code per chop state, because
LPF1's own output offset squared flips with chop, and its settling after each swap (1.6 to 1.9 us) does
not fit the 100 us training time. The search is the logic's: all trims at zero, the sign from the decision
there, then tc5 to tc0 and tf7 to tf0, each kept while the decision stays on its starting side. The fail
flag is raised when either DAC keeps every bit and the side still holds.

Every device of the detector drawn as k units now carries mult = k beside m = k, because the kit divides a
device's mismatch by sqrt(mult) and m alone modelled a k-unit device as one unit.

### Results

Runs C1 are `signoff sim` of detector_offset with 10 samples at each corner (on b87148a) and of balance at
tt (on 4f15a8a). Runs C2 are scratch runs of the detector alone on the same netlist: DC runs on the same
mismatch seeds, with the coarse code found by operating points, and transient runs without mismatch. The
residual is avg_a - avg_b at the found code less the comparator's trip point there, worst over the four
rates, and the codes are at each rate's least slope at tt. The steps in runs C1 are one LSB about the
found code.

| runs C1, 10 samples | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| offset at zero trim, mV, any rate | -476 to +371 | -286 to +256 | -553 to +442 |
| coarse codes | 0 to 19 | 0 to 15 | 0 to 22 |
| fine codes | 5 to 154 | 5 to 203 | 2 to 157 |
| fail flags | 0 | 0 | 0 |
| worst residual, mV | 0.23 | 0.30 | 0.51 |
| worst residual, codes | 0.21 | 0.17 | 0.23 |
| coarse step, mV | 28.6 to 33.8 | 23.8 to 28.5 | 27.4 to 34.2 |
| fine step, mV | 0.18 to 0.23 | 0.13 to 0.19 | 0.17 to 0.24 |
| bench CPU a sample, s | 48 to 59 | 50 to 61 | 68 to 86 |
| runs C2, fine step over 255 codes, mV | 0.19 to 0.23 | 0.14 to 0.19 | 0.17 to 0.23 |
| runs C2, 255 fine steps in coarse units | 1.63 to 1.78 | 1.62 to 1.85 | 1.62 to 1.90 |
| runs C2, fine step at 127 to 128, LSB | 0.36 to 1.75 | 0.01 to 0.98 | 0.22 to 2.08 |

The fine DAC's matching sets the worst residual. Its unit is in weak inversion at 8 um2, and the step
from 127 to 128 reaches 2.08 LSB in one ff_cold seed, where that sample's search left 0.51 mV. Twice the
fine units' area would narrow the spread of that step by about 30 %. At ss_hot the worst residual, 0.30 mV,
is three quarters of a code at the least slope there (0.4 mV at 0.625 Gb/s).

With mult the offset at zero trim at 2 Gb/s and tt is -397 to +364 mV (sigma 258 mV), where runs K read
-805 to +839 mV (sigma 508 mV) on the same seeds. The balance bench, which has no mismatch, reads as before:
f1 and f2 within 0.12 and 0.92 % after tuning at gm code 15, and 1.000 and 0.000 of the decisions asking
for more at boost codes 0 and 31 (avg_a - avg_b of +22.2 and -28.1 mV). Its characterisation of the detector
reads 30.57 mV a coarse unit and 0.209 mV a fine unit without mismatch, the same within 0.01 % for either
sign.

The trim needs time to settle after each step, mostly for the averaging nodes' own 90 ns time constant.
In runs C2 a coarse MSB step (about 0.8 V at the nodes) settles within 0.1 mV in 0.82, 1.04 and 1.26 us at
ff_cold, tt and ss_hot, and a fine MSB step (about 25 mV) in 0.39, 0.48 and 0.49 us. Full
settling at every trial would take about 15 us for the whole search. The logic instead waits 1.0 us in the
sign trial and the first coarse trials, down to 0.2 us in the last fine ones, because a coarse decision
needs only the side of a boundary, and the search takes about 11.5 us against a 13 us time-out (runs C3
below show that this is enough). The trim draws 10.6 uA from the supply at code 0 (19 uW at tt): 4.1 uA in
its reference, 0.1 uA in the fine feed and 6.4 uA of coarse units steered into vdd, which falls as coarse
bits take their current from the averaging node instead. The old trim drew 0.2 uA. The units take about
5,000 um2 of gate area, two thirds of it fine units and their diode.

Runs C3 check the search at the logic's own timing. They are scratch runs on 979f3e5 in which the trim pins
step through the codes of the static search in one transient of the detector, with detector_cal's settle
and count cycles and the comparator clocked at clk_div throughout. There are 16 of them: tt and ss_hot,
without mismatch and on the seeds 1 to 3 of runs C1, at 2 and 0.625 Gb/s, with a 50 ps step. We read the
decisions in every count window and avg_a - avg_b at the clock edge of each counted decision.

| runs C3, 16 runs | tt | ss_hot |
| --- | --- | --- |
| change of avg_a - avg_b over a count window, mV | 0.07 at most | 0.07 at most |
| shift at the clock edge, zero trim, mV | 0.13 to 1.55 | 0.19 to 0.86 |
| shift at the clock edge, fine trials, mV | 0.39 to 2.28 | 0.30 to 1.17 |
| trials deciding against the static search, a run | 1 to 3 | 1 to 3 |
| their static distance to the trip point, mV | 0.02 to 0.73 | 0.02 to 0.70 |
| left with the transient's decisions, against the single-shot trip, mV | -2.33 to +1.39 | -1.02 to +0.98 |
| the same against the clocked trip, mV | -0.18 to +0.16 | -0.14 to +0.12 |

The trim settles within the logic's waits, and no coarse trial changed its decision. The clocked
comparator, however, moves avg_a - avg_b at its own clock edge away from the operating point, always
lowering the node that carries the trim line (avg_a at ts = 0, avg_b at ts = 1). The shift holds steady
while the clock runs. With the found code held from its operating point it read within 0.09 mV of the
search's last trial (1.17 against 1.18 mV at tt, seed 1, 2 Gb/s), so a longer settle will not remove it.
At a 19 ps step it read within 0.004 mV of the 50 ps runs (ss_hot, no mismatch, 0.625 Gb/s).
Every run had one to three trials that decided against the static search, each one where the static
avg_a - avg_b lay within 0.73 mV of the trip point on the side that the shift crosses. With the
transient's decisions (continued by operating points against the run's own shift) the search ends within
0.18 mV of the point where the clocked comparator turns, but up to 2.3 mV from the single-shot trip point
that the bench judges against. The comparator runs on clk_div in the boost loop too, so the clocked trip
point is the likely reference, and the bench's residual does not include this shift.

### Failures on the way

- **The fine units first dumped their current into vdd.** Their drains then swung 0.35 V at every fine
  step, and the charge through their gate-drain overlap moved the fine gate line by 0.3 mV, which it took
  microseconds to recover, with 128 units' gm at 0.1 uA behind 10 pF. A fine MSB step settled within 0.1 mV
  in 2.0 us at tt. Fix: the fine units dump into cm_avg, which sits within a few mV of the trim line, and
  the same step settles in 0.48 us. The coarse units still dump into vdd, because their 6.4 uA would move
  cm_avg with the code.
- **The bench's decisions depended on the time step.** At a 100 ps step the comparator's trip point moved
  0.6 mV against a 20 ps step, and 0.2 mV with the clock's timing, so decisions within a fine step of the
  trip were not repeatable. An earlier version also judged the search's operating points against a trip
  point found at zero trim with an ideal current, which missed the trim's own effect on the comparator and
  disagreed with the transient decision at the found code in 3 of 10 tt samples. Fix: every trial is a
  transient decision at 20 ps from the operating point at its code, on one short clock pulse whatever the
  rate (in one tt sample the trip point read the same with the 0.625 Gb/s clock), and the trip point is
  bisected at the found code. That costs about 50 s of CPU a sample, of which 23 s are the gm tuning that precedes it.

## control logic, the detector's coarse and fine calibration

The detector comparator's trim is a sign, six coarse bits and eight fine bits on ts, tc5..tc0 and tf7..tf0
(`trim_det` = {sign, coarse, fine}). The search has a module of its own, detector_cal, while offset_cal keeps
the two slicers. Both start together in calibrate, and calibrate ends when both are done. Re-calibrate starts
the slicers alone and leaves the detector's trim as calibrate found it. The rule is the slicers' rule. With
every trim at zero, the majority of the decisions sets the sign, and then the coarse bits and the fine bits are
tried from the MSB, each kept while the majority stays on the side it had at zero. That makes 15 trials. The
fail flag is raised when the coarse part kept all six bits or the fine part all eight, still on the starting
side. We raise it at the coarse rail even where the fine trim then reaches the rest of the offset, so that the
flag shows any offset beyond the coarse range whatever span the fine trim has.

A trial lets the comparator settle after the pins change and then counts the synchronised decisions, one a
clk_word. A trim step settles slowly on the detector's averaging nodes. In runs C2 (transient, no mismatch) a
coarse MSB step (about 0.8 V at avg_a - avg_b) came within 0.1 mV after 0.82, 1.04 and 1.26 us at ff_cold, tt
and ss_hot, and a fine MSB step (about 25 mV) after 0.39, 0.48 and 0.49 us, with a time constant of about 0.14
us at ss_hot. The former uniform settle of 0.4 us left tens of millivolts after the large coarse steps, so a
coarse trial near a boundary can be judged wrongly. The fine trim shares the coarse trim's sign, so such an
error leaves either an overshoot it cannot take back or a residual beyond its range. The settle therefore
follows the largest step a trial can make. It is longest for the sign trial, where the trims may jump from any
code to zero at a restart, and for the coarse MSBs, and shortest for the fine LSBs:

| Trial | Settle (us) | 2.0 Gb/s | 1.5 Gb/s | 1.0 Gb/s | 0.625 Gb/s |
|---|---|---|---|---|---|
| sign, tc5, tc4 | 1.0 | 125 | 94 | 63 | 40 |
| tc3 | 0.9 | 113 | 85 | 57 | 36 |
| tc2 | 0.8 | 100 | 75 | 50 | 32 |
| tc1 | 0.7 | 88 | 66 | 44 | 28 |
| tc0 | 0.6 | 75 | 57 | 38 | 24 |
| tf7, tf6 | 0.5 | 63 | 47 | 32 | 20 |
| tf5 | 0.4 | 50 | 38 | 25 | 16 |
| tf4 | 0.35 | 44 | 33 | 22 | 14 |
| tf3 | 0.3 | 38 | 29 | 19 | 12 |
| tf2 | 0.25 | 32 | 24 | 16 | 10 |
| tf1, tf0 | 0.2 | 25 | 19 | 13 | 8 |

The rate columns are clk_word cycles, the settle rounded up (a clk_word carries 16 bits, so 1.0 us is 125
cycles at 2.0 Gb/s). The table sits once in rtl/detector_cal.sv as a case on the trial index, and the settle
of the trial in progress goes through the registered bounds of its counting window, which take up a new trial
one clock after its timer starts. The settle is counted from the pins, so the pin register and the two-flop
synchroniser add two clocks to each trial beyond the settle and the count (the last count shares its clock
with the judgement). The count stays at about 0.15 us, in odd numbers so that a majority never ties:

| Rate (Gb/s) | clk_word (ns) | Count (cycles, ns) | Trials (cycles) | Search (cycles, us) | Calibrate time-out (cycles) |
|---|---|---|---|---|---|
| 2.0 | 8 | 19, 152 | 146 down to 46 | 1,406, 11.25 | 1,625 |
| 1.5 | 10.67 | 15, 160 | 111 down to 36 | 1,076, 11.48 | 1,219 |
| 1.0 | 16 | 9, 144 | 74 down to 24 | 715, 11.44 | 813 |
| 0.625 | 25.6 | 5, 128 | 47 down to 15 | 453, 11.60 | 508 |

The trial and search figures are what tb/test_detector_cal.py measured in Icarus on caa3ea9, the RTL of run L2
below. Its stand-in comparator gives the right answer only for the first and last decision of each trial's
counted window and for just enough decisions between them to make a bare majority, and the wrong one
everywhere else. A window off by one clock at any rate therefore changes the codes found, and the test also
checks the spacing of the pin writes against the table, trial by trial. Edited copies of the RTL showed that
it fails with the first count a clock early or late, with one settle entry a cycle long, with the settle and
count swapped at 1.0 Gb/s, and with the trial index held.

The search now takes about 11.5 us at every rate against the slicers' 8.0 to 8.8 us (tb/test_offset_cal.py on
091cf45), so calibrate's time-out in the sequencer is 13 us (the cycle counts above, rounded up like the 2 us
and 10 us ones). Re-calibrate runs the slicers alone and keeps 10 us. tb/test_sequencer.py ends calibrate at
12.9 us with no flag and at 13.1 us with cal_timeout after exactly 13 us, at every rate, and a re-calibrate of
10.1 us still raises recal_timeout. tb/test_omera_ctrl.py holds calibrate's done low in the whole logic at 2.0
and 0.625 Gb/s until 12.9 or 13.1 us with the same result. The longer calibrate moves the end of training by
about 2.7 us. In tb/test_omera_ctrl.py on caa3ea9 the boost code held within one step 96.0 to 97.7 us after
reset or restart at the four rates, against 93.0 to 95.0 us on 3ef2f5d, so 2.3 us remain inside the 100 us
limit in the worst case.

The flow bench on 091cf45 (run L1, `signoff sim` on one thread, 609 s of CPU) against runs F on 41e2e95,
and on caa3ea9 with the settle for each trial and the 13 us time-out (run L2, the same way, 689 s of CPU):

| Figure | 41e2e95 (runs F) | 091cf45 (run L1) | caa3ea9 (run L2) |
|---|---|---|---|
| Setup slack, slow / fast (ns) | 0.23 / 2.71 | 0.22 / 2.70 | 0.12 / 2.71 |
| Hold slack, slow / fast (ns) | 0.34 / 0.15 | 0.35 / 0.16 | 0.31 / 0.14 |
| Route / antenna violations | 0 / 0 | 0 / 0 | 0 / 0 |
| Cells | 3,596 | 3,805 | 4,142 |
| Cell area (um^2) | 34,109 | 36,711 | 38,972 |
| Power, slow / fast (mW) | 2.35 / 3.45 | 2.32 / 3.42 | 2.39 / 3.50 |

In run L1 the worst setup path at the slow corner was in the clk_div group, and clk_word's own worst was 0.43
ns, so the search's comparisons need no register of their own. In run L2 the worst is again in clk_div, from
tuning's crossing register to its under count (0.12 ns, in logic this change does not touch), and clk_word's
worst is the checker's error count at 0.71 ns. The settle table adds about 170 gates and 13 registers to
detector_cal in a plain Yosys synthesis, because the trial index and the bounds now change from trial to
trial, and ORFS's synthesis of the whole logic grew from 31,670 to 33,849 um^2. In run L1 the first route was
clean after its seventh pass, and the second, which followed the repair of five antenna violations, after its
fourth. In run L2 the first was clean after its fifth pass and the second, after two antenna repairs, after
its fourth.

## link model, the detector's coarse and fine trim

The model applies the detector comparator's trim as a shift of D, the level avg_a - avg_b at which the
comparator decides. trim_det is 15 bits, {sign, coarse[5:0], fine[7:0]}, and the shift is
-(coarse x trim_coarse_v + fine x trim_fine_v) with the sign bit at 0 and the same amount positive with it at 1,
so sign 0 lowers the ones. Each decision is taken on the levels, the offset at zero input (offset_v of the
rate plus the assumed comparator_offset_v), this shift and the comparator's noise, as before. For example,
code 0:23:151 (sign 0, coarse 23, fine 151) with 35 mV and 0.22 mV a unit takes 838.2 mV off D.

We assume the following:

- The shift a unit is the same at every rate, gm code and trim code, so the model holds one figure for each
  DAC, the mean of its two signs as the characterisation measures it. The model has no DAC nonlinearity and
  no step between the coarse and fine ranges.
- The shift reaches the comparator at once. The real DACs settle through the averaging, and the search's
  settle of 1.0 us in its first trials down to 0.2 us in its last is meant to cover that, so the model
  cannot show a settle that is too short.
- The parameter file holds trim_coarse_v and trim_fine_v, in V a unit and positive. A file that has the
  five-bit trim's trim_step_v, trim_plus_v and trim_minus_v instead fails to load and names trim_coarse_v,
  so a parameter file from before the change must be generated again with `make params`.

The model bench runs 2.0 and 0.625 Gb/s over 14 dB with the largest raw offset of each sign (+838.7 and
-805.4 mV). For each case it prints the trim code found, the residual D at zero input with that code, in mV
and in boost codes at the rate's least slope (tests/cases/detector_slopes_tt.json), and the trained code
beside that of the same case without the offset. adapt_with_offset counts the cases that train within one
code of the eye optimum, as it did before the trim changed. Beside it the bench prints offset_cases_as_without,
the cases that train within one code of the offset-free run and raise neither a calibration fail nor the rail
flag, which separates what the offset does from what the loop does without it. At 0.625 Gb/s over 14 dB the
offset-free loop already trains 9 against an optimum of 13 at tt (DR3), so adapt_with_offset stays at 2 of 4
there whatever the comparator does.

A closed-loop test calibrates the comparator at 2 Gb/s with no comparator noise, 32 mV a coarse and 0.25 mV a
fine unit, and offsets of +412.3 and -617.1 mV. It must find exactly 0:12:113 and 1:19:36, which leave less
than one fine unit on the offset's own side.

We name the runs as follows. Each bench run is `signoff sim` of the model bench at tt on two cores with two
closed-loop workers (`OMERA_WORKERS=2`).

| Run | Code | What ran |
|---|---|---|
| T0 | 1b9ad9f | the model bench with the five-bit trim |
| T1 | 5bd30ff | the model bench in a copy whose characterisation wrote stand-in figures of 35 mV and 0.22 mV a unit, before the circuit's existed |
| T2 | 3595936 | scripts/adapt.py --corner tt --save, in a copy |
| T3 | 3595936 | the model bench, in the same copy |
| T4 | dfc0ec1 | the model bench, in a copy patched as for T2 |
| T5 | de9cde6 | the model bench, with the search's settle of 1.0 down to 0.2 us |
| T6 | de9cde6 | scripts/adapt.py --corner tt --save (`make params`), its file not committed |

In the copies of T2 to T4, the CTLE deck's detector load ties all 15 trim pins low, because its instance at
3595936 still had the old five. The characterisation gives 30.57 mV a coarse and 0.2093 mV a fine unit at
tt, the two signs within 0.01 % of each other, in T2 to T6 alike. With the parameter file of T2 or T6 the
tests of the link model and the weights pass.

| Run | Offset (mV) | Rate (Gb/s) | trim_det | Residual (mV) | Residual (codes) | Trained | Without offset | Flags |
|---|---|---|---|---|---|---|---|---|
| T0 | +838.7 | 2.0 | sign 0, magnitude 15 | | | 31 | 14 | rail, cal_fail_detector |
| T0 | +838.7 | 0.625 | sign 0, magnitude 15 | | | 31 | 9 | rail, cal_fail_detector |
| T0 | -805.4 | 2.0 | sign 1, magnitude 15 | | | 0 | 14 | cal_fail_detector |
| T0 | -805.4 | 0.625 | sign 1, magnitude 15 | | | 0 | 9 | cal_fail_detector |
| T4 | +838.7 | 2.0 | 0:27:62 | +0.263 | +0.12 | 14 | 14 | none |
| T4 | +838.7 | 0.625 | 0:27:62 | +0.263 | +0.24 | 9 | 9 | none |
| T4 | -805.4 | 2.0 | 1:26:49 | -0.264 | -0.12 | 14 | 14 | none |
| T4 | -805.4 | 0.625 | 1:26:51 | +0.154 | +0.14 | 9 | 9 | none |
| T5 | +838.7 | 2.0 | 0:27:59 | +0.891 | +0.39 | 14 | 14 | none |
| T5 | +838.7 | 0.625 | 0:27:64 | -0.155 | -0.14 | 9 | 9 | none |
| T5 | -805.4 | 2.0 | 1:26:52 | +0.364 | +0.16 | 14 | 14 | none |
| T5 | -805.4 | 0.625 | 1:26:47 | -0.683 | -0.61 | 8 | 9 | none |

offset_cases_as_without is 4 in runs T1, T3, T4 and T5 (it was named adapt_with_offset in those runs), against 0 in runs T0. The comparator's noise of 1 mV rms
over a majority of 19 decisions (2 Gb/s) or 5 (0.625 Gb/s) leaves up to about four fine units (0.9 mV), and
the residual can end on either side of zero. At 0.625 Gb/s in T5 that is 0.61 of a code at the least slope, and
that case trains one code below its offset-free run.

The offset-free runs move with the logic's timing. T3 and T4 print the same rows throughout and give the
figures of T0 (10 of 12 cases settled, the worst trained eye 98.3 % of the best), with the traces about
0.5 us later at 2 Gb/s because calibrate lasts longer. In T5 adapt starts 2.8 to 3.2 us later than in T0,
and 9 cases settle with the worst eye at 95.6 % (1.0 Gb/s over 14 dB, seed 0, code 8 against an optimum of
11). The stand-in figures of T1 gave 9 cases and 97.6 %.

| Run | CPU (s) | Characterisation (s) | The rest (s) |
|---|---|---|---|
| T0 | 233 | 128 | 105 |
| T1 | 233 | 128 | 105 |
| T3 | 276 | 154 | 122 |
| T4 | 255 | 148 | 107 |
| T5 | 274 | 172 | 102 |

The characterisation grew with the new detector netlist. The rest is within the machine's spread, which was
2.4 to 3.5 s for one and the same closed-loop case from minute to minute. Run back to back twice, the 52
closed-loop cases of T0 on its code and those of T3 on 3595936 took 102.0 and 91.8 s against 103.1 and
93.2 s, so the longer calibration costs about 1 %. In exchange the bench finds each channel's stripline
length once and hands it to the runs, which saves the 0.15 s bisection in the bench for 12 of its 16 cases
and in each of the 52 runs, about 9 s in all, without changing a printed figure (T3 and T4).

Runs M1 and M2 are `signoff sim` of the model bench at ss_hot and ff_cold on d0f893c and 2079541 (the same
model and circuits), with the parameter file from `make params` at tt committed. The calibration leaves 0.13
to 0.49 mV at ss_hot and 0.03 to 0.31 mV at ff_cold, with no flag. adapt_with_offset is 2 of 4 at both
corners, missing at 0.625 Gb/s, where the optimum is 11 at ss_hot and 8 at ff_cold and the loop trains 9 and
10 with or without the offset (11 without it at ff_cold). offset_cases_as_without is 3 at ss_hot, where the
+838.7 mV case at 2 Gb/s trains 14 against 12 without the offset and 13 at the optimum, with 0.49 mV left at
the comparator. That is 0.21 of a code at the typical least slope, so most of the two codes is the loop's own
scatter over windows of 2.1 to 2.5 sigma (DR2), and 4 at ff_cold.

- **The balance bench stopped in its model part after its decisions (runs N, the two-core CI of 2079541).**
  It built the model's detector with the four-bit trim's arguments (trim_plus, trim_minus), which the model no
  longer takes, and no test builds that part of the bench. Fix in 215fac2: it passes the characterisation's
  trim_coarse_v and trim_fine_v, and the bench at tt then read f1 0.12 %, f2 0.92 % and 1.000 and 0.000 of
  the decisions asking for more at codes 0 and 31 (schematic, `signoff sim` of balance at tt on 215fac2).

## CI within two cores, second cut

Runs named Q below are `signoff sim signoff/omera.toml BENCH --corner CORNER` with `OMERA_WORKERS=1`, one
at a time on one core of the eight-core machine while other runs shared it. Each was timed with the
reference loop (scripts/cpu_reference.py) just before and just after it. CPU is the user and system time of
the whole `signoff sim` as /usr/bin/time reports it. The balance bench simulates the extracted CTLE and
schematics of the other cells, and the balance weight bench simulates the bias and balance schematics.

| Run | Bench and corner | Tree | CPU s | Loop before and after, s |
|---|---|---|---|---|
| QB0 | balance, tt | e2294ec (the decision as on 5a2e830) | 1,005 | 1.48, 1.72 |
| QB1 | balance, tt | f8b5de5 (ten decisions after 0.3 us) | 807 | 1.42, 1.44 |
| QB2 | balance, tt | 724a5f9 (as QB0), an hour after QB0 | 1,297 | 1.42, 1.49 |
| QB3 | balance, tt | f8b5de5 (as QB1), after QB2 | 930 | 1.62, 1.53 |
| QM1 | model, tt | f8b5de5 | 295 | 1.55, 1.43 |
| QW1 to QW3 | balance weight, tt, ss_hot, ff_cold | 0fedc71 (k1 / k2 alone) | 17, 15, 22 | 2.11 to 2.86 |
| QW4 | balance weight, ss_hot | 0fedc71 with the copy gates forced apart, each pair at its own level | 15 | 1.48, 1.86 |
| QW5 to QW7 | balance weight, ss_hot, tt, ff_cold | 0fedc71 with the copy deck of 724a5f9 | 18, 20, 27 | 1.70 to 2.88 |
| QW8 to QW10 | balance weight, tt, ss_hot, ff_cold | 724a5f9 | 20, 21, 24 | 1.46 to 2.42 |
| QF1 to QF3 | balance weight, tt, ss_hot, ff_cold | a copy of 724a5f9 with tests/faults/balance_weight_unit.patch applied | 22, 17, 25 | 1.48 to 1.87 |
| QS1 to QS3 | balance weight, tt, ss_hot, ff_cold | a copy of 724a5f9 with `m=1` on the copy switch (study only) | 19, 20, 26 | 1.47 to 1.54 |

QF4 was `signoff run signoff/omera.toml --only faults -j 1` on 724a5f9. It ran the DR8 and termination
faults and then began the whole specification without a fault (lane first), so it was stopped after 13
minutes and gave no figure.

- **More simulations ran than there were cores.** On two cores signoff ran two jobs beside the CTLE
  configuration's one, and the benches' own pools came on top of that (two balance decisions, three model
  workers, four logic workers, two characterisation workers in the lane and the model). Fix: every bench
  takes its worker count from omera.workers, which reads `OMERA_WORKERS` and falls back to the cores that
  the process may use. `.ci/run` reads its cores with nproc, which honours taskset, and sets the jobs and
  the workers so that their product stays within the cores:

  | Cores | signoff jobs | Workers a bench | Simulations at once, at most |
  |---|---|---|---|
  | 2 | 2 | 1 | 2 |
  | 4 | 4 | 1 | 4 |
  | 6 | 4 | 1 | 4 |
  | 8 | 4 | 2 | 8 |

  The CTLE configuration now runs after signoff/omera.toml on every core. It took 204 and 205 s on one core
  in the earlier two-core runs, so after omera.toml it adds about two minutes of wall time, while beside it
  with its core counted it would hold one of the two jobs for the whole run. Sign-off starts its runs in the
  order of the rows, the locked file's first, so the three lanes (10 to 12 CPU-minutes each) start first,
  the flow follows the model's rows, and the project's rows open with the balance decision at tt. The
  faults come last, and the longest of them is now the DR8 search at balance code 16 (about 6
  CPU-minutes), so both on two cores and on eight the run ends on short work. The order is unchanged.
- **The same work costs this host from one to two times its CPU.** The reference loop (30 million rounds of
  integer arithmetic in Python) took 1.42 to 2.88 s over the Q runs, and QB0 and QB2 ran the same bench at
  the same commit in 1,005 and 1,297 CPU s with the loop at about 1.5 s in both. The loop therefore tells a
  slow hour from heavier work only roughly. `.ci/run` prints it at its start and at its end beside its
  wall time and CPU minutes.
- **The balance decision read more than its figures need.** From QB0's own traces, of which a shorter run
  is a prefix (the 30 ps step binds, so the time points run at about 36,000 a microsecond throughout):

  | Settle, us | Decisions | Asks for more, code 0 and 31 | avg_a - avg_b, code 0 and 31, mV | Simulated, us a code |
  |---|---|---|---|---|
  | 0.35 | 40 | 1.000, 0.000 | +22.24, -28.06 | 0.514 |
  | 0.30 | 10 | 1.000, 0.000 | +24.83, -22.97 | 0.344 |
  | 0.25 | 10 | 1.000, 0.000 | +21.45, -19.95 | 0.294 |
  | 0.20 | 10 | 1.000, 0.000 | +13.56, -16.85 | 0.244 |
  | 0.15 | 10 | 1.000, 0.000 | +8.63, -12.80 | 0.194 |

  Every window decides the same way. The level at code 0 rises until 0.3 us and then moves with the data
  between +17 and +27 mV, and the level at code 31 keeps falling, from -22 mV at 0.3 us to -31 mV at
  0.5 us. Fix: ten decisions after 0.3 us, where both levels stand at more than three quarters of their
  later means. QB1 reads 1.000 and 0.000 with levels of +24.83 and -22.97 mV, exactly the prefix of
  QB0, and the model on the same instants +21.98 and -32.92 mV (QB0 +16.74 and -37.62). QB3 read the same
  figures. The time step was left at 30 ps, since 50 and 80 ps took longer in the first cut. The decision
  runs took 768 and 879 CPU s in QB1 and QB3 against 964 and 1,255 in QB0 and QB2, and the whole bench 807
  and 930 against 1,005 and 1,297, so the cut saves about a quarter of the bench at tt (about 280 CPU s on
  the means of the two pairs) where the simulated time fell by a third.
- **The weight fault reran the model bench at every corner**, 291 CPU s of bench at tt (QM1) and
  13.6 CPU-minutes over the three corners in runs P. Fix: a new command bench, balance_weight, measures
  each rate's drawn weight N / D on the detector cell, and the fault aims at its row, detector_weight. The
  bench holds all four copy gates (gs1, gr1, gs2, gr2) at gs1's level at rest, so that every copy unit has
  the same bias, then moves gs1 and gr1 apart by 0.5 mV and reads avg_a - avg_b, and does the same with gs2
  and gr2. The ratio of the two slopes is N / D. It also prints k1 / k2 from characterise.detector_gains
  (N / D through the two squarers) and c with the measured g1 / g2, at gm code 16. The row allows 1.25 %,
  half a boost step at the least slope a step of DR2 (2.54 % at 0.625 Gb/s), and a single copy unit
  more or less is 4.2 to 14 %. A bench run costs 20 to 24 CPU s a corner (QW8 to QW10), so the fault
  now costs about a minute of CPU in place of 13.6.

  The product misses the row. N / D reads +0.86, +1.16, +0.73 and +1.28 % at the four rates at tt,
  +2.74, +2.90, +2.11 and +4.09 % at ss_hot and +0.46 to +0.80 % at ff_cold (QW8 to QW10). With every gate
  forced the squarers drop out, so the error lies in the copies themselves. An operating point of the cell
  at ss_hot with `@m...[m]` printed for each device shows why: in every balance_copy group the copy pfet
  has m = N (7, 6, 12 or 4) but its switch has m = 1. ngspice 45 passed the instance's m to the copy pfet
  and not to the switch, and with an m of its own on the switch line it multiplies that one too (m=1
  gives N, m={mult} gives N squared). A group's switch drop therefore grows with its units, 0.13 V
  for the 4-unit group against 0.29 V for a 12-unit one at ss_hot, and takes Vds from the larger groups'
  copies. With `m=1` written on the switch line, which the instance's m then multiplies to N, the same
  bench reads 0.01, 0.00 and 0.01 % at tt, ss_hot and ff_cold (QS1 to QS3), and c at ss_hot falls from
  7.576 to 7.364 at 2 Gb/s. The fix belongs to the balance cell, and it moves the detector's c by up to
  4 % at ss_hot, so the model's rows and the parameter file need a rerun with it. Until then
  detector_weight and the fault that has no passing row to turn are on the pending list. The planted bug
  reads +74.8, +66.3 and +75.9 % at tt, ss_hot and ff_cold (QF1 to QF3), so it fails the row at every
  corner. Its 16-unit group has one switch too, which is why it reads below the 77 % that 23/16 against
  13/16 would give.
  The balance cell now writes `m=1` on the switch line. Run QW11, the weight bench at ss_hot on the fixed
  cell (`signoff sim`, 21 CPU s), reads N / D of 0.8125, 0.5833, 0.4375 and 0.2917 (13/16, 7/12, 7/16 and
  7/24 to four places) and c of 7.364, 5.287, 3.965 and 2.644, so detector_weight is met there and both
  pending lines came off.
- **Two lanes at different rates or corners could not run side by side.** `make lane` kept one run folder
  a channel, and a second run over the same channel stopped with "another run is using build/lane/ch14db".
  Fix: the folder is build/lane/CHANNEL/RATE/CORNER, and the plots read the run of the same settings
  (LANE_RUN). tests/test_lane_folders.py checks the commands that make would run, and no lane was simulated.

Expected CPU by bench for a whole `.ci/run` after this cut, from runs P (two cores, 215fac2, 155.8
CPU-minutes) and the Q runs at tt. None of it is measured by a whole run yet.

| Bench | Runs P, CPU-minutes | Expected, CPU-minutes | Change |
|---|---|---|---|
| lane | 33.2 | 33.2 | |
| balance | 18.9 | 14.5 | the bench at tt about a quarter shorter (QB0 and QB2 against QB1 and QB3) |
| model | 14.8 | 14.8 | |
| detector_residual and detector_offset | 22.7 | about 33 | one bench of 10 samples at three corners, about 65 CPU s a sample, from another branch |
| flow | 13.6 | 13.6 | |
| model under the weight fault | 13.6 | | replaced |
| balance_weight, three corners, and under the weight fault | | 2.2 | new |
| the rest | 39.0 | 39.0 | |
| all | 155.8 | about 150 | |

Without the merged detector bench the total would be about 140 CPU-minutes, which on two cores is about
70 minutes of wall time plus the tail.

## balance, the filters' scatter under mismatch

The detector_residual bench splits each rate's balance error into the part that a common scale of both
cutoffs explains (`trim`, the replica's scatter) and what is left, the filters' own part. The own part comes
from the differential gain G1/G2 and the differential cutoff f2/f1 between LPF1 and LPF2. We measured how
much of it each group of devices sets, then made three attempts on it. The third is in the cell. It brings
the worst residual at tt from 2.47 to 1.01 steps, but the row (0.33) stays out of reach until the replica's
part is removed (R19).

### Runs

Every run is schematic and on one ngspice thread. Runs X are `signoff sim signoff/omera.toml detector_residual
--corner C --samples 10 -j 1`. Runs B are `signoff sim signoff/omera.toml balance --corner C --schematic -j 1`,
with the CTLE schematic because the layout was not built in this worktree, and at tt they were stopped once
the tuning part had printed. The CPU figures are the bench's own `cpu_s` summed over the samples.

| Run | Commit | Corner | What ran | CPU (s) |
|---|---|---|---|---|
| X0 | 5a2e830 | tt | the filters as they were | 340 |
| X0s, X0f | 5a2e830 | ss_hot, ff_cold | the same, in a scratch copy | 392, 421 |
| XG | 5a2e830 | tt | eight runs in a scratch copy, each with one group's mismatch off (below) | 258 to 317 each |
| X1 | ccf70a9 | tt | attempt 1 | 284 |
| XH | ccf70a9 | tt | four group runs on attempt 1 | 259 to 284 each |
| X2 | caf4a79 | tt | attempt 2 | 344 |
| XJ | caf4a79 | tt | attempt 2 with its array tails' mismatch off | 337 |
| X3, X3s, X3f | 54bad5c | tt, ss_hot, ff_cold | attempt 3 | 303, 346, 454 |
| XK | 54bad5c | tt | five group runs on attempt 3 | 317 to 429 each |
| B0 | 5a2e830 | tt, ss_hot, ff_cold | tuning part | about 30 each |
| B1, B2 | ccf70a9, caf4a79 | tt | tuning part | about 30 each |
| B3 | 54bad5c | tt, ss_hot, ff_cold | tuning part | about 30 each |
| B3d | 54bad5c | tt | the whole bench, decisions at codes 0 and 31 included | 869 |

X0 ran with signoff's default worker count, the others on one core. A group's mismatch was switched off by
raising the kit's `mult` on its devices to 1e9 while `m` stayed, so the kit still draws the same random
numbers in the same order and every other device keeps its sample. A copy with the new parameters left at
1 gave X0's first two samples to the last printed digit. A first MIM run set the wrong parameter (`mf`,
which the kit's combined models ignore), changed nothing and is not used. Short ngspice decks without mismatch
(runs Z, each a few seconds) gave the currents, the imbalance injection and the nominal AC figures below.

### Sensitivity

A straight-line fit of the bench's parts over runs X0, X1 and X3 (30 samples) gives the steps per 1 % of
each ratio, with less than 0.01 steps rms left about the fit:

| Rate code | Steps per 1 % of G1/G2 | Steps per 1 % of f2/f1 |
|---|---|---|
| 0 (2.0 Gb/s) | +0.29 | -0.09 |
| 1 (1.5 Gb/s) | +0.28 | -0.10 |
| 2 (1.0 Gb/s) | +0.33 | -0.12 |
| 3 (0.625 Gb/s) | +0.50 | -0.20 |

Rate code 3 is the worst in every run. The differential cutoff costs far less than the 0.5 to 1.2 steps a
per cent of the design review's RV3, and the gain ratio is what counts. An error in the arrays' gm ratio moves both
ratios the same way, so its two parts partly cancel (0.30 steps a per cent at rate code 3).

### Where the scatter comes from

On the filters as they were (runs XG against X0), switching one group's mismatch off removed this much of
the own part, as the rms over the 10 samples of the per-sample difference:

| Group | Own part at rate code 3, steps rms | G1/G2, % rms | f2/f1 at rate code 3, % rms |
|---|---|---|---|
| input tails i1_t, i2_t | 0.76 | 1.50 | 0.04 |
| input pairs i1, i2 | 0.29 | 1.00 | 1.06 |
| arrays' tail units | 0.16 | 0.52 | 0.52 |
| loads l1, l2 | 0.14 | 0.51 | 0.54 |
| arrays' pairs | 0.09 | 0.32 | 0.37 |
| MIM capacitors | 0.01 | 0.00 | 0.06 |
| common-mode resistors | 0.005 | 0.02 | 0.02 |
| all of these but the MIMs | 0.75 | 1.70 | 1.34 |

With all of them but the MIMs off, the own part at rate code 3 fell from 0.80 to 0.06 steps sigma,
G1/G2 from 1.83 to 0.12 % and f2/f1 from 1.4 to 0.12 %. The groups overlap, so their squares add to more than the whole.

- **The input tails set the gain ratio.** Each tail is four units of the bias line's diode, and G1/G2 goes
  with the square root of the ratio of the two tails' currents. Their mismatch reaches nothing else, and
  their drains sit on common-mode nodes, so their area costs no bandwidth.
- **The input pairs' offset reaches LPF1's array as a current imbalance.** The array is a diode-connected
  pair at 10 uA a side, and a differential DC current forces its halves apart, which lowers its gm by about
  the square of the imbalance over the side current. LPF1's gain then rises and f1 falls together. A DC
  current injected between o1p and o1n (runs Z, tt, code 15) raised G1/G2 by 0.6, 2.5 and 11 % at 1, 2 and
  4 uA and lowered f1 by the same amounts, while 4 uA into LPF2, whose arrays carry three times the
  current, moved G1/G2 by 1.1 %. In runs XH the samples where the input pairs mattered most moved that way, by up to 2.3 % in G1/G2. The load pfets
  add to the same imbalance. The effect is worst at ff_cold, where the tuned code is lowest and the arrays
  run at the least current.
- **The MIM ratio does not matter.** The kit's MIM mismatch is 0.47 % for 1 um2, 0.1 % for c2's 20 um2.

What the row needs follows from the table above. A part that is alone in the budget must stay within
about 0.17 steps sigma at rate code 3 so that the worst of 10 samples stays near 0.33, which is G1/G2
within 0.35 % or f2/f1 within 0.85 %, one sigma, at every corner. The replica's part alone was 0.60 steps
sigma and up to 0.98 steps in run X0, so the row cannot be met by the filters. The two parts have to share
the budget, at about 0.12 steps sigma each.

What each group's area can do is set by the node it sits on. The tails and the arrays' tail units hang on
common-mode nodes and can grow freely. The arrays' pairs are diode-connected on the output, so their
gates load it. LPF2's 640 MHz node has 40 fF of MIM across it (80 fF a side), and each array pair adds about 5 fF to each
side by hand, so four times the area of the three pairs would add about 45 fF a side and leave f2 set
mostly by device capacitance. It
would also break the replica's like-device relation with the filters' pairs (R19). The input pairs' gates
are the attenuator's shunt, which needs about 118 fF a side against the 20 fF series capacitor for a
coupling of 0.146.

### Attempt 1: the input tails (ccf70a9)

The tails went from four units of w = 2, l = 0.5 to four of w = 7.4, l = 4, 30 times the area. At l = 4
the tail's W/L had to fall, because a w = 8, l = 2 tail with the diode's W/L drew 146 uA against 74 (runs Z,
tt, drain at 0.3 V). The chosen tail draws 73.5 uA at tt like the old one, and 68.0 and 80.2 uA at ss_hot
and ff_cold against 74.0 and 74.9. That changes both filters' gain alike and leaves their ratio alone. No
cutoff moved (B1: f1 50.06 MHz, f2 645.2, 482.5, 320.9 and 199.7 MHz, against B0's 50.06 and 645.9, 482.2,
320.9 and 199.7). The gates add 229 um2 and about 2 pF to the detector's nb line, which puts its pole near 17 MHz by hand
(the bias diode's gm at 20 uA).

### Attempt 2: the arrays' tail units (caf4a79)

The filters' arrays got a subcircuit of their own, balance_lpf_array, where each tail unit is two parallel
stacks of two replica units (four times the area at the unit's W/L). The replica keeps balance_array. A
plain w = 2, l = 4 unit drew 1.18 to 1.40 times the replica unit's current over the corners, and two
w = 1, l = 4 units 1.00 to 1.27 times, while the stack draws 0.92 to 0.95 times (runs Z at the three
corners' nominal codes). The lower current cut f1 by 4.8 % and f2 by 5 %, so every filter capacitor was
re-centred (c1 from l = 26.5 to 25.1 um, c2 from 4 to 3.66, c2a from 4.39 to 4.17, c2b from 8.93 to 8.48,
c2c from 16.38 to 15.56). B2 read f1 50.05 MHz and f2 645.3, 482.9, 321.2 and 200.0 MHz at tt.

The added devices shift the kit's random draws for every device after them, so the 10 samples of X2 are not
those of X1 and the two runs' spreads differ by sampling alone. On its own draws (XJ against X2) the stacked
tails left 0.07 steps rms of the own part, against 0.16 for the single units in XH against X1.

### Attempt 3: the input pairs (54bad5c)

Both filters' input pairs went from w = 2, l = 0.5 to w = 4, l = 1 (two fingers each, four times the area),
identical so that G1/G2 still tracks over the corners. Their gates added about 63 fF to each attenuator
node, which took the coupling from 0.146 to 0.100. To keep it, the attenuator's shunt MIMs shrank from 74 to
9 fF (w = l = 6 to 2.1 um), and the gates now make most of the shunt. The filter capacitors were re-centred
again (c1 at l = 25.0, c2 at 3.78). c2 is set so that f2 at rate code 0 reads 638 MHz at tt, which puts
ss_hot and ff_cold about 3 % either side. The pairs' larger drains made that spread wider than before.

The gates' capacitance follows the transistor corner where the MIM follows the cap corner. The coupling now
reads 0.163, 0.145 and 0.127 at ss_hot, tt and ff_cold, against 0.153, 0.146 and 0.139 before (runs Z at
the nominal codes). With LPF1's gain that puts 15 % more signal on the squarers at ss_hot than before and
the same at ff_cold, where the squarers' range is tightest.

### Results

| Run | Worst residual, steps | Own part at rate code 3, steps (sigma) | Trim part at rate code 3, steps | G1/G2 sigma, % | f2/f1 sigma at rate code 3, % |
|---|---|---|---|---|---|
| X0 | 0.06 to 2.47 | -1.32 to +1.49 (0.80) | up to 0.98 | 1.83 | 1.38 |
| X1 | 0.16 to 1.27 | -0.43 to +0.89 (0.38) | up to 0.97 | 1.30 | 1.37 |
| X2 | 0.07 to 1.07 | -0.45 to +0.84 (0.43) | up to 1.08 | 1.70 | 1.96 |
| X3 | 0.12 to 1.01 | -0.15 to +0.30 (0.17) | up to 1.07 | 0.68 | 0.88 |
| X0s | 0.27 to 2.07 | -0.76 to +1.26 (0.56) | up to 0.81 | 1.17 | 0.54 |
| X3s | 0.33 to 1.58 | +0.33 to +0.57 (0.08) | up to 1.19 | 0.32 | 0.49 |
| X0f | 0.18 to 2.66 | -1.22 to +1.84 (1.05) | up to 0.96 | 3.08 | 3.50 |
| X3f | 0.42 to 1.50 | -0.85 to +0.65 (0.49) | up to 1.31 | 1.91 | 2.20 |

The residual per rate code, as the worst of the 10 samples, in steps:

| Run | Rate code 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| X0 | 1.36 | 1.35 | 1.61 | 2.47 |
| X1 | 0.83 | 0.77 | 0.90 | 1.27 |
| X2 | 0.70 | 0.65 | 0.75 | 1.07 |
| X3 | 0.49 | 0.54 | 0.67 | 1.01 |
| X3s | 0.49 | 0.60 | 0.95 | 1.58 |
| X3f | 0.86 | 0.73 | 0.91 | 1.50 |

In X3 the filters' own part is at most 0.30 steps at tt, and what is left over the row is the replica's
part. At ss_hot the own part sits at +0.33 to +0.57 steps at rate code 3 with little scatter. That is the
corner's nominal f2 error (f2 3.99 % high at rate code 0 in B3), which is +0.30 on the old filters too
(mean of X0s). At ff_cold the own part is still 0.49 steps sigma, because there the arrays carry the least
current and the imbalance above grows with its square.

On attempt 3 the groups share what is left (runs XK against X3, steps rms at rate code 3): input pairs
0.14, arrays' pairs 0.13, input tails 0.10, loads 0.10, arrays' tail units 0.08. Halving the own part
again would take four times the area in every group, and two of them cannot have it: the arrays' pairs for
LPF2's node and the replica, and the input pairs because their gates now make nearly all of the
attenuator's shunt, so more gate area needs a larger series capacitor and more load on the CTLE's output.

After tuning at each corner (runs B3), f1 and f2 stay within their 5 % rows:

| Corner | Code | f1 error, % | f2 error, worst rate, % | Before (B0): code, f1, f2, % |
|---|---|---|---|---|
| tt | 15 | 0.02 | 0.87 | 15, 0.12, 0.92 |
| ss_hot | 23 | 0.52 | 3.99 | 23, 0.59, 2.57 |
| ff_cold | 6 | 0.07 | 3.59 | 6, 0.35, 1.61 |

The whole balance bench at tt (run B3d) still asks for more in 40 of 40 decisions at code 0 and in none at
code 31, with avg_a - avg_b at +25.5 and -26.7 mV. Its two decision runs went side by side on two cores.

The tuned code keeps at least two codes to either rail at every corner (runs X3: 9 to 15 at tt, 6 to 12 at
ss_hot, 2 to 8 at ff_cold, with no tune_fail), as on the old filters (X0, X0s, X0f: 9, 5 and 2).

The cell's drawn gate area grew from 6,738 to 8,335 um2 (attempt 1 +229, attempt 2 +1,344, attempt 3 +24)
and its MIM area fell from 2,308 to 2,221 um2. The supply current of the bias and detector at their nominal
codes, with no clock, was 606, 648 and 621 uA at tt, ss_hot and ff_cold before and 602, 631 and 628 uA with
attempt 3 (runs Z).

We kept attempt 3. It lowers the worst residual at each corner (2.47 to 1.01 steps at tt, 2.07 to 1.58 at
ss_hot, 2.66 to 1.50 at ff_cold) and leaves the filters' own part within the row at tt. Attempts 1 and 2 are in the history as commits ccf70a9 and caf4a79.

## balance, the trim's reference under signal

The comparator trim's DACs now take their current from two copy units on gs1 and two on gr1 (Xtc_src_s and
Xtc_src_r, 1 uA a unit as before). ds1 and dr1 share the squarer's tail, so a signal moves current from one
to the other and their sum stays at the pedestal. The old reference, four copy units on gr1, lost the signal's
share of the pedestal, so every trim code found at zero input shrank in operation by 0.59 % with 40 mV across
LPF1 (design review, R17). Coarse and fine structure, pins, unit counts and steps are unchanged, and so are
the trim's current (4.1 uA in its reference, 10.6 uA in all at code 0, 19 uW at tt) and its gate area (the
same four reference units, about 5,000 um2 for the whole trim). Against the detector's budget of 0.8 mA and
1.5 mW at tt the trim is about 1.3 % of the power, as before. As a side effect gs1 and gr1 now carry the same
gate load, 15 units each.

### The detector bench

benches/detector.py replaces detector_residual and detector_offset, so each mismatch sample is tuned and
characterised once. Per sample it runs the gm tuning, the filters' AC run (DR4's parts), the comparator
calibration at zero input (R11), and then holds each rate's found code and applies that rate's balance-level
signal. The signal is a differential DC across LPF1's and LPF2's outputs, since a DC of V across a squarer
gives the mean of a signal of V rms. It is pushed in as currents, sized by secant steps of operating points
until both outputs have moved by the level within 2e-5, so the filters' own offsets stay in place as under a
real signal. We read both signs and take the mean, which removes the cross term of the level with those
offsets.

The levels are the rms that LPF1 and LPF2 carry at the noiseless balance code of each rate's least-slope
case, from the link model (scripts/detector_slopes.py, which writes them beside the least slopes). The
offset-free reference is the nominal circuit's response to the same levels, from scripts/detector_reference.py
run through `signoff sim` at --samples 0. Both are committed per corner in tests/cases and regenerated by
`make detector_cases`. The bench refuses a reference made at other levels than its slopes file holds.

| Corner | Least slope, mV a code, by rate | LPF1 / LPF2 rms at the balance, mV, by rate | Nominal response, mV |
|---|---|---|---|
| tt | 2.20, 2.14, 1.08, 1.07 | 35.2/31.6, 43.4/32.9, 33.4/21.8, 42.5/23.0 | +0.40, +0.77, +0.56, -0.06 |
| ss_hot | 0.72, 0.75, 0.35, 0.34 | 26.7/24.3, 32.4/24.9, 24.6/16.2, 31.2/17.2 | +0.07, +0.22, +0.15, -0.02 |
| ff_cold | 3.81, 3.12, 1.68, 1.80 | 38.9/34.6, 49.0/36.9, 38.4/24.9, 49.3/26.6 | +1.18, +1.73, +1.16, +0.25 |

Every least slope comes from the 14 dB channel. The bench prints three parts of the shift, each in codes at
its corner's own least slope:

- The whole shift is avg_a - avg_b under the signal, less the comparator's trip point found at zero input,
  less the nominal response. It holds the residual that the calibration left at zero input. The row
  comparator_signal_shift is on its worst over the rates.
- The signal's own part is the whole shift less that residual.
- The trim's part is the change of the DACs' own contribution. It is read against an ideal current between
  the averaging nodes that holds avg_a - avg_b where the trim had it at zero input, with the same signal
  currents, so the load is read at the same operating point.

DR5's balance-code shift adds the filters' error in steps (DR4's figure, signed) to the whole shift, per rate,
and the row dr5_ss_hot_code_shift takes its worst at ss_hot. The CTLE's own offset is not simulated, because
the detector's 1 MHz input high-pass keeps any DC at the CTLE's output from the squarers.

The link model carries what is left of the trim's dependence. The characterisation reads two coarse units of
either sign at zero input and with 40 mV across LPF1 and the LPF2 level that balances it, and the parameter
file holds trim_share per rate, the trim's relative change a volt of LPF1's squarer output. The closed loop
scales the trim at each decision by that period's LPF1 level. A file without trim_share fails to load and
names make params. At tt the characterisation reads -0.59 % at 40 mV on the old reference (runs UC0) and
+0.002 to +0.004 % on the new one (runs UC1).

### Runs

| Run | Commit | What ran |
|---|---|---|
| UC0 | 39c834a, 0354b9c | `make params` and `make detector_cases` on the old reference (tt, ss_hot, ff_cold, no mismatch) |
| UC1 | 9fb3412, files in 92952c1 | the same on the new reference |
| U0 | 0354b9c (tt, ss_hot), ab2fb9b (ff_cold) | `signoff sim signoff/omera.toml detector --corner C --samples 10 -j 1`, old reference |
| U1 | 92952c1 | the same, new reference, the trim's part read with the DACs at zero |
| U2 | 542883f (tt, ss_hot), 91b72f0 (ff_cold) | the same as U1, the trim's part against the ideal trim |
| U3 | 484e506 and a scratch netlist | attempt 2 below, three corners |
| D1, D2 | 70c91a2 and scratch netlists | diagnostic runs at tt below |

Every run is schematic, 10 fixed-seed samples a corner, one ngspice thread. U0 and U2 differ by the netlist,
so the kit draws each device's mismatch in a different order and a sample number is not the same circuit
in both. In U0 and U1 the trim's part is not given, because with the DACs at zero the nodes sat at the raw
offset, up to 0.5 V apart, where the load's curvature read as a change of the trim. U1 and U2 print the same
whole and own parts.

### Results

The worst magnitude over 10 samples, in codes at the corner's least slope, by rate (2.0, 1.5, 1.0,
0.625 Gb/s):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole shift, old reference (U0) | 0.81, 1.00, 1.64, 3.78 | 0.70, 0.90, 1.42, 2.67 | 0.85, 1.26, 2.16, 5.05 |
| whole shift, new reference (U2) | 0.51, 0.36, 0.43, 0.51 | 0.48, 0.38, 0.66, 0.74 | 0.69, 0.62, 0.69, 0.87 |
| the signal's own part (U2) | 0.59, 0.43, 0.49, 0.60 | 0.54, 0.40, 0.41, 0.73 | 0.73, 0.67, 0.75, 0.90 |
| the trim's part (U2) | 0.03, 0.02, 0.03, 0.06 | 0.08, 0.03, 0.05, 0.15 | 0.03, 0.03, 0.03, 0.10 |

In U0 the whole shift at 0.625 Gb/s spans -4.06 to +2.46 mV at tt and -9.06 to +5.77 mV at ff_cold. comparator_signal_shift is 0.51, 0.74 and 0.87 codes at worst in U2
against 3.78, 2.67 and 5.05 in U0, so the row still misses 0.33 at every corner.

| Figure (worst of 10 unless said) | tt U0 / U2 | ss_hot U0 / U2 | ff_cold U0 / U2 |
|---|---|---|---|
| comparator residual at zero input, codes | 0.21 / 0.20 | 0.53 / 0.53 | 0.16 / 0.12 |
| the same, mV | 0.23 / 0.21 | 0.30 / 0.19 | 0.51 / 0.23 |
| gm codes | 9 to 17 / 9 to 18 | 18 to 26 / 19 to 28 | 2 to 9 / 2 to 10 |
| mean - 3 sigma, mean + 3 sigma | 4.4, 23.0 / 5.3, 21.7 | 14.9, 30.1 / 15.0, 30.0 | -1.5, 12.7 / -1.4, 12.6 |
| least margin to a rail, tune_fail | 9, 0 / 9, 0 | 5, 0 / 3, 0 | 2, 0 / 2, 0 |
| DR4 residual, steps | 2.47 / 1.19 | 2.07 / 1.51 | 2.66 / 1.66 |
| DR4, the common scale (trim) alone | 0.97 / 0.89 | 0.81 / 1.22 | 0.96 / 1.20 |
| DR4, the gains alone / the cutoffs alone | 1.38, 1.03 / 1.52, 1.43 | 1.30, 1.35 / 1.30, 1.71 | 3.71, 1.79 / 5.32, 3.35 |
| DR5 code shift | 3.74 / 1.24 | 3.08 / 1.43 | 5.12 / 1.79 |
| CPU a sample, s | 57 to 77 / 66 to 104 | 57 to 74 / 65 to 86 | 74 to 92 / 89 to 125 |

At ss_hot the DR5 shift is 0.38 to 1.43 codes in U2, four samples above one code. The DR4 and tuning figures
move between U0 and U2 only through the new order of the mismatch draws. The CPU of U2 includes the ideal
trim's steps and a machine shared with other runs; U1, on the same circuit, took 60 to 73, 55 to 72 and 72 to
104 s. In runs D1 and D2, where the bench prints its parts, a tt sample spends 27 to 52 s in the tuning, 3 to
4 s in the filters, 34 to 64 s in the calibration and 5 to 15 s under signal. CI's 30 samples of this bench
therefore cost about 35 to 50 CPU-minutes, where detector_residual and detector_offset took 13.8 and 8.9 in
runs P, because the calibration now runs at three corners.

### Why the shift under signal still misses

With the trim's part at 0.15 code or less, what is left is the rest of the detector's gain under mismatch.
The signal moves each weight copy's current by its share of the squarer output (about 37 mV at
avg_a - avg_b at tt and 2 Gb/s), and the copies, their diodes and the squarer pairs each scale that a little
differently, so c P1 and P2 no longer cancel at the nominal balance. The calibration cannot see it, because
it is zero without a signal. At ss_hot the whole shift also carries the calibration's own residual, up to
0.53 code at 0.34 mV a code, so the row cannot hold there while the residual has a budget of one code.

| Attempt or diagnostic | Change | Worst whole shift, codes, tt / ss_hot / ff_cold | rms over samples and rates at tt |
|---|---|---|---|
| 1 (U2, kept) | the reference on gs1 and gr1 | 0.51 / 0.74 / 0.87 | 0.20 to 0.33 |
| 2 (U3) | copies and their diodes at 4 times the area (w = 2, l = 4), averaging MIMs removed, rf at about 207 kohm for LPF1 and 127 kohm for LPF2 | 0.84 / 0.90 / 1.25 | 0.27 to 0.44 |
| D1 | squarer pairs at 16 times the area (w = 8, l = 8), filters not retuned | 0.48 at tt | 0.16 to 0.23 |
| D2 | copies and diodes at 16 times the area (w = 4, l = 8) | 0.53 at tt | 0.19 to 0.37 |

The lengths of rf for attempt 2 were set on the nominal circuit at tt, where about 191 and 125 kohm put the
averaging poles at 0.99 and 0.74 MHz against 0.92 and 0.73 MHz before; the run used the somewhat longer ones
above, which were not measured again. Larger copies did not help within the scatter of ten samples, and 16 times larger squarers took about a
third off the rms at tt, still 0.48 code at worst. No single group dominates. A third attempt with larger
squarers would need LPF2's capacitors redrawn for their gate load and, on D1, would still miss at tt, so we
kept the first design and made no third. The references of U3, D1 and D2 were made for their own netlists by
scripts/detector_reference.py, with the slopes and levels of 92952c1.

### Failures on the way

- **Values set in an operating point's plot did not reach the const plot.** `let const.x = v(...)` after an
  `op` left nothing, so the first deck's sizing read empty vectors. Fix: each value crosses as text, as the
  calibration deck already did.
- **A filter already at its level divided by zero.** Sample 4 at ff_cold (first U0 run) read the same LPF2
  voltage twice while LPF1 still stepped. Fix: each filter steps only while it is off its level (ab2fb9b),
  and the whole ff_cold corner of U0 was run again on it.
- **The trim's part read with the DACs at zero was wrong.** The nodes then sat at the raw offset, and the
  load's curvature read as a change of the trim of up to 1.9 codes in U1, where the DACs themselves moved by
  0.15 code at most. Fix: the ideal trim (f23c519). Its bound of 0.1 uV, then 1 uV, was below what an
  operating point there resolves (it cycled between +2.6 and -2.8 uV at ff_cold), so it is 10 uV.
- **Two corners of the reference script overwrote each other's file.** They shared one development
  configuration, which names the output. Fix: one a corner (484e506).
- **`signoff sim --samples 10` runs its samples side by side by default.** The first U0 start put 30
  samples on the machine at once and was stopped after about five minutes. Every run here uses -j 1.

## balance, the merged detector under mismatch

The trim's reference on gs1 and gr1, the filters' third attempt, the copy switch's `m=1` and the dummy trim
line (the sign trial below) were first run together on db8131b. `make params` and the detector's per-corner
slopes, levels and nominal references were regenerated on that netlist (scripts/adapt.py at tt, ss_hot and
ff_cold side by side, each corner now with a development configuration of its own, then
scripts/detector_slopes.py and scripts/detector_reference.py). The least slopes rose with the filters' gain
ratio: 2.35, 2.41, 1.19 and 1.18 mV a code at tt (2.0, 1.5, 1.0 and 0.625 Gb/s), 0.94, 1.00, 0.42 and 0.45
at ss_hot, and 3.93, 3.32, 1.89 and 2.10 at ff_cold. The nominal circuit's trim code is ts = 1 with zero
magnitude at every corner and rate, because its own offset is below one fine step.

Runs V1 are `signoff sim signoff/omera.toml detector --corner C --samples 10` on db8131b, one ngspice thread
a sample (-j 2 at tt, -j 1 at the others), schematic, beside other runs on the eight cores. Magnitudes over
the 10 samples, by rate 2.0, 1.5, 1.0 and 0.625 Gb/s, codes at the corner's own least slope:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| comparator residual at zero input, mV | 0.16, 0.23, 0.24, 0.14 | 0.19, 0.24, 0.22, 0.18 | 0.15, 0.21, 0.21, 0.15 |
| the same, codes | 0.07, 0.10, 0.20, 0.12 | 0.20, 0.24, 0.52, 0.40 | 0.04, 0.06, 0.11, 0.07 |
| shift under signal, whole, codes | 0.38, 0.38, 0.39, 0.53 | 0.26, 0.44, 0.46, 0.38 | 0.41, 0.59, 0.64, 0.73 |
| the trim's part, codes | 0.01, 0.03, 0.04, 0.04 | 0.01, 0.02, 0.03, 0.04 | 0.02, 0.03, 0.10, 0.05 |
| DR4 residual, steps | 1.38, 1.44, 1.75, 2.61 | 0.86, 1.17, 1.67, 2.63 | 1.97, 1.82, 2.02, 2.83 |
| DR4, the common scale (trim) alone | 1.41, 1.37, 1.61, 2.33 | 1.22, 1.19, 1.40, 2.04 | 1.50, 1.45, 1.71, 2.47 |
| DR4, the gains alone | 0.37, 0.36, 0.42, 0.63 | 0.17, 0.16, 0.19, 0.29 | 0.69, 0.66, 0.78, 1.17 |
| DR4, the cutoffs alone | 1.30, 1.37, 1.68, 2.49 | 0.85, 1.16, 1.66, 2.62 | 1.59, 1.46, 1.60, 2.21 |

| Figure over the samples | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm code | 10 to 18 | 20 to 27 | 3 to 9 |
| least margin to a rail, codes; tune_fail | 10; 0 | 4; 0 | 3; 0 |
| mean - 3 sigma to mean + 3 sigma (tune_code_spread) | 7.0 to 21.8 | 16.7 to 29.9 | 0.23 to 12.2 |
| DR5 code shift, worst of the rates, codes | 0.07 to 2.65 | 0.29 to 2.61 | 0.33 to 2.90 |
| CPU a sample, s | 91 to 132 | 82 to 114 | 101 to 147 |

comparator_residual holds at every corner (at most 0.52 code at ss_hot and 1.0 Gb/s, where the least slope
is 0.42 mV a code). Sample 5 is the worst DR4 and DR5 sample at every corner: its replica's trim leaves the
filters' common scale 2.0 to 2.5 steps off at 0.625 Gb/s, which R19's replica timed twice addresses. Without
sample 5 the DR4 residual at tt is at most 0.80 steps and the DR5 shift at ss_hot at most 1.32 codes. The CPU
here is under eight runs at once; runs U1 on one circuit earlier read 55 to 104 s a sample with fewer beside
them.

Runs V2 are the model bench on db8131b at tt, ss_hot and ff_cold (`signoff sim signoff/omera.toml model
--corner C`, one worker), and runs V3 the logic bench and the three DR8 searches on the same parameters. The
loop lands within one code of the eye optimum in 9, 8 and 7 of the 12 cases, with the eye at the trained
code at least 95.6, 95.2 and 92.1 % of the best, and the four cases with the largest raw offsets of each sign
train the offset-free code at every corner (adapt_with_offset still counts 2 of 4 within one code of the
optimum, both at 2 Gb/s). The logic bench fails the one check it failed before (bring-up at 0.625 Gb/s over
14 dB, code 9 against 13), and the DR8 searches settle in every seed.

## balance, the sign trial under the comparator's kick

Runs C3 (the coarse and fine trim above) found that the clocked comparator lowers whichever averaging node
carries the trim line. The trim line leaves through Xtsa and Xtsb onto avg_a at ts = 0 and onto avg_b at
ts = 1, and that node then carries the switches' and the coarse and fine units' drain capacitance. The
comparator's reset kicks the lighter node further, so its kick followed ts (design review, R20). Where the
raw offset is smaller than that kick, the sign trial at ts = 0 reads negative and picks ts = 1, where the
comparator reads positive. Every later trial then flips, no bit is kept, and the search ends at 1:0:0 with
no flag.

The fix is a dummy trim line, trd, on the node that the trim line leaves (Xtda and Xtdb, switched by the
opposite phase of ts). It carries a copy of trs's load: six coarse-sized and eight fine-sized switch drains,
held off, with their sources where the real ones sit (vdd for the coarse, cm_avg for the fine). Both nodes
then carry the same load whatever ts is. It adds four 1 um switches and 14 minimum off devices, no current
and about 1.5 um2 of gate area.

### The bench

benches/sign_trial.py (`make sign-trial`, a bench a rate in signoff/omera.toml, outside CI) runs the
calibration as the logic runs it. omera/clocked_cal.py builds one transient of the bias and balance cells.
The comparator is clocked at clk_div, and tb/detector_path.sv (detector_cal behind the pin register and the
synchroniser) runs in Icarus inside ngspice through d_cosim on a clk_word of every other clk_div edge. The
pins are driven through dac_bridges with 100 ps edges. An injected current from avg_b into avg_a stands in
for the raw offset. It is set about the current that zeroes avg_a - avg_b at zero trim, which Newton steps on
operating points find, so mismatch samples far from linear work too. Four clk_word cycles after done, the
code is held and an extra current ramps down and back up through the trip. The mean of the two legs' turn
points is the clocked trip, and the lag of the averaging nodes behind the ramp cancels in it. The residual is
the found code's distance from that trip, in mV at the averaging nodes and in codes at the least slope of the
rate. A search that is still running at the ramp, a record with an undecided comparator or a trip beyond the
ramp fails or counts as a miss, and a failed run stops the sweep. The held mode (OMERA_HELD_ONLY=1) reads the
clocked trip at zero trim for ts = 0 and ts = 1 alone: half their difference is the kick that follows ts.

The sweep is +-2 mV about the zero, in 0.25 mV steps with 0.0625 mV steps within +-0.25 mV at 0.625 Gb/s
and in 0.5 mV steps at 2 Gb/s. It passes when no search that ends without a flag lies more than a third of a
code from the clocked trip: 0.39 mV at 0.625 Gb/s and 0.78 mV at 2 Gb/s at tt (least slopes of db8131b).

### Runs

| Run | Tree | What ran |
|---|---|---|
| Y0 | 511700a with the dummy trim line removed (scratch) | held mode, tt, 0.625 and 2 Gb/s |
| Y1 | 511700a | held mode, tt, 2 Gb/s (0.625 Gb/s is read at the start of Y2) |
| Y2 | 511700a | the whole sweep at 0.625 Gb/s, tt, four workers |
| Y3 | 511700a with the dummy trim line removed (scratch) | the sweep at 0.625 Gb/s at -1, -0.25, -0.125, -0.0625, 0, +0.0625, +0.125, +0.25 and +1 mV, tt, three workers |
| Y4 | 511700a, with and without the dummy trim line | held mode at 0.625 Gb/s, tt, mismatch samples 1 and 2; every run failed (below) |

511700a is the merged detector with the model files of the trim's reference branch. The cell's netlist is
the one of db8131b, which regenerated those files only. Every run is schematic, one ngspice thread a search,
without mismatch.

| Figure at tt | before (Y0, Y3) | after (Y1, Y2) |
|---|---|---|
| clocked trip at zero trim, ts = 0 and ts = 1, 0.625 Gb/s, mV | +0.149, -0.120 | -0.005, -0.005 |
| kick that follows ts, 0.625 Gb/s, mV | 0.134 | 0.000 |
| clocked trip at zero trim, ts = 0 and ts = 1, 2 Gb/s, mV | +0.156, -0.156 | 0.000, 0.000 |
| kick that follows ts, 2 Gb/s, mV | 0.156 | 0.000 |
| searches at 0.625 Gb/s, flagged, unflagged misses | 9, 0, 0 | 23, 0, 0 |
| searches that end on the wrong sign at 1:0:0 | 3 (0, +0.0625 and +0.125 mV) | none |
| worst residual against the clocked trip, mV and codes at 1.18 mV a code | +0.274, 0.23 | +0.235, 0.20 |
| CPU of the run, s | 10,238 | 25,267 |

The residual of each search at 0.625 Gb/s against the clocked trip, in mV, with the code it ended on
(ts:tc:tf):

| Injected, mV | before (Y3) | after (Y2) |
|---|---|---|
| -1 | -0.072 (1:0:4) | -0.226 (1:0:4) |
| -0.25 | -0.110 (1:0:0) | -0.034 (1:0:1) |
| -0.125 | +0.005 (1:0:0) | -0.149 (1:0:0) |
| -0.0625 | +0.082 (1:0:0) | -0.072 (1:0:0) |
| 0 | +0.158 (1:0:0) | +0.005 (0:0:0) |
| +0.0625 | +0.197 (1:0:0) | +0.082 (0:0:0) |
| +0.125 | +0.274 (1:0:0) | +0.120 (0:0:0) |
| +0.25 | +0.120 (0:0:0) | +0.005 (0:0:1) |
| +1 | +0.082 (0:0:4) | +0.235 (0:0:4) |

The rest of Y2, every 0.25 mV from -2 to +2 mV and every 0.0625 mV within +-0.25 mV, ends on the offset's
own sign with at most 0.235 mV left, about one fine step (0.193 mV at tt). Before the fix the searches from
0 to +0.125 mV picked ts = 1 and kept no bit, as R20 describes, and their residual grew with the offset, to
0.274 mV at +0.125 mV, which is the offset plus the kick. At tt without mismatch that stays within a third
of a code (0.39 mV), so the nominal sweep shows the fault without a miss. The mismatch seeds of runs C3 had
larger shifts, but the held mode could not read them here: two mismatch samples before and after the fix
(`--samples 2`, runs Y4) both failed with no trip within the ramp's +-5.8 nA. The zero that the bench ramps about is that
of avg_a - avg_b, which leaves out the comparator's own offset (-26 to +29 mV over the mismatch runs of the
offset under mismatch above), so that offset is the likely cause; it was not checked. A sweep of mismatch
samples needs the ramp centred on the clocked trip, which the bench does not do yet. The sweep at
2 Gb/s was not run (about two hours on four cores); the held trips there read the kick alone.

With the dummy line the nominal cell is symmetric, so avg_a - avg_b at zero trim reads 0.000 mV at no
injection and the clocked trips for the two signs read the same, within the ramp's resolution of about
0.012 mV a decision at 2 Gb/s and 0.04 mV at 0.625 Gb/s. The nominal cell's kick before the fix, 0.13 to
0.16 mV, is smaller than the shifts in the mismatch seeds of runs C3 (0.13 to 1.55 mV).

### Failures on the way

- **ngspice lower-cased the path of the compiled RTL.** The deck named the .vvp file by its full path, and
  ngspice lower-cases the deck, so d_cosim could not open it in a folder with capitals. Fix: the compiled
  RTL is copied into each run folder and named by its file name alone, and a search whose logic never ran
  (no done at the ramp, or d_cosim's own complaint in the log) fails.
- **At a 100 ps step the decisions turned back and forth about the trip** over about 0.7 mV on a slow ramp.
  At 50 and 25 ps they turned once, at the same points, so the bench runs at 50 ps.
- **Both rates together ran past two hours on three cores.** The sweep is a bench a rate, each within four
  hours, and OMERA_SWEEP and OMERA_OFFSETS_MV narrow it.

## CI within two cores, the detector's mismatch runs

Run W is `.ci/run` on a clean clone of 88a380d, on two cores (`taskset -c 0,1`, empty HOME), while the
sign-trial sweeps (runs Y2 and Y3) used the other six cores for its first hour. It ended green in 6,047 s
wall and 196.3 CPU-minutes, with the reference loop at 1.859 s at its start and 1.511 s at its end. Run J is
the same on 57dee86, with nothing else running on the machine: it ended green with SIGNOFF OPEN (every failure on the pending list) in 6,078 s wall (101.3 minutes) and 196.8 CPU-minutes, with the reference loop at 3.074 s at its start and 1.598 s at its end. That is 11.3 minutes over the 90 that the budget allows, so ci_cpu_budget stays on the pending list.

| Bench | W, CPU-minutes | J, CPU-minutes | runs P (215fac2), CPU-minutes |
|---|---|---|---|
| lane | 48.3 | 46.6 | 33.2 |
| detector | 48.7 | 48.7 | 22.7 (detector_residual 13.8, detector_offset 8.9) |
| model | 19.5 | 19.2 | 14.8 |
| balance | 14.0 | 14.8 | 18.9 |
| cal_mismatch | 11.5 | 13.4 |  |
| flow | 10.8 | 10.9 | 13.6 |
| slicer_trim | 9.4 | 9.4 |  |
| wordorder | 8.7 | 8.3 |  |
| ctle | 6.3 | 6.4 |  |
| ctle_cal | 5.4 | 5.3 |  |
| all | 194.8 | 195.2 | 155.8 |

The detector bench replaced detector_residual and detector_offset (13.8 and 8.9 CPU-minutes in runs P). It
now calibrates the comparator at three corners and applies the signal after it, at about 97 CPU s a sample
(tuning 35, filters 4, calibration 52, signal 11, sample 1 at tt in run W), so it costs about twice what the
two took. The lanes took 48.3 CPU-minutes in W, beside the sweeps, and 46.6 in J, with nothing beside them,
against 33.2 in runs P, so the lane itself has grown by about 40 %; why is not yet analysed.

### Failures on the way

- **The comparator's rows were judged at tt alone.** comparator_residual and comparator_signal_shift had
  samples and no corners, and sign-off then judges a sampled row at the typical corner only, although the
  detector bench ran the same samples at ss_hot and ff_cold for the tuning rows. Run W printed them at tt
  alone. Fix (57dee86): both rows name tt, ss_hot and ff_cold, which adds no simulation.
- **The results table left the tuned code's spread empty.** Sign-off writes a three-sigma row as two values,
  mean minus and plus three sigma, at a where of "tt, 3sigma of 10 samples", and scripts/results_table.py
  took "tt," as the corner and computed a spread of its own from what it took as samples. Fix: the corner's
  comma is dropped and the two bounds are printed as written; a three-sigma row without its two bounds fails.
  The test now feeds the row as sign-off writes it.
- **The characterisation of `make params` shared one development configuration between corners.** Run side
  by side for the three corners, the runs would each have rewritten build/dev/adapt.toml, which names the
  output. Fix: one configuration a corner, as scripts/detector_reference.py already had.

## balance, the gm search as the logic runs it

The tune bench (benches/tune.py, `make tune`) runs tune.sv's own search on the cell in one transient. tb/tune_path.sv
holds tune behind the word divider and the gm pin register, as omera_ctrl has them, on a clk_div of its own,
and runs in Icarus inside ngspice through d_cosim. The cell has its real bias cell, replica and shared tail
lines, its inputs at 1.2 V and its comparator's clock held low. It starts from its operating point at the
reset code 16, which the sequencer's 2 us settle stands for, so every trial code meets na and the tail lines
as the trial before left them. The bench searches at 2.0 and 0.625 Gb/s, where the rest is the most and the
fewest clk_div periods, measures the filters at the codes the searches end on, and carries detector_f1,
detector_f2, tune_search_fail and tune_search_time at tt, ss_hot and ff_cold. The balance bench, the
detector bench and the scripts that need a tuned code take it from the same search.

Before this bench the tuning was timed one code at a time, each in a transient of its own from that code's
operating point, and the logic's cocotb tests closed the search around a replica whose crossing depended on
the code alone. The logic's rest after a code step had therefore never met the transistor replica.

### The fault

Runs S0 are `signoff sim signoff/omera.toml tune` at tt, ss_hot and ff_cold on e68dfb7, whose tune.sv rests
6 clk_div periods (24 ns at 2 Gb/s) after loading a trial code.

| Corner | Trials (crossing after tune, ns; late where none) | Code | f1 error | f2 error, worst rate |
|---|---|---|---|---|
| tt | 16 (62.2), 8 (84.4), 12 (83.3), 14 (70.9), 15 (66.3) | 16 | 2.88 % | 2.65 % |
| ss_hot | 16 (86.8), 24 (late), 28 (late), 30 (78.6), 31 (63.4) | 31 | 25.09 % | 32.07 % |
| ff_cold | 16 (44.7), 8 (61.6), 4 (79.0), 6 (67.1), 7 (62.5) | 7 | 4.55 % | 4.49 % |

The bench of e68dfb7 read 15 at tt, the last trial, where the logic keeps 16 (failures on the way below);
the table gives the kept codes, with the filters at code 16 from runs S1's first reading.

A code step that turns a tail line on connects that line's gates, held at vss while off, to na through its
switch. At ss_hot the step from 16 to 24 connects tu3, sixteen units in every array, and na fell from 644.8
to 579.2 mV by the time tune rose. Every upward trial then read late and the search climbed to the top code.

Runs Q0 time the replica at delays after a step from a held code (the decks of the tune_settle bench,
benches/tune_settle.py) on the same netlist. At ss_hot the crossing after 16 to 24 was 139.5, 68.0, 63.2,
62.5 and 62.3 ns at 100, 200, 300, 400 and 500 ns, against 62.3 ns held. At ss, 1.71 V, -40 C it was still
3.7 % late after 500 ns and 2.2 % after 600 ns. There the line itself lagged: tu3 was 6 mV short of na
0.5 us after the step, because its switch, a plain nfet with its gate at 1.71 V passing 0.71 V, was close to
cut-off. A rest that covered that corner would have needed about 0.9 us a trial.

### The fix

- The tail lines' on switches are nfet_01v8_lvt (still w = 0.42, l = 0.15). They pass no DC current, so the
  operating point is unchanged, and both models draw one mismatch value an instance, so the mismatch samples
  of every other device are the same draws as before.
- tune.sv rests 512 ns after the pins change before it raises tune: 128, 96, 64 and 40 clk_div periods at
  the four rates, in place of 6.
- The replica's capacitor is 2 % smaller (l = 27.9 in place of 28.5), half a code at the tt and ss_hot codes.
  The logic counts whole clk_div periods and keeps the lowest code that crosses inside its window, which is
  up to a code above the one whose crossing lies nearest 64 ns, since one code moves the crossing by 2 to
  3.5 ns, less than a 4 ns period. With the replica half a code short, the kept code is within about half a
  code of the filters' own. Before this, the settled search ended on 16 at tt and on 24 at ss_hot, where f2
  is 7.22 % high.
- The search takes 3.06 us at 2 Gb/s and 3.40 us at 0.625 Gb/s from enable (runs S1), and up to 4.6 us with
  six trials that all run to the limit. The sequencer's tune time-out is 5 us (625, 469, 313 and 196
  clk_word cycles), where it was 2 us.
- The tuning grew by about 2.4 us, so adaptation starts 16.4 us after reset at 2 Gb/s (2 us of settle,
  3.1 us of tuning and 11.3 us of calibration in the training run of `make plots` on 8e316af), and the boost
  search's budget is 82.5 us, where it was 85 us. The windows are built for 5.9 % a step in place of 5.8 %
  (`make windows`): 81.0 to 81.1 us with their settles, and 2.4, 2.1, 1.8 and 1.3 sigma at the least slopes
  where they carried 2.5, 2.1, 1.9 and 1.3.

Runs Q1 are `make tune-settle` at the seven corners on 4a58bea (the lvt switches, the replica's capacitor
as before): the steps 16 to 24 (segment 3 on, the second trial going up) and 0 to 16 (segments 1 and 2 on
together, a restart from a low code), each timed 300, 400, 512 and 600 ns after the step, against the code
held. The figures are ratios to the held crossing, which the capacitor's 2 % scales alike.

| Corner | 16 to 24 at 300 / 400 / 512 / 600 ns | 0 to 16 at 300 / 400 / 512 / 600 ns |
|---|---|---|
| tt | +0.19, -0.01, -0.02, -0.01 % | +0.58, +0.10, -0.01, -0.02 % |
| ss_hot | +0.96, +0.20, +0.01, -0.01 % | +3.20, +0.85, -0.17, -0.02 % |
| ff_cold | -0.05, +0.05, +0.02, +0.02 % | -0.31, -0.03, +0.01, 0.00 % |
| ss, 1.71 V, -40 C | +1.24, +0.29, +0.07, +0.02 % | -0.41, -0.05, -0.03, 0.00 % |
| ff, 1.71 V, 125 C, low passives | -0.25, -0.03, 0.00, +0.01 % | +2.57, +0.50, +0.01, -0.02 % |
| ss, 1.71 V, 125 C, low passives | -0.61, -0.15, +0.02, +0.01 % | -4.69, -0.67, -0.11, +0.10 % |
| ff, 1.89 V, -40 C, high passives | +1.05, +0.23, +0.04, +0.01 % | +1.01, +0.20, +0.03, -0.02 % |

At 512 ns no step leaves more than 0.17 % against the 3 to 5.5 % that one code moves the crossing. The step
from 0 to 16 still moves after 400 ns at ss_hot and the low-passive crossings, where the replica's load
common mode, on 250 kohm and the large load gates, follows the change of current.

Runs S1 are the tune bench at tt, ss_hot and ff_cold on the fixed design. Every trial starts 512.0 ns after
its pins change, and both rates end on the same code at each corner.

| Corner | Trials at 2 Gb/s (crossing after tune, ns) | Code | f1 error | f2 error, worst rate | Time to done, 2.0 / 0.625 Gb/s |
|---|---|---|---|---|---|
| tt | 16 (61.2), 8 (79.9), 12 (68.6), 14 (64.5), 15 (62.6) | 15 | 0.02 % | 0.87 % | 3.06 / 3.40 us |
| ss_hot | 16 (85.1), 24 (61.1), 20 (70.1), 22 (65.1), 23 (63.1) | 23 | 0.52 % | 3.44 % | 3.06 / 3.40 us |
| ff_cold | 16 (43.8), 8 (57.6), 4 (70.4), 6 (63.1), 5 (66.6) | 6 | 0.07 % | 3.59 % | 3.02 / 3.35 us |

Runs C1 are the tune bench at the four crossed corners (`signoff sim benches/crossed.toml tune`) on the same
design. The searches end a code or less from the replica's window, but at three crossings the filters do not
follow the replica (crossed_detector_tuning, R19). At ss, 1.71 V, -40 C the two rates part: 2 Gb/s keeps 25
and 0.625 Gb/s, whose period is 12.8 ns, keeps 24.

| Corner | Code, 2.0 / 0.625 Gb/s | Last trials at 2 Gb/s (ns) | f1 error | f2 error, worst rate |
|---|---|---|---|---|
| ss, 1.71 V, -40 C | 25 / 24 | 26 (60.0), 25 (61.9) | 3.33 % (0.33 % at 24) | 7.11 % (3.60 % at 24) |
| ff, 1.71 V, 125 C, low passives | 11 / 11 | 10 (66.5), 11 (63.2) | 17.26 % | 16.58 % |
| ss, 1.71 V, 125 C, low passives | 13 / 13 | 14 (60.6), 13 (63.1) | 18.87 % | 17.04 % |
| ff, 1.89 V, -40 C, high passives | 19 / 19 | 18 (66.4), 19 (63.3) | 3.33 % | 3.97 % |

The logic's tests now hold a replica stand-in that reads up to 2.5 times late just after each code change
and recovers in 60 ns (tb/test_tune.py, bias_recovery_after_a_code_step). With the rest at 6 periods it
ended on 15 and 11 at 2.0 and 0.625 Gb/s where the search without the droop ends on 4; with 512 ns it ends
as without the droop. tb/test_tune_path.py checks that the bench's pins hold the chosen code, not the last
trial's, when done reaches them. In tb/test_omera_ctrl.py the boost code holds within one step 97.5, 78.8,
95.9 and 96.5 us after reset or restart at the four rates, and 95.5 and 96.5 us after the rate changes, so
2.5 us remain inside the 100 us limit at worst, as 2.3 us did before.

The search on the cell costs about 20 CPU s at a 0.5 ns step, a third of its cost with clk_div as a pulse
source, whose every edge was a breakpoint, and the tune bench about 42 CPU s a corner for its two searches
and the filters. A 0.1 ns step gave crossings within 0.2 ns of these for 82 CPU s at ss_hot. The detector
bench's tuning fell from about 35 to about 19 CPU s a sample (two samples at tt, runs S2), and the balance
bench no longer runs at ss_hot and ff_cold, where it did the tuning alone.

Icarus runs tune_path's own clock ahead to its next edge, and where ngspice then cuts a rejected step back,
the shim says "time reversal" and keeps the later time. The bench allows such a reversal only where it is
no longer than the logic's 0.1 ns output delay and tune_out does not move inside it, and prints each one.
One of 84 ps came at done in the tt search at 2 Gb/s of runs S1.

### The model and the detector's references

The model's characterisation (linkmodel.params.from_blocks) took the gm code whose held crossing lay nearest
the window. It now takes the code of the logic's own search, as the benches do. At tt, ss_hot and ff_cold
the two are the same codes (15, 23 and 6), so the committed tt parameters and the slopes and references of
the three corners stand.

### Failures on the way

- **The pins started at code 0.** The bridges give 0 at the operating point, before the logic has run, so
  the first run began at code 0 and stepped to 16 at reset. Fix: g4 is also held high by the bench until
  reset has set the register, so the cell starts at 16, and the bench fails if the pins read any other code
  before enable.
- **The pins dipped to code 0 when the hold let go.** With reset low from time 0 the logic's registers had
  not taken their reset values when g4's hold was released, and the pins read code 0 for about 20 ns. Fix:
  reset falls 0.25 ns in, so the logic sees its edge.
- **The bench read the last trial's code.** The search stopped when done rose, a clk_word before the pin
  register took the chosen code, so runs S1 first read the last trial on the pins: 15, 23 and 7, every code of
  the mismatch run odd (runs L and M). The logic had kept 16 at tt and 24 at ss_hot, where f2 is 7.22 % high.
  Fix: tune_path holds done and fail back two clk_word cycles, tb/test_tune_path.py checks the pins at done,
  and the replica is half a code short (above). The ff_cold slopes and reference, regenerated on code 7 in
  between (b368c55), went back to their code-6 files.
- **A search at tt failed on a time reversal.** With done held back, the tt search at 2 Gb/s reported a
  reversal of 84 ps at done, which the bench took as a failure. It is judged as the paragraph above says.
- **The first runs cost 82 CPU s for 2 us at tt.** They ran on to the sequencer's time-out after done, with
  clk_div as a pulse source. Fix: `stop when` on done, clk_div generated in tune_path, and a 0.5 ns step,
  which give 23 CPU s for the 3.1 us search at ss_hot (70 CPU s with the pulse source at the same step).

## balance, the gm search with the logic's own delays

The tune bench's co-simulation answered 0.1 ns after its clock, through bridges of 1 ps, so the race that
the logic runs against the replica counted about 0.15 ns of delay beside the crossing. On the chip the race
also counts the tune register's clock to Q, its port buffer and the wire into the cell's tune gates, and
on the way back the wire, tune_out's port buffer and the first synchroniser flop's setup, less that flop's
clock latency. A trial reads late when the crossing plus that delay passes 16 clk_div periods.

### The logic's delays

`make logic-delays` runs the flow (flow/run.sh) and then scripts/logic_delays.py, which reads the final
database and parasitics in OpenROAD once for each of the kit's sky130_fd_sc_hd Liberty files
(flow/tune_path_delays.tcl) and writes omera/logic_delays.json. Each corner's figure is two single-path
reports with the ports' delays at zero: tune's arrival at its port, which holds the register's clock
latency, and tune_out's arrival at the first flop less that flop's required time beyond one period. tune
drives 42 fF (the cell's 2.4 um2 of tune gates, about 22 fF, and about 20 fF of wire), and tune_out comes
from the library's inv_1, the nearest to the cell's minimum inverter, into 20 fF of wire; no floorplan fixes
the wires yet. tune_cosim picks the library of the same process nearest in temperature and then in
supply, and puts the sum on tune, since the race counts only the sum. The table of this section is from
the flow of d4b47ed.

| Corner | Library | Out, ns | In, ns | Race delay, ns |
|---|---|---|---|---|
| tt | tt_025C_1v80 | 1.271 | -0.007 | 1.264 |
| ss_hot | ss_100C_1v60 | 2.287 | 0.038 | 2.325 |
| ff_cold | ff_n40C_1v95 | 0.866 | -0.024 | 0.843 |
| ss, 1.71 V, -40 C | ss_n40C_1v76 | 1.986 | 0.038 | 2.024 |
| ff, 1.71 V, 125 C | ff_100C_1v65 | 1.068 | -0.021 | 1.047 |

At ss_100C_1v60 the out path is 0.71 ns of clock latency, 0.77 ns of the dfrtp_1's clock to Q and 0.81 ns
of the port buffer: buffer_ports put the kit's clkdlybuf4s15_1, a delay cell, on all 111 ports. Plain
buf_2 to buf_6 cells there lower the race delay only to 1.70 to 1.80 ns at ss and 0.58 to 0.64 ns at ff
(replace_cell on the routed database, not a flow of its own), so the flow is left as it is.

The kit's ss library nearest ss_hot lies 0.11 V lower and 25 C cooler, which by the kit's own spacing (2.33
ns at 1.60 V, 3.29 ns at 1.40 V) leaves its figure some 15 % long; the wire loads are estimates and the
paths carry no on-chip variation. The bench therefore also runs the search at 2 Gb/s with the logic's
delays 20 % shorter and longer, and detector_f1, detector_f2, tune_search_fail and tune_search_time take
the worst of the four searches. The bench costs about 75 CPU s a corner where it took 42.

### The fault

Runs A0 are `signoff sim signoff/omera.toml tune` at tt, ss_hot and ff_cold on d4b47ed's circuits, every cell
schematic, with the
bench above. The crossings are the same as in runs S1 (22 at 65.1 ns and 23 at 63.1 ns at ss_hot).

| Corner | Code, 2.0 / 0.625 Gb/s | Delays 20 % shorter / longer | f1 error | f2 error, worst rate |
|---|---|---|---|---|
| tt | 16 / 16 | 15 / 16 | 2.88 % | 2.65 % |
| ss_hot | 24 / 24 | 24 / 25 | 3.87 % (7.14 % at 25) | 7.22 % (11.10 % at 25) |
| ff_cold | 7 / 7 | 6 / 7 | 4.55 % | 4.49 % |

Codes around the kept ones, from the filters alone (detector.filters at each code, schematic):

| Corner | Code | f1 error | f2 error at 2.0 / 1.5 / 1.0 / 0.625 Gb/s |
|---|---|---|---|
| tt | 14 | -2.89 % | -3.36, -3.71, -3.67, -3.72 % |
| tt | 15 | +0.02 % | -0.30, -0.76, -0.79, -0.87 % |
| tt | 16 | +2.88 % | +2.65, +2.14, +2.04, +1.93 % |
| tt | 17 | +8.46 % | +8.67, +7.83, +7.57, +7.39 % |
| ss_hot | 22 | -2.92 % | -0.41, -3.26, -4.76, -5.24 % |
| ss_hot | 23 | +0.52 % | +3.44, +0.27, -1.42, -1.97 % |
| ss_hot | 24 | +3.87 % | +7.22, +3.72, +1.83, +1.21 % |
| ff_cold | 5 | -4.78 % | -8.31, -6.75, -5.39, -4.83 % |
| ff_cold | 6 | -0.07 % | -3.59, -2.04, -0.68, -0.12 % |
| ff_cold | 7 | +4.55 % | +1.06, +2.59, +3.94, +4.49 % |

Only 23 holds both cutoffs at ss_hot, where LPF2 spans 5.4 % over the rates, so the race there must read
22 late and 23 early: with the crossings above, the race delay less any re-centring must lie between -1.1
and +0.9 ns. tt holds 14 to 16 and ff_cold 6 and 7.

### The tuned code under mismatch

Runs AM are the detector bench's tuning and filters alone, schematic, over its ten fixed-seed samples at each corner (a
development configuration of tune_cosim.search, detector.filters and detector.residual through signoff sim,
not committed), with the logic's delays. AM0 is d4b47ed's circuit.

| Run | Corner | Codes, samples 1 to 10 | Mean less and plus three sigma | DR4 worst, steps |
|---|---|---|---|---|
| AM0 | tt | 14, 16, 11, 17, 15, 12, 17, 13, 18, 12 | 7.12 to 21.88 | 1.584 |
| AM0 | ss_hot | 23, 24, 21, 26, 24, 21, 25, 22, 27, 22 | 17.30 to 29.70 | 1.835 |
| AM0 | ff_cold | 6, 7, 4, 9, 6, 4, 7, 4, 9, 4 | 0.00 to 12.00 | 1.503 |

### Attempts at the centring

1. **The replica's capacitor 4.8 % shorter (l = 26.55), runs A1 and AM1, schematic.** The crossings fall by about
   2.5 ns (22 at 62.5 ns, 23 at 60.6 ns at ss_hot), which centres ss_hot's window on its race delay with
   the 20 % spread. The tune bench kept 23 at ss_hot in all four searches (f1 0.52 %, f2 3.44 %), 14 at tt
   (f1 2.89 %, f2 3.72 %) and 6 at ff_cold (f1 0.07 %, f2 3.59 %). Under mismatch the worst DR4 residual
   fell to 1.239 steps at tt and 1.538 at ss_hot, but every ff_cold sample kept a code one lower (5, 6,
   3, 7, 5, 3, 6, 4, 8, 3), and the spread there went from 0.00 to -0.29 as mean less three sigma, a
   listed miss made worse by more than a tenth. Left out.
2. **The least shortening that keeps 23 at ss_hot's own delay (l = 26.8), runs A2 and AM2, schematic.** The crossings
   fall by about 2.0 ns. The search kept 23 at ss_hot's delay and its 20 % shorter one, but 24 (f2 7.22 %)
   with it 20 % longer, and the ff_cold samples kept 5, 6, 3, 8, 5, 3, 6, 4, 8, 4 (-0.24 to 10.64). Left
   out.

Why no single re-centring serves: a uniform change of the replica or of the count moves every corner's
race by the same time, while the logic's delay is 2.33 ns at ss_hot and 0.84 ns at ff_cold. ss_hot needs
its effective delay (race delay less the re-centring) below about 0.8 ns with room for the spread, and
ff_cold's mismatch spread, which already misses its lower limit, worsens once its effective delay falls
more than about 0.35 ns below the 0.84 ns of runs AM0, since ff_cold's samples then keep lower codes. The
two ask for at least 1.5 ns more at ss_hot than at ff_cold. A synchroniser flop clocked through a chain of
the logic's own delay cells would track the delay over the corners, but it would leave the effective delay
between 0.5 and 0.8 ns at every corner, 0.3 ns of room, and it has not been tried. The rows stay on the
pending list; ff_cold's spread is the replica's scatter that R19 takes.

### The detector's references

The nominal circuit's search with the logic's delays keeps 16, 24 and 7 at tt, ss_hot and ff_cold, where
it kept 15, 23 and 6, so scripts/detector_reference.py wrote the three reference files again at those
codes (responses within 0.013 mV of the earlier ones). The committed tt model parameters, characterised at
code 15, and the corners' slopes were not made again.

### Crossed corners

Runs AC0 are `signoff sim benches/crossed.toml tune` at the four crossed corners on d4b47ed's schematic circuits with
the logic's delays.

| Corner | Code, 2.0 / 0.625 Gb/s | f1 error | f2 error, worst rate |
|---|---|---|---|
| ss, 1.71 V, -40 C | 26 / 26 (25 with the delays 20 % shorter) | 6.22 % | 10.54 % |
| ff, 1.71 V, 125 C, low passives | 12 / 12 | 21.19 % | 20.42 % |
| ss, 1.71 V, 125 C, low passives | 14 / 14 | 22.37 % | 20.42 % |
| ff, 1.89 V, -40 C, high passives | 20 / 20 | 1.09 % | 5.28 % |

### Attempt 3: the cell takes tune on clk_div (kept)

The fault is that the race starts where the logic's output delay puts it. The balance cell now takes tune
in a flop of its own (balance_dff: a static master-slave flop whose slave is cleared while tune is low, so
the operating point holds its output low) on clk_div's edge at the lane, the edge after the one that raised
tune, and the replica's hold and step switches follow that flop. tune.sv counts one edge more before its
count runs (LATENCY 3: the cell's edge and the synchroniser's two). Against clk_div at the cell the race is
then the flop's clock to tune_b (0.15 ns at tt, 0.22 at ss_hot, 0.11 at ff_cold; runs F1, a development
deck of the cell with one clk edge after tune, schematic, not committed), the crossing,
and tune_out's path to the first synchroniser flop with its setup less that flop's clock latency (0.06,
0.15 and 0.02 ns); tune's own delay of 0.8 to 2.2 ns need only end before the cell's next edge, 1.3 ns of
room at ss_hot with the delays 20 % longer. The replica and the window are unchanged, so the replica's
half-code shortening again lands the logic's lowest in-window code on the filters' own.

The co-simulation clocks the cell on clk_div's edges 0.1 ns ahead of tune_path's own clock and puts the
logic's out delay, less that lead, on tune and its in delay, with that lead, on tune_out, so that a
negative in delay can be carried. The cell's clk is gated, as a clock gate does it, by tune_path's racing,
which follows tune on clk_div's falling edges, so the cell sees the edges from the one after tune rises to
tune's fall: its comparator is clocked while the replica races and not through the rests, where the chip
clocks it too; the bench held that clock low throughout before. Clocked throughout, a search at tt took
239 CPU s (run TP1, the deck of run A3's search at tt with `rusage all`, schematic: 47,342 time points, 80 %
of the time in device loading) where it took about 25. Gated, the tune
bench's four searches and filters took 283 to 296 CPU s a corner (runs A5), where they took about 75.

The flow was run again for tune.sv's new count (make logic-delays), with tune's load now the flop's input
and the wire, 24 fF: in is 0.061, 0.150 and 0.021 ns at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, out
1.232, 2.236 and 0.832 ns.

Runs A5 are the tune bench at tt, ss_hot and ff_cold, schematic, on that table; every one of the four
searches at each corner kept the same code (runs A3, with the cell's clk running throughout the search, kept
the same codes and crossings).

| Corner | Code, 2.0 / 0.625 Gb/s and delays 20 % shorter / longer | f1 error | f2 error, worst rate | Crossing at the kept code and the one below, ns |
|---|---|---|---|---|
| tt | 15 | 0.02 % | 0.87 % | 62.8 and 64.7 |
| ss_hot | 23 | 0.52 % | 3.44 % | 63.3 and 65.2 |
| ff_cold | 6 | 0.07 % | 3.59 % | 63.4 and 66.8 |

At ss_hot code 23 crosses 0.55 ns inside the window with tune_out's delay counted, and the delays' 20 %
spread moves that by 0.03 ns. Runs AM4 are the detector bench's tuning and filters alone over its ten
samples, as runs AM0, with the cell's clk running throughout the search and on the table of d4b47ed's flow
(in 0.038 and -0.024 ns at ss_hot and ff_cold, where the new flow gives 0.150 and 0.021).
The flop is listed last in the cell, so the samples keep the mismatch draws of runs AM0; a first run with
it listed before the hold switches (runs AM3, not used) drew other samples.

| Run | Corner | Codes, samples 1 to 10 | Mean less and plus three sigma | DR4 worst, steps |
|---|---|---|---|---|
| AM4 | tt | 13, 15, 11, 17, 14, 11, 16, 12, 17, 12 | 6.76 to 20.84 | 0.968 |
| AM4 | ss_hot | 22, 23, 20, 25, 23, 20, 24, 21, 26, 21 | 16.30 to 28.70 | 1.538 |
| AM4 | ff_cold | 5, 7, 4, 8, 5, 4, 7, 4, 9, 4 | 0.03 to 11.37 | 1.503 |

Every sample keeps its AM0 code or one lower: all ten at ss_hot, seven at tt and three at ff_cold move. The
tuned code's spread at ff_cold is 0.03 where it was 0.00, and DR4's worst falls from 1.584 to 0.968 steps
at tt and from 1.835 to 1.538 at ss_hot, with ff_cold's unchanged; no listed miss is made worse, so the
change is kept. tune_code_spread still misses at ff_cold.

Crossed corners, runs AC3 (`signoff sim benches/crossed.toml tune` with OMERA_TUNE_RATES=0, schematic: the
search at 2 Gb/s with the delays as they are and 20 % shorter and longer, with the cell's clk running
throughout the search as in runs A3):

| Corner | Code | f1 error | f2 error, worst rate |
|---|---|---|---|
| ss, 1.71 V, -40 C | 25 | 3.33 % | 7.11 % |
| ff, 1.71 V, 125 C, low passives | 11 | 17.26 % | 16.58 % |
| ss, 1.71 V, 125 C, low passives | 13 | 18.87 % | 17.04 % |
| ff, 1.89 V, -40 C, high passives | 19 | 3.33 % | 3.97 % |

These are the codes of runs C1, before the delays were counted, and every f2 error is below runs AC0's.

Failures on the way:

- **At 0.625 Gb/s the search kept codes three or four below 2 Gb/s's** (20 at ss_hot, 4 at ff_cold). tune_path's
  clock took its first half period at time 0, before the rate pins reached it, so at every rate but 2 Gb/s it
  first rose at 2 ns, where the deck's clock assumed half its own period; the cell then took tune 8.4 ns
  early. Fix: tune_path's clock waits 1 ns before its first half period, and the deck takes tune_path's half
  periods (tests/test_tune_cosim.py reads them from tb/tune_path.sv).
- **The cell clocked throughout the search cost ten times the CPU.** The tune bench took 717 to 792 CPU s a
  corner (runs A3), its comparator deciding on every clk_div edge of the rests. Fix: the clock is gated to
  each race, 283 to 296 CPU s a corner (runs A5) with the same codes and crossings.
- **A gated clock made in the logic reversed time.** With the cell's clk as a logic output toggling on every
  edge, ngspice cut back up to 263 ps at those edges, beyond the co-simulation's 100 ps limit. Fix: the
  clock is an ngspice pulse, and the logic gives only the gate, which moves twice a trial.
- **The first mismatch run drew other samples.** With the flop listed before the hold switches, the
  threshold detector's pairs took other draws (runs AM3, not used). Fix: the flop is listed last.
- **The flow of the new count moved tune_out's path.** in rose by 0.07 to 0.11 ns with the new placement;
  the table was written again from that flow, and runs A5 use it.

The model's committed tt parameters were characterised at code 15, the code the search keeps again, but
their replica times predate the flop, which adds its 0.15 ns to each; they were not made again. The three
detector references were written again at 15, 23 and 6 (scripts/detector_reference.py).

### The clean-clone CI (run CI1)

Run CI1 is `.ci/run` on a clean clone of e941688 under `taskset -c 0,1` with an empty HOME, the README's
results table its sign-off's. It ended green (SIGNOFF OPEN, every failure on the pending list; ctle.toml
SIGNOFF PASS) in 7,696 s wall and 250.2 CPU-minutes. Its reference loop took 2.037 and 2.143 CPU s at its
start and end, where run M (the same CI of b368c55, 4,627 s wall, 149.6 CPU-minutes) took 1.537 and 1.589,
and a balance bench ran on the machine's other cores for its first ten minutes. The balance bench took 24.4
CPU-minutes in it and 15.4 an hour earlier outside it on the same circuits, so the host, not the work, made
most of the difference; the tune bench took 5.1 CPU-minutes (1.8 in run M), the detector bench 57.1 and the
lanes 52.0. The flow bench read the committed race delays back from its own routed logic with no
difference, and the detector bench's tuned codes are those of runs AM0, sample for sample. The two-core
budget stays on the pending list (ci_cpu_budget).

### Failures on the way

- **OpenROAD crashed reading a path's properties.** get_property on the path end that find_timing_paths
  gave ended in signal 11. Fix: the script prints report_checks for the two paths and
  scripts/logic_delays.py reads their arrival and required times.
- **tune_out's part of the delay is negative at tt and ff_cold.** The first flop's clock latency is larger
  than the input path with its setup. Fix: the deck puts the sum on tune, and the table is judged only on
  out and the sum being positive.

### The clean-clone CI (run CI2)

Run CI2 is `.ci/run` on a clean clone of 7b24b27 with CI=true and an empty HOME on all eight cores, the
README's results table its sign-off's. It ended green (SIGNOFF OPEN, every failure on the pending list;
ctle.toml SIGNOFF PASS) in 4,181 s wall and 281.5 CPU-minutes, its reference loop 2.151 CPU s at its start
and 2.802 at its end. The tune bench kept 15, 23 and 6 in all four searches at each corner (LPF1 0.02,
0.52 and 0.07 %, LPF2 0.87, 3.44 and 3.59 %), and the detector bench's tuned codes are those of runs AM4,
sample for sample: DR4 0.053 to 0.968 steps at tt, DR5 0.377 to 1.288 codes at ss_hot, the comparator's
shift under signal at worst 0.700, 0.547 and 1.057 codes. The flow bench read the committed delays back
with no difference. The detector bench took 79.0 CPU-minutes, the lanes 67.2 and the tune bench 14.4 (57.1,
52.0 and 5.1 in run CI1 on two cores, whose loop took 2.037 and 2.143 CPU s). No two-core run was made of
this commit.

Run CI3 is the same `.ci/run` on a clean clone of 47b6021, which changes two lines of tune_cosim and the
design notes after 87c5f04 (the README's table and pending reasons from run CI2, and one cocotb test's
start-up). It ended green with the same ten failures, all pending (ctle.toml SIGNOFF PASS), in 3,347 s wall
and 228.8 CPU-minutes, its reference loop 1.608 and 1.399 CPU s; the detector bench took 66.6
CPU-minutes, the lanes 50.7 and the tune bench 11.9. At that CPU a two-core run would take at least about
115 minutes; none was made, since it takes about two hours here (ci_cpu_budget stays pending).
