Design review
=============

The lane plan was read against the specification before any circuit existed, by readers who had no part in
it, and each fault was shown with a failing case. A second reading of the plan added five cases (S1 to S5).
The table keeps each case, its fix and the test or run that covers it. "Not yet covered" means that the part
which would carry the test (the model, the AMI model) is not built, and the case stands in signoff/pending.
The logic bench's cases are named as they appear in its output (``make logic``).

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
     - logic bench: ``no_strobe_after_trim_is_flagged`` (the watchdog on the free-running clock),
       ``bursts_at_every_lead_arrive_whole_at_a_fixed_latency`` (lone and back-to-back bursts with idle
       between them, every word out); the lane's burst rows on transistors
   * - R5
     - The div4 start state and the 1:2 stage give 8 word boundaries that neither vfix nor 0101 reveals.
     - high
     - Align step on a known PRBS7 burst with a per-bit slip of 0 to 15 bits.
     - logic bench: ``bursts_at_every_lead_arrive_whole_at_a_fixed_latency`` (every lead 0 to 15, every
       bit at a fixed latency), the align step in every training case, and rx_fifo's
       ``lone_bl16_burst_at_every_lead``; the transistor lane still finds its word boundary by search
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
     - logic bench: ``clock_pattern_1010_turns_the_deskew_sign`` (0101 and 1010),
       ``strobe_edges_near_both_ends_of_the_line``; dac_loop's ``sign_one_converges_from_above``; the lane
       bench calibration and ``tests/test_calibrate.py``
   * - R9
     - With 2 ps rms jitter and 0.3 to 0.6 ps a code, a single vote flips back within the same edge in 35 to
       80 % of sweeps, so the second flip is taken on the first edge.
     - high
     - A flip counts after 4 persistent words, E2 lies at least 3/4 UI from E1, each edge is the midpoint of
       its first and last vote change.
     - logic bench: every training case draws 2 ps rms of jitter in the strobe sweep, and
       ``strobe_edges_near_both_ends_of_the_line`` finds E2 a line's range from E1;
       ``tests/test_calibrate.py`` and the lane bench calibration; the model is not yet covered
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
     - logic bench: ``trim_runs_while_ck1_is_stopped`` (the stand-in stops ck1 whenever dqs_rx is on vfix);
       the lane bench calibration order
   * - S2
     - div4 is cleared as soon as the gate shuts, while the burst's last strobe edges are still 130 to
       390 ps deep in the delay line, so the last word is lost or ck1 is cut to a runt.
     - high
     - div4's clear is the gate state passed through a replica delay line biased like the main one and a
       replica deskew at its longest code.
     - the lane's burst rows at the trained codes of every corner; ``make bursts`` at ss_105c (outside
       CI) at the end codes, where line code 255 is open because the line itself loses a burst's first
       pulse
   * - S3
     - With a trained slip of 2 and 22 strobe edges a burst, the slipped tail needs clocks that never come,
       and an odd word left in the FIFO shifts the next burst by 8 bits.
     - high
     - A burst of 4k - 1 strobe cycles gives k words a bit, and the FIFO marks the first word of every
       burst and restarts its gearbox there, dropping the rest of the previous burst.
     - logic bench: ``bursts_at_every_lead_arrive_whole_at_a_fixed_latency`` and rx_fifo's
       ``back_to_back_bursts_at_every_lead`` (each burst with its own data, no word shifted)
   * - S4
     - Eight independent FIFOs written from eight deskewed ck1 clocks can deliver one byte's bits in
       different controller cycles.
     - high
     - One read pointer shared by the eight FIFOs, advanced only when every bit has the next word, and a
       word released only when every bit holds it whole.
     - logic bench: rx_fifo's ``continuous_stream_keeps_every_bit_in_step`` and
       ``different_slips_leave_in_one_word`` (ck1 skewed by up to 40 ps, random synchroniser delays), and
       ``trained_lane_reads_prbs7_bursts_and_counts_errors`` (every bit of every burst in one word)
   * - S5
     - A ±40 mV dqs_rx trim covers 2.4 sigma of the pair's 17 mV offset, so about 1.8 % of lanes can't be
       trimmed and training stops.
     - medium
     - 6-bit trim of about ±70 mV with a step under 3 mV.
     - delay bench (``delay.trim_out_of_range`` over 32 seeds, a row of the project's configuration)

Review of the built lane
------------------------

The first lane (every cell on transistors, the channel, the block benches and the first-cut calibration)
was read against its netlists, its benches and the waveforms of one clean-clone CI run, with short
single-block runs where a question needed one. Each finding below has its failing case, its fix and the
run that covers it. B7 and B8 (the model's phase) belong to the model, which is not built yet, so they are
marked as not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - The delay line alone took 498 ps at its slowest code at tt and 627 ps at ss_105c, and the whole
       strobe path 0.65 to 0.93 ns, so the first delayed strobe edge of a burst reached the samplers when
       receiver bit 2.6 (tt) or 6.2 (ss_105c) was there, and the first 3 to 6 bits of every burst were lost.
     - high
     - The delay line has 14 more strongly starved stages with slvt switches instead of 32, biasdac8 a
       base of 128 units instead of 192, and code 0 is now the largest current and the shortest delay.
       The strobe sweep runs from code 0 up, so it centres on the first data eye above the path's
       shortest delay, and the first delayed preamble edge reaches the samplers no later than the first
       data bit. The line's range is short of 2 UI at ff_m20c (the project's row ``delay_range_2ui`` is
       open), so the first-cut training centres half a UI from a lone data edge.
     - lane bench: ``lane.burst_errors`` and ``lane.burst_bits`` (a lone BL16 and two more 4 ns apart,
       every bit from the first) at every corner; ``lane.strobe_delay_shortest_ps``,
       ``lane.strobe_delay_ps`` and ``lane.strobe_delay_per_10mv_ps`` printed at every corner
   * - B2
     - With 2 preamble, 8 data and 1 postamble strobe cycles, ck1 rose 3 times and only one 4-bit word a
       slice was complete when the strobe stopped, so about 14 of the 16 bits of a lone BL16 burst left with
       the next burst's preamble.
     - high
     - demux4 is a four-stage shift register on a buffered clk, and div4 a 2-bit counter cleared between
       bursts whose ck1 rises half a period after every fourth shift. A burst of 4k - 1 strobe cycles (11
       for BL16, 19 for BL32) gives k words a bit, the last taken on the burst's own last falling edge.
       The deskew's clk stretch is eight gate delays ending in a nor, so that a burst's short first pulse
       still clocks div4 at deskew code 63, and the clear's replica deskew sits at its longest code.
     - demux bench (``make demux``, in CI): a lone BL16 and two BL16 bursts with 4 ns of idle, every
       sample at a fixed word and place; the lane's burst rows at every corner; ``make bursts`` at
       ss_105c (outside CI) at the line's and the deskew's end codes, whole at line code 0 with deskew
       codes 0 and 63, while at line code 255 the line loses a burst's first strobe pulse (open, the
       project's item ``burst_end_codes``); the logic bench's
       ``bursts_at_every_lead_arrive_whole_at_a_fixed_latency``, whose stand-in sends the burst's k words
   * - B3
     - The deskew's banks matched rise and fall only at tt: at ss_105c clkb minus clk was -3.7 ps at code
       0, +1.0 ps at 32 and +19.3 ps at 63, and the clk curve stepped back by 0.58 ps at code 15 to 16.
     - high
     - clk and clkb come from two equal bank chains fed from a split strobe, each timed on its bank
       pull-downs and started from a stretched pulse, so their delays track at every code and corner and
       do not depend on the strobe's duty cycle.
     - deskew bench: ``deskew.clkb_skew_max_ps``, ``deskew.clkb_skew_spread_ps``,
       ``deskew.clkb_range_ps``, ``deskew.clkb_step_max_ps`` and ``deskew.backward_step_max_ps`` at every
       corner
   * - B4
     - The PRBS count let each of the 8 word positions pick its own slot, read words at either ck1 edge,
       left the offset free and the burst's head out, so a slice swap or a reordered demux output passed.
     - high
     - Words are read on ck1 rising only, in the fixed order r0 f0 r1 f1 r2 f2 r3 f3, and every bit of a
       burst is compared from its first at one whole-bit slip shared by every burst in the run. The slip
       and order that the logic finds replace the search once the logic exists.
     - ``tests/test_measure.py`` (a scrambled order and two swapped demux outputs must fail); the lane's
       PRBS and burst rows
   * - B5
     - The StrongARM decides 8 ps (tt) to 13 ps (ss_105c) after clk's half-supply crossing, and with the
       lane's seed its threshold sits about 16 mV from zero, but the eye was read at the crossing around
       0 V and the first-cut training centred that crossing.
     - medium
     - The sampler bench measures the aperture delay (a ±20 mV step's time, by bisection) and each
       sampler's threshold (by bisection of a held input). The lane bench measures both for its own seed,
       reads the eye at clk crossing plus the aperture around each sampler's threshold, and its training
       decides at the same instant and threshold.
     - sampler bench (``sampler.aperture_ps``, ``sampler.threshold_r_mv``, ``sampler.threshold_f_mv``) at
       every corner; the lane's eye rows
   * - B6
     - The plan's trim step in the offset step stopped every clock; strobe_path had no port for dqs_rx's
       output, the watchdog would fire during the trim, the logic could not request the gate, and the trim
       span followed temperature (2 of 32 seeds outside it at ff_m20c).
     - high
     - dqs_rx's trim unit is set by a replica of its input pair held at a fixed differential voltage, so it
       follows the pair's gm, and strobe_path brings out rx_mon, a separately buffered copy of the
       receiver's output. The sequencer requests the gate shut for the trim and open after it, and arms
       the watchdog only once the trim ends.
     - delay bench (``delay.trim_out_of_range`` over 32 seeds) at every corner; logic bench:
       ``trim_runs_while_ck1_is_stopped`` and ``no_strobe_after_trim_is_flagged``
   * - B7
     - A peak-distortion eye with 1e-12 tails, or an AMI eye with one centred clock, differs from the
       transistor lane's deterministic eye by 24 to 39 % with no modelling error at all.
     - high
     - The compared figure is defined as the same sequences superposed from the measured pulses, through
       the measured pre-amp, at each slice's instants, worse slice, no noise.
     - not yet covered (model and AMI model)
   * - B8
     - Block benches give delay differences between codes but not the strobe's phase against the data, and
       the delay bench loaded the line with less than half the lane's fan-out.
     - high
     - One fan-out load (``channel/fanout.sp``, the wire and the seven other deskew inputs) serves the
       delay and the lane benches. The model's phase, anchored to a transistor 0101 run, is for the model.
     - the fan-out part by the delay and lane benches; the model part is not yet covered
   * - B9
     - Align ends on an odd slip for about half of all strobe phases, and a retrain without reset then votes
       each slice's loops on the other slice's samples.
     - high
     - The sequencer clears every slip and sets the reference deskew to mid-range at the start of training.
     - logic bench: ``retrain_after_an_odd_slip_gives_the_same_codes``
   * - B10
     - The first clean-clone CI took 55 minutes on 8 cores, about 400 CPU minutes, against 120 minutes on a
       machine that may have only 2 cores.
     - high
     - The delay bench sweeps its 256 codes in two stepped-code runs and the deskew bench its 64 codes in
       one, the offset bench cuts each word short once its vote is settled and reuses operating points,
       the lane runs its three bursts and the PRBS7 burst in one deck, and every bench runs its
       simulations one at a time on the one core that signoff gives it.
     - ``.ci/run`` prints its CPU time (188 and 201 CPU minutes in two runs, so the budget is open); every
       bench prints ``cpu_min``, and the README gives each bench's CPU minutes a corner
   * - B11
     - The duty-cycle error at the delay line's output was 2.5 to 6.4 ps at code 128 and 6.5 ps at codes 0
       and 255 at ss_105c, against 3 ps a side.
     - medium
     - The line's last stage has 2-fin starve devices, its output buffer is an inverter of 4 PMOS and 4
       NMOS fins and then one of 21 and 17 that rises as fast as it falls into the lane's fan-out, and the
       gate's NAND has a third fin on its strobe device so that it falls as fast as it rises. The line's
       own error stays under 1 ps over all codes and the trimmed strobe's under 1 ps at code 128, at every
       corner.
     - delay bench (``delay.duty_error_sdl_max_ps``, the worst over all 256 codes, and
       ``delay.duty_error_sdl_ps``) at every corner, the project's rows ``delay_duty_line`` and
       ``strobe_duty``

Review of the bursts and the logic
----------------------------------

The lane with whole read bursts and the logic for eight bits were read against their netlists, benches and
RTL, with short single-block runs at the trained codes, cocotb runs of the logic around its behavioural
stand-in, and a Yosys and OpenSTA mapping of the logic to ASAP7. The CPU time of the finished CI was
recomputed from the benches' own figures. The plan's amendments for these findings were read once more
(A1 to A5), and each is folded into the row that it amends. L1 to L4 and P1, and the logic's parts of C1
and C3, belong to the logic and are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - At ss_m20c_rlo and ff_m20c the line's range holds one data edge for most strobe phases, and the
       logic centres half a UI from it with UI_UNITS, which resets to the typical line's scale: 49.8 ps
       instead of 62.5 ps at ss_m20c_rlo, so every bit lands 12 to 16 ps off centre. The lane bench
       centred with its corner's true curve, so its rows could not show it.
     - high
     - The replica line that delays the divider clear has a ring mode (scale_ring): with the gate shut
       and ring_en high, the replica line and its deskew close into a ring, divided by 16 for the
       controller, which counts it at codes 0 and 255, each after the bias DAC has settled (A2). The span
       is (T255 - T0)/(2D). The lane bench's training takes the line's scale only from that ring, and
       from E2 - E1 where the sweep finds E2, through the line's normalised curve.
     - delay bench: ``delay.ring_span_error_pct`` against the delay curve at every corner (the project's
       row ``ring_span``); the lane's rows, trained this way; the logic's part (the count in train_seq,
       a lone-edge case with no register written) is not yet covered
   * - C2
     - The first strobe cycle after the static preamble leaves the line 14 to 16 ps early on its falling
       edge and 4 to 5 ps late on its rising edge at the slow corners, so bit 1 of a burst was sampled 15
       to 21 ps early. The first pulse is already 17 to 25 ps narrow at dqs_rx's output, from the channel,
       so a faster line or capped codes could not cure it (A1).
     - medium
     - The bench DRAM sends a toggling read preamble of 6 strobe cycles, set by mode register, so that
       the edges that sample a burst's first bits come from the third cycle on, when channel and line
       have settled. div4 frames words on bursts of 4k - 1 cycles, so the preamble grows from 2 to 6
       cycles (4 words a bit for BL16, 6 for BL32), at a cost of 1 ns a lone burst.
     - lane bench: ``lane.first_bits_shift_max_ps`` at every corner (the project's row ``first_bits``),
       each burst opening 1 0 1 so that its first two bits have eye edges of their own; the demux bench
       and the logic bench on the 15-cycle burst. The row stands open at 5.8 to 9.9 ps after three
       attempts (the longer preamble, and an equaliser in the pre-amp, not kept): about 7 ps is the
       crosstalk of a burst's first edge, when the aggressors rise from the idle low with it, and the
       first clk and clkb edges still lie 1.7 to 4.6 ps off the settled grid
   * - C3
     - The pad-to-clk delay at the trained code moved 0.88 ps/mV at ss_m20c_rlo (31 ps for the supply's
       5 %), and 15.9 ps over the temperature range there, while the data path does not move and nothing
       tracked it.
     - high
     - The path is held within 0.3 ps/mV at codes 0, 128 and 255, and the timing budget carries a drift
       line of 2 x 6.5 ps for a re-centre every 10 mV or 20 °C, which the logic's re-centre command
       serves. Not met yet: biasdac8's current already falls faster than the supply, and three
       references tried (see the failure note on its supply coefficient) met the row only by losing the
       line's range or its delay at code 0. The row stands open with its best figures.
     - delay bench: ``delay.supply_sens_max_ps_per_mv`` at every corner (the project's row
       ``strobe_supply_sensitivity``, open at ss_105c and ss_m20c_rlo); ``make drift`` (outside CI)
       records the drift at every corner; the logic's re-centre is not yet covered
   * - C4
     - The dqs_rx trim span at ss_m20c_rlo was -82 to +60 mV, and +60 mV is 3.5 sigma of the pair's
       17 mV, about 2e-4 of receivers untrimmable. The 32-seed row reaches about 2.1 sigma only.
     - medium
     - The span is centred so that each side reaches 68 mV (4 sigma) at every corner.
     - delay bench: ``delay.trim_span_short_mv`` at every corner (the project's row ``dqs_trim_span``)
   * - L1
     - After a training that ran with no strobe, no read arrives and a retrain fails, because rx_fifo's
       due count advances at every gate opening and its burst count only when a burst starts.
     - high
     - rx_fifo is re-based in the trim step, while the gate is shut and ck1 is stopped.
     - not yet covered (logic)
   * - L2
     - A retrain after a failed offset, VREF, strobe, deskew or centre step opens the gate for one cycle
       and times out with every code at 64.
     - high
     - The step is reset to the trim step when a start is taken.
     - not yet covered (logic)
   * - L3
     - After a failed trim and a successful retrain, STATUS reads done and failed together.
     - medium
     - A start clears the failed flag.
     - not yet covered (logic)
   * - L4
     - With one bit's ck1 missing, training fails only after 16.5 µs with no bit flagged, and the byte
       stays broken after ck1 returns.
     - high
     - The L1 re-base, and a watchdog on the read side's words that flags each bit whose pointer did not
       move.
     - not yet covered (logic)
   * - P1
     - The logic is 36 365 cells and misses 500 MHz by 509 ps at the slow corner with a 5 % derate.
     - high
     - A FIFO 4 deep with one shift a bit, one delay table, no output queue, leaner checkers and loops,
       for 15 000 cells or fewer.
     - not yet covered (logic)
   * - P2
     - The finished CI would need 340 to 490 CPU minutes: the model bench, a model-row fault at every
       corner and the OpenROAD flow on top of 161 to 201 CPU minutes.
     - high
     - A fault reruns its row only at that row's corners, so the deskew fault is aimed at a project row
       held at tt. The strobe-only supply runs left the lane for ``make drift``, the lane's read run is a
       lone BL16 burst and the PRBS7 burst 2 ns after it, its deskew curve comes from one stepped-code
       run, and its bias start-up is shorter (A4). The lane's runs take a 2.5 ps time-step cap (2 ps at
       ff_m20c), the offset bench reads held decisions from a known latch state and its far codes from one
       stepped run, the deskew sweep holds most codes two periods, and the delay bench's ring windows
       follow each corner's periods. The divider clear and the ring pass through a deskew replica of 40
       devices in place of a whole deskew, scale_ring divides on single-phase toggle stages, the delay
       bench's sdl runs keep a 4 ps step at ff_m20c on split driver ramps, and the lane's 0101 timing run
       is 3 UI shorter.
     - ``.ci/run`` prints its CPU time, which must stay within 150 CPU minutes at this stage. The CI run
       on 13721f4 took 169.8 (201.7 on f6a7b07, 254.6 on 60ab4c9), so after three rounds of cuts the row
       stays open in ``signoff/pending`` with that figure
