Design review
=============

The lane plan was read against the specification before any circuit existed, by readers who had no part in
it, and each fault was shown with a failing case. A second reading of the plan added five cases (S1 to S5).
The table keeps each case, its fix and the test or run that covers it. "Not yet covered" means that the part
which would carry the test (the AMI model, the wire-load report) is not built, and the case stands in
signoff/pending. The model's figures named below come from the model and lane bench runs on 3cd9ec4 and 6608aeb that the README names under Results.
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
     - offset bench (loop on transistors with that rule, ``offset.residual_mv`` at every corner); the
       model bench prints the residual of the offset codes that the logic found on the model
       (``model.residual_offset_mv``) at every corner
   * - R2
     - div4 moves ck2 and ck1 25 to 45 ps after clk rises while the rising sampler's output moves 20 to
       50 ps after it, so the demux takes the old or the new bit depending on the pattern.
     - high
     - rlatch, transparent while clk is low, after the rising sampler, so both slices' bits move after the
       falling edge and are captured half a strobe period later.
     - demux bench (``make demux``, outside CI since 43a2e4e, recorded in the README): ff_m20c with a large
       input, ss_105c with 25 mV at the sampler; the lane's PRBS and burst rows at every corner, in CI
   * - R3
     - Centring in codes on a 1/(1 + s·n) delay curve lands 15 to 20 ps off, and E2 falls beyond the range
       in 40 % of strobe phases at tt.
     - high
     - sdl range of 2 UI or more at ff_m20c, and the centre taken as the midpoint of E1 and E2 in delay
       through the measured curve.
     - delay bench (``delay.range_ps`` at every corner); the model bench's centring error of the logic's
       codes at every corner (``model.centring_error_r_ps``, the project's row ``model_centring``), and the
       lane's rows at those codes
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
       ``strobe_edges_near_both_ends_of_the_line``; dac_loop's ``sign_one_converges_from_above``; the
       logic's deskew loops on the model at every corner (model bench)
   * - R9
     - With 2 ps rms jitter and 0.3 to 0.6 ps a code, a single vote flips back within the same edge in 35 to
       80 % of sweeps, so the second flip is taken on the first edge.
     - high
     - A flip counts after 4 persistent words, E2 lies at least 3/4 UI from E1, each edge is the midpoint of
       its first and last vote change.
     - logic bench: every training case draws 2 ps rms of jitter in the strobe sweep, and
       ``strobe_edges_near_both_ends_of_the_line`` finds E2 a line's range from E1;
       the model draws 2 ps rms of jitter on every sample of the logic's training at every corner (model
       bench)
   * - R10
     - The width budget counted each sampling-point error once, in half steps, and left out noise.
     - medium
     - The model keeps setup and hold margins apart and counts whole steps and noise through the slope.
     - model bench at every corner: ``setup_margin_ps``, ``hold_margin_ps`` and ``timing_margin_ui`` (the
       stretch row ``timing_margin``), with the budget's lines in its ``budget.txt``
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
       the logic's training on the model at every corner (model bench)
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
run that covers it.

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
     - demux bench (``make demux``, outside CI, recorded): a lone BL16 and two BL16 bursts with 4 ns of idle, every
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
       reads the eye at clk crossing plus the aperture around each sampler's threshold, and the model
       decides at the same instant and threshold.
     - sampler bench (``sampler.aperture_ps``, ``sampler.threshold_r_mv``, ``sampler.threshold_f_mv``,
       run alone); the block runs of the model and lane benches at every corner (``lane.aperture_ps``,
       ``lane.threshold_r_mv``); the lane's eye rows and the model's eye against them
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
     - lane bench at every corner: ``model_eye_height_err_pct`` and ``model_eye_width_err_pct`` (the
       specification's rows); the AMI model's part is not yet covered
   * - B8
     - Block benches give delay differences between codes but not the strobe's phase against the data, and
       the delay bench loaded the line with less than half the lane's fan-out.
     - high
     - One fan-out load (``channel/fanout.sp``, the wire and the seven other deskew inputs) serves the
       delay and the lane benches. The model's phase is anchored to a transistor 0101 run of the whole lane
       at a probe code, and the block curves give only differences between codes.
     - the fan-out part by the delay and lane benches; the anchor in the model and lane benches at every
       corner, with the lane's ``strobe_delay_ps`` against the model's ``strobe_delay_model_ps`` (within
       0.3 ps at three corners, 3.2 ps at ss_105c) and the lane's rows at the logic's codes; ``make
       anchor_check`` on 6608aeb (outside CI, recorded in the README): slice R flips within 2 codes of 2
       of the 6 edges and 2.3 to 5.4 ps of line delay earlier at the other 4, so the test is missed and
       stands in signoff/pending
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
       gate's NAND has a third fin on its strobe device so that it falls as fast as it rises. From a 50 %
       input the line's own error stays under 1 ps over all codes at every corner, and the trimmed
       strobe's at code 128 is under 1 ps at three corners and 2.10 ps at ss_m20c_rlo (README, Results).
     - delay bench (``delay.duty_error_sdl_max_ps``, the worst over all 256 codes, and
       ``delay.duty_error_sdl_ps``) at every corner, the project's rows ``delay_duty_line`` and
       ``strobe_duty``
   * - B12
     - Driven from dqs_rx and the gate, the line's own duty-cycle error misses 3 ps at code 255 at
       ss_105c.
     - low
     - None yet: the cause of ``burst_end_codes``, open.
     - not yet covered; failure note on sdl stages at code 255

Review of the bursts and the logic
----------------------------------

The lane with whole read bursts and the logic for eight bits were read against their netlists, benches and
RTL, with short single-block runs at the trained codes, cocotb runs of the logic around its behavioural
stand-in, and a Yosys and OpenSTA mapping of the logic to ASAP7. The CPU time of the finished CI was
recomputed from the benches' own figures. The plan's amendments for these findings were read once more
(A1 to A5), and each is folded into the row that it amends. L1 to L4 and P1, and the logic's parts of C1
and C3, are covered by the logic bench's cases named below; the model's parts of C1 and C3 by the model
bench at every corner.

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
       row ``ring_span``); the lane's rows, trained this way; logic bench:
       ``lone_edge_centred_on_156_and_180_ps_lines`` (the ring count in train_seq, no register written,
       every bit within 5 ps), and around the model ``model_training_centres_every_bit_and_reads_arrive_whole``
       (the ring counts as measured); the model bench at every corner, whose logic takes its scale from the
       model's ring (the project's rows ``model_training_failures`` and ``model_centring``)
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
       and the logic bench on the 15-cycle burst. The row stands open at 7.2 to 9.1 ps (the lane runs
       that the README names) after three attempts (the longer preamble, and an equaliser in the
       pre-amp, not kept): about 7 ps is the crosstalk of a burst's first edge, when the aggressors rise
       from the idle low with it, and the first clk and clkb edges still lie 1.7 to 4.6 ps off the
       settled grid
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
       records the drift at every corner; logic bench: ``recentre_follows_drift_both_ways`` (the re-centre
       command, 10 ps of drift either way near the top of the line and at mid-line); the timing budget's
       drift line in the model bench at every corner. The model's re-centre at every corner is not run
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
     - Every opening of the gate gets a number that steps on the same edge as the gate, stored with the
       opening's first entry, and rx_fifo frames each opening by it and releases it at its own due time,
       so a read that brought no strobe is dropped and flagged and the next read arrives whole (A8).
       Training starts by re-basing every FIFO while the gate is shut and ck1 is stopped.
     - logic bench: ``read_without_strobe_then_reads_arrive_whole``, ``no_strobe_after_trim_is_flagged``
       followed by training; rx_fifo's ``read_without_strobe_is_dropped_and_flagged`` and
       ``rebase_clears_a_broken_stream``
   * - L2
     - A retrain after a failed offset, VREF, strobe, deskew or centre step opens the gate for one cycle
       and times out with every code at 64.
     - high
     - The step is reset to the trim step when a start is taken.
     - logic bench: ``retrain_after_each_failed_step`` (offset, VREF, strobe, deskew and centre, the gate
       shut through each retrain's re-base and trim)
   * - L3
     - After a failed trim and a successful retrain, STATUS reads done and failed together.
     - medium
     - A start clears the failed flag and every flag.
     - logic bench: ``retrain_after_each_failed_step`` reads STATUS and the flags after each retrain
   * - L4
     - With one bit's ck1 missing, training fails only after 16.5 µs with no bit flagged, and the byte
       stays broken after ck1 returns.
     - high
     - The L1 re-base, and a watchdog on the read side's words that flags each bit whose pointer did not
       move.
     - logic bench: ``missing_ck1_flagged_with_its_bit_then_recovers``; rx_fifo's
       ``missing_ck1_on_one_bit_then_restored``
   * - P1
     - The logic is 36 365 cells and misses 500 MHz by 509 ps at the slow corner with a 5 % derate.
     - high
     - A FIFO of 8 pairs (16 ck1 words, A7) with one shift a bit and no output queue, one delay table port,
       four loop engines serving two bits each, leaner checkers, for 15 000 cells or fewer.
     - logic bench: ``logic.cells`` (the project's row ``logic_cells``), 14 977 cells in the run on 8695dd1;
       ``make sta`` on 8695dd1 (outside CI): +25.7 ps setup and +63.1 ps hold slack at 500 MHz and
       +407.6 / +74.2 ps on the 1 GHz ck1 at the slow corner with a 5 % derate, before placement. The
       stock flow's slack is not yet covered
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
       on 13721f4 took 169.8 (201.7 on f6a7b07, 254.6 on 60ab4c9), and the run on 43a2e4e 195.7 on a
       machine that counts about 30 % more for the same ngspice runs, after which the demux bench left CI;
       after three rounds of cuts the row stays open in ``signoff/pending``

Review of the strobe path's repairs
-----------------------------------

The strobe path with its ring, the 6-cycle toggling preamble and the trim repairs was read with the logic
and the plan for the model, the wire loads and the flow, by one reader hunting faults across the whole
design by reading and arithmetic. Two findings were run on copies of the design: the logic bench with the
lane's own static preamble, and the deskew bench with every wire load doubled. The amendments were read
once more by a reader who had no part in them (A6 to A10), and each is folded into the row that it amends.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - rx_fifo toggled the burst tag on the first clk edge that sampled the gate open, about 2 ns after the
       controller's edge opened it, while the lane's first ck1 edge comes 1.3 to 1.9 ns after the opening
       (0.5 ns static preamble, a 0.26 to 0.55 ns strobe path). The first word was stored unmarked and the
       slip counted from the wrong entry: with the stand-in's static preamble at 0.5 ns, align failed on
       every bit in 7 of 46 cases. A one-bit tag could not tell a following read from one that brought no
       strobe, and up to three openings are in flight within the read latency (A8).
     - high
     - The gate is a register of the logic, and a 3-bit opening number steps on the same clock edge, so it
       is settled before any ck1 edge. Each write side stores pairs of words with the number and marks the
       opening's first pair; the read side frames each opening by its number and releases it at its own due
       time, and a number that never arrives is dropped and flagged. The stand-in takes the lane's 0.5 ns
       static preamble, and the logic needs no time between the gate's opening and the first toggling edge
       (doc/logic.md, Reads).
     - logic bench: ``training_and_reads_with_the_lanes_static_preamble`` (the gate opened 0.1 ns before
       the first toggling edge), every case of bogrel_rx_ctrl at 0.5 ns; rx_fifo's cases with the first
       ck1 edge 0.9 to 2.4 ns after the opening
   * - D2
     - With one edge in range, the centre was E1 + UI/2 wherever that lay on the line, so the trained code
       was 254 at ss_m20c_rlo and 249 at ff_m20c with 1.8 ps of line above it. Only a rise can follow
       training at ss_m20c_rlo, and a 10 mV rise needs about 8.8 ps; a re-centre by the same rule would jump
       a whole UI.
     - high
     - Of E1 + UI/2 and E1 - UI/2, the one that leaves more of the line above and below the held code, in
       the logic; the re-centre keeps that side and flags
       rather than flips where the line runs out.
     - logic bench: ``lone_edge_near_the_top_centred_on_the_side_with_room``; the lane's trained codes at
       every corner (108 at ss_m20c_rlo and 123 at ff_m20c in the run that the README names);
       ``tests/test_calibrate.py``
   * - D3
     - The planned re-centre swept from the held code to the nearer stored edge, 3.2 to 4.5 µs, and then
       moved half a UI on the ring's scale, which at ss_105c is 6.7 % long (about 6 ps late). A window of
       the drift budget's 6.5 ps is only 4 codes a side near code 255 and followed 1.7 ps upward (A3, A6).
     - medium
     - The re-centre tracks the stored edge: it sweeps a window of the largest measured drift (12 ps in
       ``make drift``) read through the table at the edge, plus 3 codes for the vote's persistence and 2
       for jitter, tracks the other edge where the window would run past code 255, strides several codes a
       vote where a code is under 0.75 ps, and moves the held code by the edge's change in delay. It needs
       no ring count and ends within 1 µs.
     - logic bench: ``recentre_follows_drift_both_ways`` (10 ps earlier and later, near the top of the line
       and at mid-line, within 5 ps and 500 cycles). The model's re-centre at every corner is not yet covered
   * - D4
     - c3 of the deskew bank is 0.0465 fF on a plate that carries 0.15 fF x wscale of estimated wire, so the
       binary weights rest on the wire estimate: with every wire load doubled the largest step was 9.1 ps at
       tt, and at ss_105c clk stopped toggling from code 40 on.
     - high
     - Weights that don't rest on a plate's wire, and bank drivers with margin for doubled loads at the slow
       corner, with the wire-load report.
     - not yet covered (the wire-load report)
   * - D5
     - rx_fifo took one burst from each gate opening, and div4's clear follows the gate, so seamless reads
       longer than one burst were lost, and each read needed its own preamble and postamble.
     - medium
     - The controller gives the number of bursts in each opening (rd_bursts), and rx_fifo releases them in
       turn at a fixed latency from the opening, word w at READ_LATENCY + w. The FIFO is 8 pairs (16 ck1
       words) deep with one shift a bit and no output queue, because an entry reaches the read side 4 to
       6 ns after its write (A7).
     - logic bench: ``seamless_reads_arrive_at_a_fixed_latency`` (three seamless BL16 reads, two seamless
       BL32 reads); rx_fifo's ``seamless_reads_leave_at_a_fixed_latency``
   * - D6
     - refdac8's 40 kΩ output follows the data through the pre-amp's input coupling: in the lane at tt it
       moved -28 to +24 mV during data and sat 9.3 mV higher under sampled 1s than under 0s. The eye figures
       include it, so no row is wrong, but a model that leaves it out would miss it. A capacitor that holds
       the node within 3 mV would slow the offset bench's stepped run past its step hold (A9).
     - medium
     - The model takes the pre-amp's transfer measured with refdac8 in place; a stiffer reference waits
       until the specification stands.
     - the model's eye against the transistors' at every corner (lane bench, ``model_eye_height_err_pct``)
   * - D7
     - benches/bursts.py kept its own list of the lane's cells without deskew_replica, so ``make bursts``
       stopped in its first ring deck and the end-code row's evidence could not be rerun.
     - low
     - Every make target takes the lane's cells from the configuration (one function in bogrel/corners.py).
     - ``tests/test_targets.py`` assembles every target's decks without simulating them and fails on an
       undefined subcircuit; ``make bursts CORNER=ss_105c`` rerun (README, Bursts at the end codes; the
       pending row ``burst_end_codes``)
   * - D8
     - The bench DRAM never released DQS, so the gate's close was never tested. Released right after the
       postamble cycle, the pair settles at -10 to -14 mV, which dqs_rx reads as high, and dqs_gate, which
       shuts only while its strobe is low, then stayed open until the next burst, so div4 was not cleared
       between bursts (the trained reads framed only because 16 edges are a multiple of 4).
     - low
     - The bench DRAM drives a static postamble of 4 strobe cycles and then releases the pair, both lines
       falling to VSSQ through the ODT, and the gate shuts inside the static postamble. Placing the gate's
       edges within the static preamble and postamble needs a gate delay trained against the strobe, which
       is an open item.
     - lane bench: the read run with the strobe released between bursts, ``clk_edges_outside_bursts`` at
       every corner; ``make bursts``. The gate delay is not yet covered

A10, the bound on the strobe path (the edge that samples bit 0 comes from the 4th toggling cycle or later,
so the pad-to-sampler delay stays under about 810 ps), is the README's rule on read bursts. The reader who
read the amendments also noted two risks that arithmetic can't settle: a receiver that chatters at zero
differential, which the released strobe now shows as a steady high rather than chatter, and a runt divider
clear if the gate opens within about 0.1 ns of the static preamble's start, which no run has shown.
