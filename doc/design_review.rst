Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan and worked concrete cases through it by hand and with small numpy models. Each fault below was shown
with a failing case, fixed in the plan, and is covered by the test or run named beside it. A second reading
of the plan against the specification later added DR8. The last column says whether that test exists in the
project now or comes with the part that it needs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The demultiplexers loaded on a clk_div edge a fixed delay after ck0 while they captured on the
       quadrature phases. At 0.625 and 1.0 Gb/s the odd register loaded on the wrong side of its ck90
       shift, so every bit pair came out swapped, and at 2 Gb/s ss_hot the load raced the shift.
     - High
     - Each demultiplexer shifts and loads on its own capture clock, enabled by a 2-bit counter on that
       clock. The odd counter is retimed from the even one, and clk_div reads registers that have been
       stable for two capture periods.
     - ``wordorder`` bench (clkbuf, clkdiv, both demultiplexers and the slicers at all four rates):
       exists. The lane at 0.625 Gb/s comes with the corners.
   * - DR2
     - The low-band power estimate fluctuates by about 14 % over the averaging time while one boost
       step moves the balance by a few per cent at 2 Gb/s and well under 1 % at 0.625 Gb/s. A walk of
       single steps with short windows went the wrong way a quarter to half of the time.
     - High
     - Decision windows sized per rate from T >= 9/(pi f1 s^2), a successive approximation of the code,
       the rate word also scaling the CTLE's degeneration so that a step acts near each Nyquist
       frequency, and f1 as high as the derivation allows.
     - CTLE rate scaling in the ``ctle`` bench: exists. Windows, noise and margin per rate
       (spectrum.py) and ``make adapt`` over seeds: come with the model and logic.
   * - DR3
     - Even without noise, the balance code missed the eye-optimal code by 4 to 19 codes in most of the
       12 cases, and the 14 dB channel read as under-equalised at code 31 at the two lower rates.
     - High
     - c derived from the sinc^2 spectrum shaped by the target equalised response, and a noiseless
       balance map used to design the CTLE code family and c until the two codes differ by one at most.
     - ``balance`` bench shows the detector's sign at codes 0 and 31 on the transistor CTLE: exists.
       Balance map and adapt rows: come with the model.
   * - DR4
     - The gm-C cutoffs follow the kit's R and C spread (x0.73 to x1.38 over the corners) while c stays
       fixed, which moves the balance code by several codes at 2 Gb/s and across the range at
       0.625 Gb/s.
     - High
     - A 4-bit trim of the transconductors' bias, set at start-up by timing a replica gm-C integrator
       against a rate-set count of clk_div periods; c is a ratio of like devices.
     - ``balance`` bench prints f1 and f2 at each rate after the trim search, at every corner: exists.
       Residual over a mismatch run: comes with the model.
   * - DR5
     - Calibrating with the CTLE output forced to zero left the CTLE's own offset (5 to 8 mV 1 sigma) in
       the slicer trims, and the detector magnifies a DC offset about twentyfold.
     - High
     - Cal mode isolates stage 1's gates from the pads and ties them to the centre tap, so calibration
       sees the whole path; the detector input is high-passed far below f1.
     - ``ctle_cal`` bench (PRBS on the pads, residual at the CTLE output): exists. Mismatch run of the
       closed calibration: comes with the logic and model.
   * - DR6
     - A rate write re-ran calibration and adaptation at once on the old clock, railing the code with a
       false flag or keeping a code trained on the wrong spectrum.
     - Medium
     - A rate write parks the lane. A self-clearing restart bit, written once the new clock runs, clears
       the flags and re-runs from tuning.
     - The logic bench's rate-change cases on the model (0.625 to 2.0 and 2.0 to 0.625 Gb/s, the line
       switched 20 and 80 us after the write, then restart): exist.
   * - DR7
     - The bench set the clock phase at the clock buffer's inputs, but nothing held the clock path's
       delay (0.2 to 0.35 UI at 2 Gb/s), so the slicers sampled off centre.
     - High
     - The clock path is characterised with its real loads at each corner, and the lane bench takes it
       out, with the slicer's own sampling delay, when it sets the phase.
     - ``clkpath`` bench at every corner and the lane's own characterisation: exist. Phase sweep at tt
       and ss_hot: comes with the corners.
   * - DR8
     - The boost search tries each bit once, with windows that are short for the MSB. With a balance
       code of 19 the first trial at 16 is only three steps away, its window gives about 1.1 sigma there,
       and a wrong decision (about 13 %) confines the search to 0 to 15. The code then ends three steps
       low with no flag.
     - High
     - The boost loop must use overlapping steps (for example 8, 4, 4, 2, 2, 1, 1) so that a later
       decision can undo an earlier one, within the adaptation time budget.
     - ``dr8_search_8``, ``dr8_search_16`` and ``dr8_search_24`` rows: the logic bench on the model with the
       balance code set near 8, 16 and 24 by the detector's weight, 20 PRBS31 seeds each: exists.

Review of the first lane
------------------------

The first transistor lane was then read against its own netlists, waveforms and AC data (schematic, the CI
run of its landing). These are faults in the built design rather than the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - b3 and b4 also switched the CTLE's degeneration resistor branches, so the DC gain fell 0.6 dB at
       codes 8, 16 and 24 while the gain at 1 GHz rose smoothly. Over 14 dB the eye height saw-toothed
       with the code (364 mV at 15, 351 at 16 at tt) and the eye-optimal code sat on a tooth at every
       corner, which no balance loop can hold within one code.
     - High
     - A smooth code family that still switches both MIM and res_high_po with the code.
     - ``ctle_wrong_way`` row (model bench, steps of the 14 dB eye height that go the wrong way, every
       rate) and the ``ctle`` bench's DC gain spread over the codes.
   * - R2
     - At ff_cold the top code gave 16.9 dB of boost at 1 GHz and the 14 dB optimum was code 31, so a
       correct loop would rail on the design channel with a false flag.
     - High
     - A boost range that puts the 14 dB optimum four codes or more below 31 at every corner and rate,
       while 24 dB still rails.
     - The model bench's balance map and eye-optimal codes at each corner; ``adapt_cases`` and
       ``adapt_rail``.
   * - R3
     - The detector's gm trim landed on 14 of 15 at ss_hot, one code from its rail.
     - Medium
     - A recentred, wider trim.
     - ``detector_g_margin`` row (balance bench) and the crossed-corner runs.
   * - R4
     - The lane printed the balance comparator's decisions after 161 ns, while the detector averages
       over 0.2 us behind a 2.1 MHz high-pass, so the counts came from an unsettled detector.
     - Low
     - The lane prints no detector counts; balance is judged by the model and the balance bench.
     - The lane bench's output.
   * - R5
     - The lane cost 5 to 6 CPU seconds a bit, and CI took 57 minutes with 28 of 39 items, leaving too
       little of its 120 minutes for the model, logic, faults, extracted CTLE and flow.
     - High
     - Cut what does not change the bits or the eye, and split the transient into segments that run
       side by side.
     - ``cpu_s_per_bit`` printed by the lane; CI wall time in the README.
