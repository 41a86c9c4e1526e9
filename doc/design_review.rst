Design review
=============

The lane plan was read against the specification before any circuit existed, by readers who had no part in
it, and each fault was shown with a failing case. A second reading of the plan added five cases (S1 to S5).
The table keeps each case, its fix and the test or run that covers it. "Not yet covered" means that the part
which would carry the test (the logic, the model) is not built, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A trim loop that steps every 2 ns word while a code change reaches the vote 8 to 10 ns later
       overshoots by 4 to 5 codes, and stopping at the 4th reversal holds an extreme: 7.8 to 9.8 mV at tt.
     - high
     - Every loop waits W words after a step and holds the rounded mean of the codes at its last two
       reversals. The offset loop starts at code 64.
     - offset bench (loop on transistors with that rule, ``offset.residual_mv`` at every corner); the lane
       bench's calibration uses the same rule
   * - R2
     - div4 moves ck2 and ck1 25 to 45 ps after clk rises while the rising sampler's output moves 20 to
       50 ps after it, so the demux takes the old or the new bit depending on the pattern.
     - high
     - rlatch, transparent while clk is low, after the rising sampler, so both slices' bits move after the
       falling edge and are captured half a strobe period later.
     - demux bench (``make demux``, in CI): ff_m20c with a large input, ss_105c with 25 mV at the sampler;
       the lane's PRBS rows
   * - R3
     - Centring in codes on a 1/(1 + s·n) delay curve lands 15 to 20 ps off, and E2 falls beyond the range
       in 40 % of strobe phases at tt.
     - high
     - sdl range of 2 UI or more at ff_m20c, and the centre taken as the midpoint of E1 and E2 in delay
       through the measured curve.
     - delay bench (``delay.range_ps`` at every corner); the lane bench's calibration. The model's centring
       error is not yet covered.
   * - R4
     - Logic clocked by the gated strobe stops with the strobe: no time-out, no register access, the last
       word of a lone burst stays inside.
     - high
     - Logic on the controller's free-running 500 MHz clock, an asynchronous FIFO as the 1:2 stage, div4
       held cleared while the gate is shut, a strobe-present watchdog.
     - not yet covered (logic bench)
   * - R5
     - The div4 start state and the 1:2 stage give 8 word boundaries that neither vfix nor 0101 reveals.
     - high
     - Align step on a known PRBS7 burst with a per-bit slip of 0 to 15 bits.
     - not yet covered (logic bench); the lane bench finds the word boundary by search
   * - R6
     - A 5-bit deskew bank gives 35 to 39 ps at ff_m20c against the 40 ps row, and 3.7 to 4.0 ps steps at
       ss_105c.
     - high
     - 6-bit bank, about 70 ps and a 1.6 ps largest step at tt.
     - deskew bench (``deskew.range_ps``, ``deskew.step_max_ps``) at every corner
   * - R7
     - The dqs_rx pair's offset moves the rising and falling strobe crossings apart: 8.7 ps of duty-cycle
       error at 1 sigma at ss_m20c_rlo, which skews the falling slice.
     - high
     - dqs_rx input switch to vfix and an offset trim stepped by its own output.
     - delay bench (``delay.duty_error_ps`` after trim on the lane's seed)
   * - R8
     - A deskew loop parked on the other kind of data edge runs to code 0 and times out.
     - high
     - dac_loop takes a sign set from the edge kind at E2.
     - lane bench calibration and ``tests/test_calibrate.py``; logic bench cases not yet covered
   * - R9
     - With 2 ps rms jitter and 0.3 to 0.6 ps a code, a single vote flips back within the same edge in 35 to
       80 % of sweeps, so the second flip is taken on the first edge.
     - high
     - A flip counts after 4 persistent words, E2 lies at least 3/4 UI from E1, each edge is the midpoint of
       its first and last vote change.
     - ``tests/test_calibrate.py`` and the lane bench calibration (2 ps rms jitter drawn); the model and
       logic bench are not yet covered
   * - R10
     - The width budget counted each sampling-point error once, in half steps, and left out noise.
     - medium
     - The model keeps setup and hold margins apart and counts whole steps and noise through the slope.
     - not yet covered (model)
   * - R11
     - The trim loop on transistors from code 128 costs about 790 CPU minutes for 32 seeds at 4 corners.
     - medium
     - Trip code by bisection at held codes, then the loop from 8 codes away.
     - CI run time, recorded in the README
   * - R12
     - A 5 dB line leaves a worst-case pad eye of about 124 mV at ss_m20c_rlo from ISI alone, so a 120 mV
       pad budget had no room for crosstalk.
     - low
     - Pad budget of 100 mV after crosstalk, with the pre-amp gain carrying the sampler eye.
     - lane bench (``lane.pad_eye_height_mv`` printed at every corner)
   * - S1
     - The offset step puts the inmux and dqs_rx inputs on vfix together, so no strobe clocks the samplers
       being trimmed and their loops act on stale words.
     - high
     - The dqs_rx trim runs first and alone, with the gate shut; DQS returns and the gate reopens before the
       reference DAC loops start.
     - lane bench calibration order; the logic bench rule (ck1 stops whenever dqs_rx is on vfix) is not yet
       covered
   * - S2
     - div4 is cleared as soon as the gate shuts, while the burst's last strobe edges are still 130 to
       390 ps deep in the delay line, so the last word is lost or ck1 is cut to a runt.
     - high
     - div4's clear is the gate state passed through a replica delay line biased like the main one.
     - not yet covered: a transistor run of short bursts at the slowest code is open
   * - S3
     - With a trained slip of 2 and 22 strobe edges a burst, the slipped tail needs clocks that never come,
       and an odd word left in the FIFO shifts the next burst by 8 bits.
     - high
     - To be built with the logic: strobe edges per burst that clock out the slipped tail and the demux
       latency, and a gearbox phase restarted at each burst.
     - not yet covered (logic bench)
   * - S4
     - Eight independent FIFOs written from eight deskewed ck1 clocks can deliver one byte's bits in
       different controller cycles.
     - high
     - To be built with the logic: one shared read pointer, advanced only when every bit has a whole word.
     - not yet covered (logic bench)
   * - S5
     - A ±40 mV dqs_rx trim covers 2.4 sigma of the pair's 17 mV offset, so about 1.8 % of lanes can't be
       trimmed and training stops.
     - medium
     - 6-bit trim of about ±70 mV with a step under 3 mV.
     - delay bench (``delay.trim_out_of_range`` over 32 seeds, a row of the project's configuration)
