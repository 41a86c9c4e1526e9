# bogrel

Bogrel is the read path of an LPDDR5X-style memory interface for a processor's memory controller: one DQ
bit and the strobe path that it shares with seven more, at 8 Gb/s a pin, sampled at half rate on both edges
of a 4 GHz read strobe. It is a pre-layout design on the ASAP7 predictive FinFET models at VDD 0.70 V and
VDDQ 0.50 V, from -20 to 105 °C. Its trims are digitally assisted. Each sampler has its own 8-bit R-2R
reference DAC, the strobe receiver has its own 6-bit offset trim, and every trim code is stepped up or down
by its own sampler's output until it dithers. The same rule finds the reference level, the strobe delay and
the per-bit deskew.

This release carries every block of the data and strobe paths on transistors, a bench channel, read bursts
that arrive whole from their first bit, the SystemVerilog logic for eight bits with its own bench, and a
Python model of the lane. The logic frames each read by the gate opening that it belongs to, carries
seamless reads, recovers from a missing strobe or ck1 without a reset, measures the delay line's scale on
chip through a ring, and can re-centre the strobe between reads. At every corner the model is built from
that corner's block runs and a short transistor run of the whole lane, the logic trains on it in cocotb,
told nothing about the corner, and the transistor lane then reads its bursts and PRBS at exactly the codes
and word slip that the logic found. The IBIS-AMI model, the OpenROAD flow, the wire-load report and the
datasheet are not built yet (see Open items).

## Block diagram

```
 bench DRAM driver (40 ohm, 30 ps 20-80 %)                      receiver die
 agg1 --+                                                 +-- odt40 -- VSS
 DQ   --+-- dram_pad -- dq_channel (3 coupled lines) -- rx_pad --+-- avg_tap -- vavg --+
 agg2 --+                                                 +----------- pad -----+-- inmux -- in
                                                                vfix ----------+
   slice R: in -> preamp(+) / refdac8(-) -> strongarm(clk)  -> rlatch -> demux4 -> dr0..dr3
   slice F: in -> preamp(+) / refdac8(-) -> strongarm(clkb) ----------> demux4 -> df0..df3   (words on ck1)

 DQS_t/DQS_c -- dram_pad -- dqs_line x2 -- rx_pad -- odt40 x2 -- dqs_rx (6-bit trim, vfix switch) -- rx_mon
   -- dqs_gate -- sdl (biasdac8) -- strobe_fanout to 8 bits -- deskew (per bit) -- clk, clkb -- div4 -- ckd, ck1
                 `- gate state through an sdl and deskew replica -- div4 clear
                       (ring_en: the replica closed into a ring by scale_ring, divided by 16 -- ring_div)
```

Each leaf block is one subcircuit in `cells/`, named after it, with the reason for each device's size beside
it. Where a cell repeats a stage (sdl's 14 starved stages, scale_ring's toggle stages), a stage subcircuit in
the same file gives the stage's sizes and reasons once. The levels above the cells are in `levels/`: `dq_slice` (refdac8, preamp, strongarm), `dq_bit` (odt40,
avg_tap, vfix, inmux, two slices, rlatch, deskew, div4, two demux4) and `strobe_path` (two odt40, dqs_rx,
dqs_gate, biasdac8, sdl, the replica line and deskew replica that clear div4 and close into a ring through
scale_ring, rx_mon, a buffered copy of the receiver's output for the trim loop, and ring_div). The channel, the pads, the driver and the strobe fan-out load (the wire across
the byte and the other seven bits' deskew inputs, `strobe_fanout`, which the delay and lane benches share)
are bench models in `channel/`. Every internal net carries a wire capacitor of 0.15 fF × wscale × cscale.
Resistors and capacitors are ideal and scale with the corner's rscale and cscale. Each input-pair device
takes a threshold offset (`delvtrand`) drawn with a 12 mV sigma from a fixed seed.

| cell | function |
|---|---|
| odt40 | 40 Ω termination to VSS, a resistor over a wide NMOS enable |
| inmux | puts the pad, vfix or vavg on both pre-amp inputs |
| avg_tap | RC average of the pad, for VREF training on 0101 |
| vfix | VDDQ/4, the level of refdac8 code 64, for offset training |
| refdac8 | 8-bit R-2R reference from VDDQ, one per sampler |
| preamp | PMOS-input pre-amp with cascode and resistor loads |
| strongarm | PMOS-input StrongARM sampler with an SR output latch |
| rlatch | latch after the rising sampler, so both slices' samples are stable at the next clk rise |
| demux4 | four-stage shift register of one slice's 4 Gb/s samples on the buffered strobe, read as 1 GHz words on ck1 rising |
| div4 | buffered clk for demux4, a 2-bit counter cleared between bursts, ck1 rising half a period after every fourth shift |
| deskew | per-bit switched-capacitor clock buffer with a 6-bit bank, makes clk and clkb |
| deskew_replica | a deskew's clkb path held at code 63, for the divider clear and the ring |
| dqs_rx | PMOS-input strobe receiver with an input switch to vfix, a 6-bit offset trim whose step follows the input pair's gm, and a trim monitor output |
| dqs_gate | gating latch that opens and shuts only while the strobe is low |
| sdl | 14-stage current-starved inverter delay line with slvt switches |
| biasdac8 | 8-bit bias DAC for sdl: a base current of 128 units plus binary steps, code 0 the largest current and the shortest delay |
| scale_ring | selects the replica line's input (the gate state, or the ring's feedback while ring_en is high and the gate shut) and divides the ring by 16 for the controller |

## Read bursts

A read burst is DQS held low for a static preamble of 0.5 ns, 6 toggling preamble cycles, 8 data cycles for
each BL16 or 16 for each BL32, 1 postamble cycle and a static postamble of 4 cycles with DQS_t held low,
after which the DRAM releases the strobe. Seamless bursts follow each other in one gate opening with no
preamble between them. The logic opens the gate in the static preamble, steps the opening's number on the
same clock edge, and shuts the gate in the static postamble. div4 is held cleared while the gate is shut,
through a replica of the delay line and of a deskew's clkb path at its longest code (deskew_replica), so the
clear is released before the first delayed edge and asserted after the last one at any deskew code, and
every opening starts its words on the same edge.

An opening needs 4k - 1 strobe cycles (15 for a BL16, 23 for a BL32, and 8 more for each seamless BL16).
Every sample reaches demux4's outputs one clk rise after its decision, and ck1 rises on the 3rd, 7th, 11th
and every fourth clk falling edge after the clear, so the last word leaves on the opening's own last falling
edge. Each bit gives 4 words for a BL16 and 6 for a BL32, each holding r0 f0 r1 f1 r2 f2 r3 f3 on dr0 df0 dr1
df1 dr2 df2 dr3 df3. The first word holds dr0 df0 dr1 df1 (the previous burst's last two samples of each
slice) and four preamble samples, and the FIFO drops it. The data then starts 4 to 6 samples into the second
word in the transistor lane (12 to 14 from the opening's first sample), set by the trained strobe delay and
found by the align step. After the data, the FIFO drops the postamble samples. The samples taken on the
opening's last strobe edge never leave demux4.

After the static postamble both strobe lines fall to VSSQ through the ODT. The released pair settles at a
differential of -10 to -14 mV, which dqs_rx, trimmed at vfix's common mode, reads as high about 0.4 ns after
the release. dqs_gate shuts only while its strobe is low, so the gate must shut while the DRAM still drives
the pair. The lane bench's controller shuts it 0.5 ns after the last strobe edge, inside the static
postamble, and the released strobe never reaches div4: the lane prints the clk edges that fall outside the
bursts' own strobe edges (`clk_edges_outside_bursts`), none at any corner in the run that Results names.
Without the static postamble the gate stayed open on the released pair until the next burst (see the failure
note on the gate and a released strobe). The controller must place the gate's edges within the static
preamble and postamble at the receiver, which its 500 MHz gate register can't do alone (see Open items).

The strobe path is about 4 UI long and the data path is not delayed, so a burst's first data bits are
sampled by preamble edges. After the static preamble the first strobe pulse comes out of the channel 17 to
25 ps narrow, and the slow starved stages narrow it further, so the preamble has 6 toggling cycles and the
edges that sample the first bits come from the fourth cycle on. The preamble costs 1 ns for every burst that
does not follow another one seamlessly. div4 frames words on openings of 4k - 1 cycles, so the preamble grows
in steps of 4 cycles; a divider cleared two counts ahead would let 4 cycles serve, and is not built. The lane
bench prints where each burst's first two bits are sampled against their own eye centres, beside the settled
bits, and the project's row ``first_bits`` holds the difference within 3 ps.

The strobe path's delay from the receiver pad to clk must be short enough for a settled preamble edge to
sample the first data bit: the edge that samples bit 0 must come from the 4th toggling cycle or later, so
the delay must stay under about 6.5 UI (810 ps) at the trained code at every corner. Code 0 of the delay line is its shortest
delay, and the strobe training sweeps from code 0 up, so it centres on the first data eye above the path's
shortest delay. The lane bench prints this delay at the trained code, on transistors and in the model. Its drift with
the supply and the temperature after training is recorded by `make drift` (see Drift).

## The line's scale

Where the line's range holds a single data edge, training centres half a UI from it, which needs the line's
scale in ps at this corner and supply. The controller measures it on chip. With the gate shut and ring_en
high, scale_ring closes the replica line and deskew replica into a ring and divides it by 16 (ring_div), so that
each level of the divided output lasts 1.5 periods of the 500 MHz clock or more at every corner and code. A
ring period is twice the loop delay, so the divided periods T0 and T255 at codes 0 and 255, each counted
after the bias DAC has settled for 3 ns, give the line's span as (T255 - T0)/32, and the loop's fixed part
drops out. The delay bench runs the ring in the logic's order (codes 128, 0, 255 and 128 in one transient),
checks that every level of the divided output holds 8 ring periods, and prints the span beside its delay
curve's, and the project's row ``ring_span`` holds the two within 3 %.

The divider's four toggle stages are dynamic: a node holds its charge for up to four ring periods. The
controller therefore raises ring_en only while the gate is shut, so that the ring runs whenever the divider
is enabled, and lowers it before the gate opens. While ring_en is low every stage's output is held high and
ring_div is low, and the first ring edge after the enable takes all four stages to zero, so it is counted.

Where the line holds only one data edge, the centre is whichever of E1 + UI/2 and E1 - UI/2 leaves more of
the line above and below it, so that drift after training can be followed both ways. The logic takes the
line's shape from 1/(1 + (255 - code)/128), its scale from the ring (codes 0 and 255) or from E2 - E1 where
the sweep finds E2, and never a value that depends on the corner.

## Logic

The logic in `rtl/` serves eight DQ bits and their shared strobe path on the controller's 500 MHz clock.
It drives the gate from a register and numbers every opening on the same clock edge. Each bit's ck1 writes
its demux words, in pairs with the opening's number, into an asynchronous FIFO, and the read side frames
every opening by its number and releases its words, one BL16 or half a BL32 a cycle, at a fixed latency
after the gate opened, every bit in the same cycle. A read that brought no strobe, or a bit whose ck1 was
missing, costs that read only. Trim loops (dac_loop, one engine for two bits) step every refdac8, the
deskews and the dqs_rx trim by their own samplers' votes, and train_seq runs the steps in order: a re-base
of every FIFO, the dqs_rx trim alone with ck1 stopped, the ring count that gives the line's scale, the
offset and VREF of the 16 reference DACs, the strobe sweep, the per-bit deskew at the parked edge, the
centre in delay through the line's normalised curve, and the word alignment on a known PRBS7 burst. A
re-centre command follows the strobe path's drift between reads. A self-synchronising PRBS checker and a
register block complete it. [doc/logic.md](doc/logic.md) gives the ports of bogrel_rx_ctrl, the read
timing, the register map, the training sequence and the re-centre.

The logic bench (`make logic`, the command bench `logic` in signoff) runs 56 self-checking cocotb
cases on Icarus, a reset test and a Yosys synthesis of bogrel_rx_ctrl. The cases of dac_loop, prbs_check and
rx_fifo drive each module alone. Those of bogrel_rx_ctrl close every loop around a lane. Two of them run
around the model (see Model) on the curves of a tt run, committed as `tests/cases/curves_tt.json` with the
script that makes them (`make fixture`), so the logic bench runs no ngspice. The rest run around a
behavioural stand-in in `tb/lane_standin.py`, which can make the cases that no corner makes (lines of a
chosen range, drift, a missing ck1, a read with no strobe): each sampler decides from its reference code,
its own offset and 3 mV rms of seeded noise, the strobe reaches it through a 1/(1 + s·n) delay line and a
linear deskew with 2 ps rms of jitter, codes settle as the block benches measured (4 ns for refdac8, 16 ns
for biasdac8), the ring's divided output follows the line's delay at the settled code, reads start 0.5 ns
after the gate opens (0.1 ns where a case says so), and the words take the demux's, the FIFO's and the
synchronisers' latency. The model and the stand-in take the same place behind one driver, which is also
the controller and the DRAM.

| case of bogrel_rx_ctrl | what it shows |
|---|---|
| model_training_centres_every_bit_and_reads_arrive_whole | around the model at tt: every loop held at the rounded mean of its last two reversals, every slice's codes within 2.5 codes of its measured trip, the trim and the ring counts as measured, every bit within 5 ps of its eye's middle, then BL16 and BL32 reads whole |
| model_offset_beyond_dac_range_times_out_with_its_flag | around the model, one slice with 0.2 V more offset than any reference code cancels: the offset step times out with its flag and the bit's, the code at the DAC's end |
| no_strobe_after_trim_is_flagged | no strobe once the trim ends: the watchdog stops training with its flag and every bit's |
| trim_runs_while_ck1_is_stopped | the trim converges with dqs_rx on vfix, the gate shut and no ck1 edge |
| strobe_edges_near_both_ends_of_the_line | E1 near code 4 and E2 near code 255 found within 3 ps of the lane's data edges, centre between them |
| lone_edge_centred_on_156_and_180_ps_lines | lines of 156 and 180 ps holding one data edge, no register written: the ring's scale puts every bit within 5 ps of its eye's middle |
| lone_edge_near_the_top_centred_on_the_side_with_room | a lone edge near the top of a 156 ps line: the centre is E1 - UI/2, every bit within 5 ps |
| recentre_follows_drift_both_ways | the strobe path moved 10 ps earlier and later with the held code near the top of the line and at mid-line: every re-centre within 500 cycles, every bit within 5 ps |
| training_and_reads_with_the_lanes_static_preamble | the gate opened 0.1 ns before the first toggling edge: training done, every bit of BL16 and BL32 reads in its word at the fixed latency |
| seamless_reads_arrive_at_a_fixed_latency | three seamless BL16 reads and two seamless BL32 reads, each in one opening: word w of an opening at READ_LATENCY + w |
| read_without_strobe_then_reads_arrive_whole | a read with no strobe, then reads 6 ns later: the empty one flagged late, every later read whole, no retrain |
| retrain_after_each_failed_step | trainings that fail in offset, VREF, strobe, deskew and centre, each followed by a retrain without reset: done and not failed, flags clear, the gate shut through re-base, trim and scale |
| missing_ck1_flagged_with_its_bit_then_recovers | one bit's ck1 missing: the no-strobe flag and that bit's flag well within 16 µs; with ck1 back a retrain and reads work |
| clock_pattern_1010_turns_the_deskew_sign | on 1010 the stored edges' kinds are the lane's, and the deskew loops converge on the parked edge |
| retrain_after_an_odd_slip_gives_the_same_codes | every slip forced odd, training again without reset gives the same codes |
| bursts_at_every_lead_arrive_whole_at_a_fixed_latency | lone and back-to-back BL16 and BL32 reads with 8 to 23 samples before the data (every slip and divider start state): every bit in the right word at a fixed latency |
| lane_reads_prbs7_bursts_and_counts_errors | 64 PRBS7 bursts at eye-centred codes without error, then one flipped bit counted three times a bit |
| registers_write_read_and_override | every setting reads back, read-only registers ignore writes, code overrides reach the lane's ports |

The reset test asserts reset with every input unknown and counts output bits that are unknown while reset
is asserted and 16 cycles after its release. Synthesis counts latches, `check` problems (multiple drivers
among them) and errors, each a failure of the bench, and prints the cell count, which the project's row
``logic_cells`` holds to 15 000 so that the stock flow fits CI.

`make logic` on 6608aeb (2026-12-21, beside other runs, 4.7 CPU minutes) passed all 56 cases, the two
around the model on that commit's fixture curves among them; no output bit was unknown in the reset test,
and synthesis gave 14 977 cells with no latch, problem or error. On the stand-in the full training of eight
bits took 5436 controller cycles (10.87 µs), the ring count included, and the longest re-centre 407 cycles
(0.81 µs). The specification's training time row is the model bench's, at every corner (see Results).

`make sta` on 8695dd1 (outside CI, alone but for the logic bench) mapped the logic to the ASAP7 RVT cells at
the slow corner (24 963 cells) and timed it with OpenSTA, ideal clocks and a 5 % derate, before placement:

| clock | worst setup slack | worst hold slack |
|---|---|---|
| clk, 500 MHz | +25.7 ps | +63.1 ps |
| ck1, 1 GHz | +407.6 ps | +74.2 ps |
| clk run at 1 GHz | -974.3 ps | +63.1 ps |

The worst setup path runs from the PRBS pattern register to a checker's error counter, behind a chain of
fan-out buffers. The synchronised reset reaches about 4 600 flip-flops through one net that is buffered
only in placement, so its recovery check (-9.7 ns before placement) is left to the flow, which is not run
yet.

## Model

The model in `model/` takes one corner's block curves and gives the lane as the logic sees it, the
eye that is held to the transistors' and the voltage and timing budgets. [doc/model.md](doc/model.md)
gives its inputs, its equations and what it prints. Every corner is closed in four steps, which the model
bench and the lane bench each run for themselves, because benches share no results:

1. `bogrel/blocks.py` measures the blocks at this corner with short ngspice runs: refdac8 (by superposition
   of its bit weights), each slice's trip code on vfix, the dqs_rx trim's trip and step, the sampler's
   aperture and thresholds, the delay line and the deskew (clk and clkb), the ring's divided periods at
   codes 0 and 255, the step responses of the victim and an aggressor at the receiver pad, and each
   pre-amp's transfer with refdac8 in place.
2. One short transistor run of the whole lane on 0101, at the line's fastest code and deskew code 32 (the
   anchor), gives the strobe's phase against the data on clk and clkb, the duty-cycle error, the first strobe
   cycle's edges and each slice's pre-amp output at its sampling instants. The block curves then only move
   the anchor's phase by their differences between codes (design review B8).
3. cocotb runs the logic on Icarus against `model.lane.LaneModel` of these curves and starts a full training
   of eight bits, with no register written but the start. Bit 0 is the transistor lane's bit, with its
   measured offsets, and bits 1 to 7 get seeded offsets and skews of the lane's sizes.
4. The model bench prints the training's time and codes and the model's budgets at those codes. The lane
   bench runs the transistor lane at exactly bit 0's codes and compares its words at the logic's slip, then
   computes the model's eye on the same sequences and prints its error against the transistors'.

The compared eye is the transistor eye's own definition (design review B7): the same bit and aggressor
sequences, superposed from the measured step responses, through the pre-amp's measured transfer and the
StrongARM's kickback, sampled at each slice's own instants from the trained codes around its threshold, the
worse slice, no noise, read by the same eye function. The peak-distortion eye and the margins at 1e-12 are
budget figures, printed apart. A rate at 1e-12 is an estimate from Gaussian tails that assumes 2 ps rms
random jitter and 3 mV rms input-referred noise; no simulation here shows a low error rate.

`make anchor_check` (outside CI) trains the logic on the model at every corner and runs the lane's 0101
deck, 48 bits long, two codes below and above each strobe edge that it found, to see that slice R's
settled decision flips between them (design review B8). Where it does not, the deck steps on outward two
codes a run and records where slice R flips on transistors. Its run on 6608aeb (2026-12-21, 23:12 to 23:29,
beside other runs) gave:

| corner | edge | the model's code | on transistors | in line delay |
|---|---|---|---|---|
| tt | E1 | 87 | 1 at 85 and 89; the decisions change within the run at 81 | 2.3 ps below |
| tt | E2 | 234 | flips between 232 and 236 | within 2 codes |
| ss_105c | E1 | 121 | 0 at 119 and 123; the decisions change within the run at 115 | 3.0 ps below |
| ss_105c | E2 | 241 | 1 at 239 and 243; flips between 237 and 239 | 5.4 ps below |
| ss_m20c_rlo | E1 | 211 | 0 at 209 and 213; flips between 207 and 209 | 3.0 ps below |
| ff_m20c | E1 | 204 | flips between 202 and 206 | within 2 codes |

The line holds no E2 at ss_m20c_rlo and ff_m20c. At four of six edges the transistors' slice R flips 2.3 to
5.4 ps of line delay earlier than the model's edge, more than the 2 codes that B8 allows, so B8's test is
missed there and stands in `signoff/pending`. The strobe side is not the cause: in those runs clk lay within
0.4 ps of the model's instants, and the line's differences between codes within 1 ps of the model's curve.
The model takes a sampler's decision instant as clk's crossing plus the aperture that a ±20 mV step gives,
around the threshold of a held input, and the lane's eye figures read the transistor eye the same way, so
they can't show a difference there. Two more 48-bit runs at tt, with slice R's pre-amp output recorded,
split E1's 2.3 ps: at code 81, where slice R flips, its input at clk's crossing plus the aperture is still
3.5 mV below its threshold, about 1.1 ps before the wave crosses it, so the sampler decides as if about
1.1 ps later (or 3.5 mV lower) on this wave than its step aperture and held threshold say; at the model's
code 87 that instant lies 1.5 ps after the transistor wave's crossing, where the model puts it at the
crossing, so about 1.3 ps is the model's wave crossing later than the transistors'. The other corners'
edges were not split this way. A 16-bit run,
as in the first version of the check, reads its decisions while the sampler's input still wanders after the
idle-low preamble (see the failure note on the anchor check's short runs).

## Results

Every figure below is from ngspice on schematic netlists with estimated wire loads, or from the model built
from such runs at the same corner; none is from an extracted layout. The source column says which, and
which bench printed it. The runs, each one bench at one corner on a tree with no uncommitted change
(2026-12-21, 22:21 to 23:11, beside other runs):

- lane bench (`signoff sim signoff/bogrel.toml lane --corner C`): ss_105c and ss_m20c_rlo on 3cd9ec4, tt and
  ff_m20c on 6608aeb, whose benches, blocks and model are those of 3cd9ec4;
- model bench (`signoff sim ... model --corner C`): tt on 3cd9ec4, the other corners on 6608aeb;
- offset, delay and deskew benches: the CI run on 43a2e4e (2026-12-21, 16:42 to 17:19), whose cells, benches
  and measurement code these commits keep unchanged; the delay bench at tt on 6608aeb gave the same
  figures.

The codes are those that the logic found on the model of each corner, with nothing told to it about the
corner, and the transistor lane's words are compared at the slip that the logic found. The PRBS and burst
runs are short: they show that 256 and 272 bits were received without error, not an error rate. Figures at
1e-12 are estimates from Gaussian tails that assume 2 ps rms random jitter and 3 mV rms input-referred
noise.

| row (limit) | source | tt | ss_105c | ss_m20c_rlo | ff_m20c |
|---|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, the logic's codes, aggressors (0) | transistors, lane | 0 | 0 | 0 | 0 |
| PRBS7 bits compared, from the burst's first (254 or more) | transistors, lane | 256 | 256 | 256 | 256 |
| errors in a BL16 read burst and the PRBS7 burst 2 ns after it, every bit from the first (0, the project's row) | transistors, lane | 0 | 0 | 0 | 0 |
| bits compared in them (48 or more, the project's row) | transistors, lane | 272 | 272 | 272 | 272 |
| samples before the first data bit: the logic's slip and the 8 of its dropped first word (printed; the slip search on the transistor words finds the same) | transistors, lane | 5 + 8 | 4 + 8 | 5 + 8 | 6 + 8 |
| clk edges outside the bursts' own strobe edges, strobe released between bursts (printed) | transistors, lane | 0 | 0 | 0 | 0 |
| ck1's margin to the demux words' changes (printed) | transistors, lane | 110.4 ps | 101.2 ps | 100.5 ps | 113.1 ps |
| first bit against its own eye centre, less the settled bits' offset (3 ps, the project's row) | transistors, lane | -8.78 ps | -7.56 ps | -9.11 ps | -7.20 ps |
| second bit, the same (3 ps, the project's row) | transistors, lane | -1.53 ps | -3.40 ps | -2.31 ps | -2.94 ps |
| first bits' smallest distance to their bits' nominal boundaries (printed) | transistors, lane | 60.3 ps | 56.5 ps | 59.2 ps | 59.7 ps |
| settled bits' sampling instant from their eye centres, slice R / F (printed) | transistors, lane | 0.52 / 1.85 ps | 0.30 / -1.18 ps | 0.60 / 6.13 ps | -0.77 / 0.21 ps |
| eye height at the sampler inputs, worse slice (50 mV or more, slow corners) | transistors, lane | 176.0 mV | 119.1 mV | 155.6 mV | 208.6 mV |
| eye width at the sampler inputs, worse slice (0.5 UI or more, slow corners) | transistors, lane | 0.733 UI | 0.713 UI | 0.751 UI | 0.749 UI |
| the model's eye on the same sequences and codes, height and width (printed) | model, lane | 166.9 mV, 0.734 UI | 112.6 mV, 0.709 UI | 153.3 mV, 0.743 UI | 209.4 mV, 0.744 UI |
| model eye height against the transistors' (20 % or less) | model, lane | 5.2 % | 5.5 % | 1.5 % | 0.4 % |
| model eye width against the transistors' (20 % or less) | model, lane | 0.2 % | 0.5 % | 1.0 % | 0.8 % |
| pad eye height and width, worse slice (printed) | transistors, lane | 91.0 mV, 0.51 UI | 81.3 mV, 0.49 UI | 86.6 mV, 0.54 UI | 95.3 mV, 0.53 UI |
| read-path energy, termination excluded (120 fJ/bit at tt, stretch 80) | transistors, lane | 28.9 fJ/bit | 24.0 fJ/bit | 24.9 fJ/bit | 36.0 fJ/bit |
| strobe path delay, pad to clk, at the logic's codes, transistors / model (printed) | transistors and model, lane | 424.2 / 423.9 ps | 548.0 / 544.8 ps | 419.2 / 419.5 ps | 299.3 / 299.1 ps |
| sampler aperture delay after the clock crossing (printed) | transistors, block runs | 9.7 ps | 13.2 ps | 11.8 ps | 7.1 ps |
| sampler thresholds, lane seed, rising and falling (printed) | transistors, block runs | 16.3 / 8.4 mV | 16.3 / 8.4 mV | 16.1 / 8.2 mV | 16.3 / 8.2 mV |
| full training of eight bits, every step (16 µs or less) | model, model | 10.87 µs | 11.20 µs | 11.77 µs | 11.74 µs |
| the same in controller cycles (printed) | model, model | 5436 | 5598 | 5886 | 5868 |
| training steps that failed (0, the project's row) | model, model | 0 | 0 | 0 | 0 |
| the line held one data edge, centred half a UI from it (printed) | model, model | no | no | yes | yes |
| dqs_rx trim, refdac8 R / F, strobe delay, deskew codes of bit 0 (printed) | model, model | 40, 55 / 49, 185, 35 | 37, 58 / 53, 199, 31 | 38, 51 / 44, 119, 31 | 41, 52 / 45, 118, 33 |
| the offset step's refdac8 codes R / F (printed) | model, model | 59 / 51 | 55 / 49 | 58 / 51 | 61 / 53 |
| centring error of the logic's strobe code in the model, slice R (5 ps either way, the project's row) | model, model | 0.09 ps | -1.84 ps | 0.69 ps | -1.34 ps |
| the same, slice F (printed) | model, model | 1.25 ps | -3.55 ps | 5.68 ps | -2.11 ps |
| residual offset of the logic's offset codes (printed) | model, model | 0.98 mV | 0.93 mV | 0.93 mV | 1.02 mV |
| peak-distortion eye at the pad and at the sampler inputs (printed) | model, model | 100.8, 105.3 mV | 101.3, 77.5 mV | 88.8, 103.4 mV | 97.2, 130.6 mV |
| voltage margin at 1e-12, estimate (printed) | model, model | 15.1 mV | 17.2 mV | 19.9 mV | 15.3 mV |
| setup and hold margins at 1e-12, estimate (printed) | model, model | 8.77, -0.31 ps | 0.13, -0.19 ps | 12.23, 0.21 ps | 6.25, 3.59 ps |
| timing margin at 1e-12, estimate (stretch, 0.25 UI) | model, model | -0.005 UI | -0.003 UI | 0.003 UI | 0.057 UI |
| residual sampler offset after trim, worst of 32 seeds (8 mV or less) | transistors, offset | 2.00 mV | 1.89 mV | 1.89 mV | 2.14 mV |
| sampler offset before trim, worst of 32 seeds (printed) | transistors, offset | 64.0 mV | 65.7 mV | 64.3 mV | 63.2 mV |
| strobe delay range (150 ps or more; 250 ps at ff_m20c, the project's row) | transistors, delay | 196.0 ps | 195.1 ps | 156.1 ps | 178.9 ps |
| largest strobe delay step (3 ps or less) | transistors, delay | 2.69 ps | 2.90 ps | 1.96 ps | 2.37 ps |
| delay line alone at codes 0 and 255, lane load (printed) | transistors, delay | 199.9 / 395.9 ps | 254.7 / 449.8 ps | 221.3 / 377.4 ps | 162.5 / 341.4 ps |
| delay line's own duty-cycle error, worst of 256 codes, from a 50 % input (3 ps, the project's row) | transistors, delay | 0.72 ps | 0.86 ps | 0.63 ps | 0.68 ps |
| strobe duty-cycle error at dqs_rx out after its trim, lane seed (printed) | transistors, delay | 0.71 ps | 0.13 ps | 1.40 ps | 0.99 ps |
| strobe duty-cycle error at the delay line's output, code 128 (3 ps, the project's row) | transistors, delay | 0.64 ps | 0.08 ps | 2.10 ps | 0.76 ps |
| seeds of 32 outside the dqs_rx trim (0, the project's row) | transistors, delay | 0 | 0 | 0 | 0 |
| dqs_rx trim span (printed) | transistors, delay | -78 to +94 mV | -96 to +85 mV | -74 to +73 mV | -75 to +111 mV |
| its shorter side (68 mV or more, the project's row) | transistors, delay | 78.1 mV | 85.3 mV | 73.0 mV | 75.2 mV |
| strobe path's supply sensitivity at codes 0 / 128 / 255, lane fan-out (0.3 ps/mV, the project's row) | transistors, delay | 0.20 / 0.18 / 0.04 ps/mV | 0.35 / 0.32 / 0.20 ps/mV | 0.49 / 0.53 / 0.64 ps/mV | 0.13 / 0.11 / 0.00 ps/mV |
| ring's divided periods at codes 0 and 255 (printed) | transistors, delay | 9.75 / 16.13 ns | 12.97 / 19.63 ns | 11.38 / 16.44 ns | 7.63 / 13.36 ns |
| ring span against the delay curve's (3 %, the project's row) | transistors, delay | 1.7 % | 6.7 % | 1.3 % | 0.1 % |
| shortest level of the divided output (3 ns or more, printed) | transistors, delay | 4.87 ns | 6.48 ns | 5.69 ns | 3.81 ns |
| per-bit deskew range (40 ps or more) | transistors, deskew | 61.6 ps | 87.4 ps | 82.5 ps | 42.2 ps |
| largest per-bit deskew step (4 ps or less) | transistors, deskew | 2.64 ps | 2.98 ps | 2.59 ps | 2.44 ps |
| largest gap between clkb's and clk's delay over codes (3 ps, the project's row) | transistors, deskew | 0.75 ps | 2.22 ps | 1.28 ps | 0.47 ps |
| logic: cases failed of 56, unknown outputs after reset, cells (0, 0, 15 000 or fewer; once) | RTL, logic on 6608aeb | 0, 0, 14 977 | | | |

At ss_m20c_rlo and ff_m20c the line's range held a single data edge, and the logic put the strobe half a UI
from it, on the side that leaves more of the line, scaled by the ring's count. The strobe code is centred on
slice R's edges, and slice F follows it through clkb: at ss_m20c_rlo it samples its settled bits 6.1 ps from
their centres on transistors, and the model gives 5.7 ps at the same codes. The model's eye lies
within 5.5 % of the transistors' in height and 1.0 % in width at every corner, and its strobe delay at the
trained codes within 0.3 ps, except at ss_105c (3.2 ps). The rows that stand open (the first bits, the ring's
span at ss_105c, the supply sensitivity at the slow corners, the range at ff_m20c, the timing margin's
stretch) are in `signoff/pending` with their reasons.

A burst's first bits are still sampled off their own eye centres, and the offset is already on the receiver
pad. Against a grid at the settled strobe phase, about 7 ps of bit 0's offset is far-end crosstalk: both
aggressors also rise from the idle low with the burst's first bit, and that even-mode step reaches the
receiver about 5 ps later than a lone edge on the coupled line. About 2 ps is the victim's own tail, and a
burst's first clk and clkb edges lie a few ps off the settled grid (see the failure notes on the first
bits).

![eye at the sampler inputs, tt, from the lane bench on 6608aeb](plots/eye_tt.png)

![bathtub at the logic's codes, tt, from the model bench on 3cd9ec4](plots/bathtub_tt.png)

![the logic's training on the model, tt, from the model bench on 3cd9ec4](plots/training_trace.png)

![channel loss](plots/channel_loss.png)

### Bursts at the end codes

`make bursts CORNER=ss_105c` (outside CI, run on the tree of commit cffa745, 2026-12-21, 14:41 to 15:12, beside other
runs) ran the lane's two BL16 bursts, 2 ns apart, at the delay line's and the deskew's end codes, with the
DQ lines moved against the strobe by the path's change in delay, so that every strobe edge samples the bit
that it samples at the trained codes. Every case sent 30 strobe edges, and no clk edge fell outside the
bursts.

| line code | deskew code | strobe edges reaching clk | words a burst | errors / bits |
|---|---|---|---|---|
| 198 (trained) | 32 (trained) | 30 of 30 | 4 and 4 | 0 / 32 |
| 0 | 0 | 30 of 30 | 4 and 4 | 0 / 32 |
| 0 | 63 | 30 of 30 | 4 and 4 | 0 / 32 |
| 255 | 0 | 28 of 30 | no lock | 13 / 32 at the best slip |
| 255 | 63 | 28 of 30 | no lock | 13 / 32 at the best slip |

At its slowest code, at ss_105c and at tt, the line loses the first strobe pulse of a burst, because a
starved stage does not reach the rail within a half period there, and the first pulse after the static
preamble is the shortest. `make bursts` was run at ss_105c only; at tt the loss is from transistor runs of
the strobe path alone (see the failure note on the sdl stages that do not settle at code 255). This is an
open item. At line code 0 both deskew end codes gave whole bursts.

## Drift

`make drift` (outside CI) trains the lane at each corner as the lane bench does, then runs its strobe side
alone (the strobe drivers, lines and pads, strobe_path, the fan-out and the bit's deskew with its loads) at
the trained codes, with the supply of the strobe path and the bit's clock blocks 10 and 35 mV lower and with
the temperature moved to -20 and 105 °C. It prints the change of the settled pad-to-clk delay and of clkb
against clk, and holds the sum of the change for 10 mV and for 20 °C against the timing budget's drift line
of 6.5 ps a side.

The run on the tree of commit cffa745 (2026-12-21, 15:14 to 15:35, beside the logic's simulations), on transistors, gave
these changes from the trained codes' settled delays (clk, and clkb less clk). The trained delay codes were
182, 198, 108 and 123.

| corner | pad to clk | 10 mV lower | 35 mV lower | at -20 °C | at 105 °C | 10 mV and 20 °C against 6.5 ps, clk / clkb |
|---|---|---|---|---|---|---|
| tt | 420.6 ps | +2.78 / +0.38 ps | +11.45 / +1.40 ps | -11.97 / +0.64 ps | +8.98 / -1.35 ps | 8.10 / 8.20 ps, missed |
| ss_105c | 542.6 ps | +4.78 / +0.80 ps | +18.85 / +3.11 ps | -18.84 / +1.12 ps | (the corner) | 7.80 / 8.42 ps, missed |
| ss_m20c_rlo | 413.7 ps | +7.74 / +0.30 ps | +29.70 / +1.13 ps | (the corner) | +23.91 / +3.95 ps | 11.57 / 12.50 ps, missed |
| ff_m20c | 299.0 ps | +1.77 / +0.32 ps | +6.92 / +0.99 ps | (the corner) | +16.94 / -1.79 ps | 4.48 / 4.51 ps, met |

The 20 °C term is the change over the run's temperature step scaled to 20 °C, from -20 °C at tt and
ss_105c. The drift line is missed at tt, ss_105c and ss_m20c_rlo. At the slow corners the supply term is
the larger (the supply sensitivity row is open), and at tt the cold side moves 0.27 ps/°C against the
budget's 0.17, so the re-centre interval that the budget implies (every 20 °C or 10 mV) is too long there
until the strobe path's drift is reduced. The re-centre's window takes the largest drift of this run (12 ps
for clk, RECENTRE_DRIFT's reset value).

## Crossed corners

The four locked corners pair slow transistors with slow RC and the low supply, and fast transistors with
fast RC, cold. `make crossed` (outside CI) runs each leaf block's shortest bench once at the crossings that
the specification's ranges also allow: the delay bench (odt40, dqs_rx, dqs_gate, sdl, biasdac8,
deskew_replica, scale_ring), the offset bench (inmux, vfix, refdac8, preamp, strongarm, rlatch), the deskew
bench (deskew, div4), the demux bench's pair run (demux4) and the averaging tap's run with refdac8's curve
(avg_tap). It holds each figure to its row. The run on the cells of 9b9fde2 (2026-12-21, 18:50 to 19:17,
beside other simulations) gave:

| row (limit) | ss_m20c | ff_105c_lv | ss_105c_rclo | ff_m20c_rchi |
|---|---|---|---|---|
| corner | SS, 0.665 V, -20 °C, R and C +15 % | FF, 0.665 V, 105 °C, R and C -15 % | SS, 0.665 V, 105 °C, R and C -15 % | FF, 0.735 V, -20 °C, R and C +15 % |
| strobe delay range (150 ps or more) | 205.3 ps | 164.4 ps | 129.4 ps, missed | the bench stops |
| largest strobe delay step (3 ps or less) | 2.66 ps | 2.26 ps | 1.84 ps | the bench stops |
| delay line's own duty-cycle error, worst code, from a 50 % input (3 ps) | 1.35 ps | 0.73 ps | 0.64 ps | the bench stops |
| strobe path's supply sensitivity (0.3 ps/mV) | 0.516, missed | 0.164 | 0.358, missed | the bench stops |
| ring span against the delay curve's (3 %) | 6.0 %, missed | 0.16 % | 0.09 % | the bench stops |
| dqs_rx trim span's shorter side (68 mV), seeds outside it (0) | 71.1 mV, 0 | 86.7 mV, 0 | 78.6 mV, 0 | the bench stops |
| residual sampler offset, worst of 32 seeds (8 mV) | 1.90 mV | 1.44 mV | 1.24 mV | the bench stops |
| deskew range (40 ps), largest step (4 ps) | 82.5 / 2.59 ps | 49.0 / 2.74 ps | 71.0 / 3.04 ps | 53.2 / 2.44 ps |
| clkb against clk over deskew codes (3 ps) | 1.28 ps | 0.69 ps | 2.03 ps | 0.47 ps |
| demux errors of 60 bits (0), word margin | 0, 109.6 ps | 0, 110.9 ps | 0, 105.4 ps | 0, 117.4 ps |

At ff_m20c_rchi the delay bench stops in its code-255 run: the line delays a 4 GHz strobe 722 ps at code 255
with a 50 % input, against 447 ps at code 240, with a 43 ps gap between rise and fall, because its starved
stages no longer settle within a half strobe period there (the same cause as the end-code bursts and the
ring's span, much larger here). In the strobe path, driven from dqs_rx and the gate, no strobe edge leaves
the line at its slowest codes there (transistor runs of the strobe path alone, in the failure note on the
sdl stages that do not settle at code 255). The offset bench stops on its own settling guard at that
corner: refdac8 is 1.17 to 1.38 mV off its step from code 63 to 64 after the bench's 190 ps hold on 8 of
32 seeds, while the logic waits 10 ns after every step; the other 24 seeds give at most 2.19 mV. At
ss_105c_rclo the line's range is 129.4 ps, because biasdac8's reference current follows the resistor
spread while the stages follow C. The supply sensitivity and the ring's span miss as at the locked slow
corners. Every other block works at every crossing. The misses wait with the delay line's open items (see
Open items): a reference current that tracks PVT and a line whose stages settle within a half period.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus Verilog,
Yosys with its slang front end (`read_slang`) and `signoff`, the
sign-off tool of this workplace, which runs the benches at every corner and judges each figure against the
specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing row is an open item in `signoff/pending`.

Set up and run the lane at tt (about 15 CPU minutes):

    make lane

Set up and run the tests and the whole sign-off (this is what CI runs):

    make test

`make bench BENCH=delay CORNER=ss_105c` runs one bench at one corner (`make bench BENCH=model CORNER=tt`
the model bench, about 4 CPU minutes), and `make logic` the logic bench (about 5 CPU minutes). Outside CI,
`make sta` maps the logic to the ASAP7 cells at the slow corner and times it with OpenSTA (about 2 CPU
minutes), `make bursts CORNER=ss_105c` runs the lane's bursts at the delay line's and the deskew's end codes,
`make drift` the strobe path's drift at every corner, `make crossed` every leaf block's shortest bench at
the crossed corners and `make anchor_check` the model's strobe edges on transistors (see Logic, Model,
Bursts at the end codes, Drift and Crossed corners). `make fixture` remakes the logic bench's tt curves
from the last model bench at tt, and `make plots` redraws the plots, the eye from the last `make lane` and
the bathtub and the training trace from the last model bench at tt. The locked limits are
`signoff/bogrel.limits.toml`, an exact copy that the project never edits. Its own rows and benches are in
`signoff/bogrel.toml`.

## CI

`.ci/run` builds the project's Python venv from `requirements.txt` (pinned versions, cocotb among them),
installs Debian's ngspice, python3-venv, make, rsync, iverilog and yosys only where they are missing,
stops if Yosys has no `read_slang`, and runs `make test`: the unit tests and `signoff run
signoff/bogrel.toml`. The sign-off also plants three faults, each in a copy of the project, and each aimed
at a short bench or a row held at one corner, so that it costs one short run:

| fault | slip | row that must fail |
|---|---|---|
| `tests/cases/deskew_msb_on_c4.patch` | the deskew bank's largest capacitor switched by c4 | `deskew_carry_step`: the steps at the carries into c3, c4 and c5 at tt, from a 6-code sweep |
| `tests/cases/loop_holds_last_code.patch` | every trim loop holds the code of its 4th reversal instead of the mean of its last two | `dac_loop_failures`: dac_loop's own cocotb cases |
| `tests/cases/biasdac8_msb_half.patch` | biasdac8's largest step keeps the 64 units of the row above it | `model_centring_fault_corner`: the model's centring of the logic's codes at ss_105c |

CI passes with an empty HOME, prints `signoff/pending` at the end and then the wall and CPU time that it
used, CPU time counted by the kernel for every process that it waited for. CI has 120 minutes and a machine
may have only 2 cores, so the whole run must stay under 200 CPU minutes, and under 185 with the model built.
CPU time counted on a machine grows with the load beyond its cores, so every bench runs its simulations one
at a time on the one core that signoff gives it.

The benches' own CPU figures on the machine at hand (the runs that Results names, and the offset and deskew
benches' in the CI run on 43a2e4e, on a machine that counted about 30 % more: the delay bench at tt took 8.1
CPU minutes here on 6608aeb against 11.9 there) add up to about 160 CPU minutes for the whole CI: the lane
15.2 to 18.7 a corner, the model bench 3.7 to 4.5, the delay bench about 8, the deskew bench about 4 and the
offset bench about 3 (their figures on 43a2e4e scaled by the delay bench's 8.1 / 11.9), the logic bench 4.7,
the three faults 5.3 (the deskew fault 0.7, the loop fault about 0.1, the biasdac8 fault one model bench at
ss_105c, 4.5) and the two short benches 0.7. The runs that gave them ran beside others, which counts high.
`.ci/run` prints the whole run's figure.

The CI run on 43a2e4e (2026-12-21, 16:42 to 17:19, nothing beside it) ended in SIGNOFF OPEN with both
faults of that stage caught, and took 2213 s of wall time on 8 cores and 195.7 CPU minutes on its machine.
The cuts that brought CI within the 200 (faults aimed at rows held at one corner, the lane's short read
run and time-step cap, the offset bench's held decisions, the deskew sweep's holds, the light deskew
replica and the single-phase divider) are described in the notes on CI's rounds of cuts in doc/failures,
with what was tried besides. With the model built, the lane's first-cut loops and its timing run were
retired, the lane and the anchor start 3 ns after every node at zero rather than 4, the deskew fault runs on
a 6-code sweep and the logic fault on dac_loop's own cases.

## Benches

The CPU minutes a corner are those that each bench printed (`cpu_min`) in the runs that Results names; the
offset, delay and deskew benches' are from the CI run on 43a2e4e, on a machine that counted about 30 % more
than the one that made the lane and model runs.

| bench | runs | CPU a corner |
|---|---|---|
| offset | inmux, vfix, refdac8, preamp, strongarm, rlatch on 32 seeds: trip code by bisection, the trim loop on transistors from 8 codes away (the far codes in one stepped run), the residual by bisection of the input, every held decision read on the first edge from a latch that starts at 0 | 3.7 to 4.6 min |
| delay | sdl and biasdac8 at all 256 codes in two stepped-code runs under the lane's fan-out load, codes 0 and 255 in runs of their own; the dqs_rx trim on the lane's seed, its span and the duty-cycle error; the strobe path's supply sensitivity at codes 0, 128 and 255; the ring in the logic's order; the dqs_rx offset of 32 seeds against its trim range | 11.2 to 11.7 min (8.1 at tt on 6608aeb) |
| deskew | deskew loaded by two strongarms, rlatch and div4, all 64 codes in one stepped-code run, two periods a code and three after a change of c3 or above | 5.5 to 6.2 min |
| deskew_carries | the same load, codes 7, 8, 15, 16, 31 and 32 in one stepped-code run, at tt only: the short bench of the planted deskew fault | 0.6 min (tt only) |
| sampler | one strongarm behind pre-amp-like sources with a deskew-like clock: the aperture delay by bisection of a ±20 mV step's time, the threshold by bisection of a held input, at no mismatch and for the lane's two samplers | under 1 min (run alone; `signoff run` skips it, because no row reads it) |
| model | the block runs of `bogrel/blocks.py` (refdac8 by superposition, each slice's trip code, the dqs_rx trim, the sampler's aperture and thresholds, the pre-amps' transfer, the victim's and an aggressor's step at the pad, the line at 11 codes, the deskew at 16, the ring at codes 0 and 255), the 16-bit 0101 anchor run of the whole lane, then the logic's full training on the model in cocotb and the model's budgets at its codes | 3.7 to 4.5 min |
| lane | the model bench's work, then one run of a BL16 burst and a 256-bit PRBS7 burst with aggressors through the channel at the logic's codes, the strobe released between them, on a 2.5 ps cap (2 ps at ff_m20c), and the model's eye on the same sequences | 15.2 to 18.7 min |
| logic | the logic bench, once (no corners): 56 cocotb cases on Icarus, two of them around the model, the reset test, Yosys synthesis | 4.7 min |
| dac_loop | dac_loop's own cocotb cases, once (no corners): the short bench of the planted loop fault | 0.1 min |

The demux bench (`make demux`, outside CI) runs read bursts through both slices' samplers, rlatch, demux4
and div4: two BL16 bursts with 4 ns of idle between them, the first of them a lone burst, with the clear
released in each static preamble and asserted after the last edge, at ff_m20c with 200 mV and at ss_105c
with 25 mV at the samplers. Every sample is compared at its fixed word and place, and a ck1 rise outside a
word fails the run. In the CI run on 43a2e4e, its last in CI, it compared 60 bits at each corner without
error, with a word margin of 116.5 ps at ff_m20c and 105.4 ps at ss_105c, in 3.8 CPU minutes. It left CI
after that run, because the lane's burst rows hold its checks at every corner and CI needed the minutes.
Unit tests in `tests/` check the measurement code (crossings, the burst compare, eye, energy, curve
figures, the loop rule, the sweeps, the ring's periods, the bit centres, the deck assembly of every make
target) on signals with known answers.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built
yet, each with its reason. CI prints it at the end of every run.

At this release the OpenROAD flow, IBIS, the AMI model, the datasheet, the wire-load report and the layout
fault are not built, and the rows that need them are open. Of the lane's own figures these are open:

- The delay line's range at ff_m20c is 178.9 ps, short of 2 UI, so training centres half a UI from a
  lone data edge where the line holds only one (ss_m20c_rlo and ff_m20c), and slice F then lies 6.1 ps
  from its eye centre at ss_m20c_rlo.
- At the line's slowest code at ss_105c and at tt the first strobe pulse of a burst is lost (see Bursts at
  the end codes), and for the same cause, stages that do not settle within a half period, the ring reads
  the line's span 6.7 % long at ss_105c against 3 %.
- Near its slowest code at ss_105c, and less at tt, the delay line enlarges the duty-cycle error of its
  input, so in the strobe path, driven from dqs_rx and the gate, its own duty-cycle error misses the
  project's 3 ps row at code 255 at ss_105c, and the falling edges' delay stops growing over the last codes.
- The strobe path moves 0.35 and 0.64 ps/mV at ss_105c and ss_m20c_rlo against 0.3, and
  biasdac8 could not be made to follow the supply less without losing the range or the delay at code 0. The
  drift line is missed at three corners for the same reason (see Drift).
- A burst's first bits are sampled 7.2 to 9.1 ps off their own eye centres, against 3 ps, mostly from
  the crosstalk of the burst's first edge and the first strobe edges' own offset (three attempts recorded).
- The gate's edges must fall within the DRAM's static preamble and postamble at the receiver, which the
  logic's 500 MHz gate register can't place alone; a gate delay trained against the strobe is not built.
- The model's timing margin at 1e-12 is -0.005 to 0.057 UI against the stretch goal of 0.25 UI.
- At the crossed corners the line's range and settling, the supply sensitivity and the ring's span miss
  (see Crossed corners).
- The model's strobe edges lie 2.3 to 5.4 ps of line delay later than where slice R flips on
  transistors at four of six edges (`make anchor_check`, see Model), against B8's 2 codes.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one leaf block a file |
| levels | dq_slice, dq_bit, strobe_path |
| channel | coupled channel, strobe lines and pads (generated by make_channel.py), the strobe fan-out load |
| bogrel | Python: ngspice runs, stimulus, measurements, block benches, the block runs of the model (`blocks.py`), the logic's training on the model (`training.py`), the lane |
| model | the lane's model: curves, pad wave, pre-amp, sampling instants, the lane as the logic sees it, the compared eye, peak distortion and budgets |
| benches | the command benches that signoff runs, the demux bench, the end-code burst run, the drift run, the crossed corners and the anchor check |
| rtl | the logic, one SystemVerilog module a file, and the generator of the delay line's curve |
| tb | the logic bench's cocotb cases, the lane's behavioural stand-in, the training on the model and the reset test |
| signoff | configuration, locked limits, pending list |
| tests | unit tests; tests/cases holds the planted faults and the tt curves of the logic bench with their script |
| sta | the logic's mapping to the ASAP7 cells and its OpenSTA timing (`make sta`) |
| plots | the plots and the scripts that draw them |
| doc | the logic's and the model's references, design review table and design failure notes |
