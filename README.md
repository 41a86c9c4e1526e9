# bogrel

Bogrel is the read path of an LPDDR5X-style memory interface for a processor's memory controller: one DQ
bit and the strobe path that it shares with seven more, at 8 Gb/s a pin, sampled at half rate on both edges
of a 4 GHz read strobe. It is a pre-layout design on the ASAP7 predictive FinFET models at VDD 0.70 V and
VDDQ 0.50 V, from -20 to 105 °C. Its trims are digitally assisted. Each sampler has its own 8-bit R-2R
reference DAC, the strobe receiver has its own 6-bit offset trim, and every trim code is stepped up or down
by its own sampler's output until it dithers. The same rule finds the reference level, the strobe delay and
the per-bit deskew.

This release carries the first lane: every block of the data and strobe paths as transistors, a bench
channel, and first-cut calibration in the lane bench. The SystemVerilog logic, the Python model, the
IBIS-AMI model and the datasheet are not built yet (see Open items). Until the logic exists, the lane's
codes come from the calibration loops in the lane bench, which follow the logic's rule on this corner's
transistor-measured block curves. They do not yet come from the logic running on the model.

## Block diagram

```
 bench DRAM driver (40 ohm, 30 ps 20-80 %)                      receiver die
 agg1 --+                                                 +-- odt40 -- VSS
 DQ   --+-- dram_pad -- dq_channel (3 coupled lines) -- rx_pad --+-- avg_tap -- vavg --+
 agg2 --+                                                 +----------- pad -----+-- inmux -- in
                                                                vfix ----------+
   slice R: in -> preamp(+) / refdac8(-) -> strongarm(clk)  -> rlatch -> demux4 -> dr0..dr3
   slice F: in -> preamp(+) / refdac8(-) -> strongarm(clkb) ----------> demux4 -> df0..df3   (1 GHz, ck1)

 DQS_t/DQS_c -- dram_pad -- dqs_line x2 -- rx_pad -- odt40 x2 -- dqs_rx (6-bit trim, vfix switch)
   -- dqs_gate -- sdl (biasdac8) -- fan-out to 8 bits -- deskew (per bit) -- clk, clkb -- div4 -- ck2, ck1
                 `- gate state through an sdl and deskew replica -- div4 clear
```

Each leaf block is one subcircuit in `cells/`, named after it, with the reason for each device's size beside
it. The levels above the cells are in `levels/`: `dq_slice` (refdac8, preamp, strongarm), `dq_bit` (odt40,
avg_tap, vfix, inmux, two slices, rlatch, deskew, div4, two demux4) and `strobe_path` (two odt40, dqs_rx,
dqs_gate, biasdac8, sdl and the replica that clears div4). The channel, the pads and the driver are bench
models in `channel/`. Every internal net carries a wire capacitor of 0.15 fF × wscale × cscale. Resistors and
capacitors are ideal and scale with the corner's rscale and cscale. Each input-pair device takes a
threshold offset (`delvtrand`) drawn with a 12 mV sigma from a fixed seed.

| cell | function |
|---|---|
| odt40 | 40 Ω termination to VSS, a resistor over a wide NMOS enable |
| inmux | puts the pad, vfix or vavg on both pre-amp inputs |
| avg_tap | RC average of the pad, for VREF training on 0101 |
| vfix | VDDQ/4, the level of refdac8 code 64, for offset training |
| refdac8 | 8-bit R-2R reference from VDDQ, one per sampler |
| preamp | PMOS-input pre-amp with cascode and resistor loads |
| strongarm | PMOS-input StrongARM sampler with an SR output latch |
| rlatch | latch after the rising sampler, so both slices' bits move after the falling edge |
| demux4 | 1:4 demultiplexer of one slice's 4 Gb/s stream into 1 GHz words |
| div4 | strobe divider, 2 GHz both phases and the 1 GHz word clock, cleared between bursts |
| deskew | per-bit switched-capacitor clock buffer with a 6-bit bank, makes clk and clkb |
| dqs_rx | PMOS-input strobe receiver with an input switch to vfix and a 6-bit offset trim |
| dqs_gate | gating latch that opens and shuts only while the strobe is low |
| sdl | 32-stage current-starved inverter delay line |
| biasdac8 | 8-bit bias DAC for sdl, base current plus binary steps |

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit e54cb38 (2026-12-19), that is
`signoff run signoff/bogrel.toml` on schematic netlists with estimated wire loads. Every figure is from
transistors in ngspice. None is from the model, which is not built yet, and none from an extracted layout.
The PRBS runs are short: they show that about 270 bits were received without error, not an error rate.

| row (limit) | tt | ss_105c | ss_m20c_rlo | ff_m20c |
|---|---|---|---|---|
| PRBS7 errors at 8 Gb/s, trained codes, aggressors (0) | 0 | 0 | 0 | 0 |
| PRBS7 bits compared (254 or more) | 272 | 264 | 272 | 272 |
| eye height at the sampler inputs, worse slice (50 mV or more, slow corners) | 175.3 mV | 112.6 mV | 120.5 mV | 217.2 mV |
| eye width at the sampler inputs, worse slice (0.5 UI or more, slow corners) | 0.72 UI | 0.65 UI | 0.73 UI | 0.74 UI |
| pad eye height, worse slice (printed) | 84.9 mV | 80.4 mV | 66.7 mV | 84.3 mV |
| pad eye width, worse slice (printed) | 0.54 UI | 0.51 UI | 0.54 UI | 0.55 UI |
| read-path energy, termination excluded (120 fJ/bit at tt, stretch 80) | 25.0 fJ/bit | 20.5 fJ/bit | 21.9 fJ/bit | 31.9 fJ/bit |
| residual sampler offset after trim, worst of 32 seeds (8 mV or less) | 1.84 mV | 2.28 mV | 1.91 mV | 1.91 mV |
| sampler offset before trim, worst of 32 seeds (printed) | 63.8 mV | 66.0 mV | 64.3 mV | 63.0 mV |
| strobe delay range (150 ps or more) | 298.6 ps | 296.8 ps | 262.0 ps | 265.1 ps |
| largest strobe delay step (3 ps or less) | 2.61 ps | 2.61 ps | 2.24 ps | 2.37 ps |
| strobe duty-cycle error at dqs_rx out after its trim, lane seed (printed) | 0.41 ps | 1.03 ps | 1.68 ps | 1.16 ps |
| strobe duty-cycle error at the delay line's output, code 128 (printed) | 3.46 ps | 6.38 ps | 3.69 ps | 2.50 ps |
| seeds of 32 outside the dqs_rx trim (0, the project's own row) | 0 | 0 | 0 | 2 |
| per-bit deskew range (40 ps or more) | 74.6 ps | 89.4 ps | 98.7 ps | 51.2 ps |
| largest per-bit deskew step (4 ps or less) | 2.19 ps | 2.05 ps | 2.05 ps | 1.76 ps |

The eye height is read at the instant that the trained clock edge samples, so it carries the centring error
of the first-cut training as well as ISI, crosstalk and the reference ripple from sampler kickback. The
duty-cycle error at the delay line's output exceeds the 3 ps that the plan gives each side at three corners.
It skews the falling slice, which training does not centre on its own. Its eye at ss_105c was 112.6 mV high
against 140 mV for the rising slice.

At tt the energy splits into 21.4 fJ/bit from the bit's VDD, 1.3 fJ/bit from its VDDQ (the two reference
DACs) and 2.3 fJ/bit for an eighth of the strobe path. The trained codes at tt were 34 for the dqs_rx trim,
58 and 52 for the offset step, 57 and 49 for VREF, 73 for the strobe delay and 33 for the deskew.

![eye at the sampler inputs, tt](plots/eye_tt.png)

![channel loss](plots/channel_loss.png)


## Calibration

The lane bench measures its blocks on transistors at the corner, for the lane's own mismatch seed: both
samplers' trip codes on vfix and the dqs_rx trip trim code (by bisection at held codes), the refdac8 curve,
the average level of a 0101 burst at vavg, the sdl curve (every 16th code and both ends, interpolated in
inverse delay) and the deskew curve (every 8th code). It then trains in the order below, with the logic's
rule: each loop votes on the majority of a word's 8 samples, waits W words after a step, is done after 4
reversals and holds the rounded mean of the codes at its last two reversals. Decisions carry 3 mV rms of
input-referred noise and 2 ps rms of jitter from a fixed-seed generator.

| step | what moves | input | W |
|---|---|---|---|
| trim | dqs_rx trim from code 32, on its own output, gate shut | both dqs_rx inputs on vfix | 5 |
| offset | both reference DACs from code 64 | inmux on vfix, strobe running | 5 |
| VREF | the same DACs from their offset codes | inmux on vavg, 0101 | 5 |
| strobe | delay code swept from 0, rising sampler | 0101 | 11 |
| deskew | deskew code from 32, signed by the edge kind at E2 | 0101 | 3 |
| centre | delay code at the midpoint of E1 and E2 in delay | | |

The dqs_rx trim runs first and alone, because with its inputs on vfix no strobe reaches the samplers.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the
sign-off tool of this workplace, which runs the benches at every corner and judges each figure against the
specification's limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing row is an open item in `signoff/pending`.

Set up and run the lane at tt (about 30 CPU minutes):

    make lane

Set up and run the tests, the demux bench and the whole sign-off (this is what CI runs):

    make test

`make bench BENCH=delay CORNER=ss_105c` runs one bench at one corner. `make plots` redraws the two plots,
the eye from the last `make lane`.
The locked limits are `signoff/bogrel.limits.toml`, an exact copy that the project never edits. Its own rows
and benches are in `signoff/bogrel.toml`.

## CI

`.ci/run` builds the project's Python venv from `requirements.txt` (pinned versions), installs Debian's
ngspice, python3-venv, make and rsync only where they are missing, and runs `make test`: the unit tests,
the demux bench and `signoff run signoff/bogrel.toml`, which also plants the circuit fault of
`tests/cases/deskew_msb_on_c4.patch` (the deskew bank's largest capacitor switched by c4) in a copy and
requires the deskew step row to fail. It passes with an empty HOME and prints `signoff/pending` at the end.
The run that made the figures above took 55 minutes on 8 cores (23:56 to 00:51), nearly twice the 30
minutes aimed at. About 40 of them are the sign-off's benches side by side and 7 the planted fault, which
reruns the deskew bench at every corner. The lane bench at one corner, about 30 CPU minutes on one core,
sets the floor.

## Benches

| bench | runs | CPU a corner |
|---|---|---|
| offset | inmux, vfix, refdac8, preamp, strongarm, rlatch on 32 seeds: trip code by bisection, the trim loop on transistors from 8 codes away, the residual by bisection of the input | 12 to 17 min |
| delay | sdl and biasdac8 at all 256 codes, each from its operating point; the dqs_rx trim on the lane's seed and the duty-cycle error; the dqs_rx offset of 32 seeds against its trim range | 20 to 27 min |
| deskew | deskew loaded by two strongarms and div4, all 64 codes | 5 to 8 min |
| lane | block curves for the lane's seed, the first-cut calibration, a 0101 timing run, then PRBS7 with aggressors through the channel, about 300 bits | about 30 min |

The demux bench (`make demux`, in CI but not in signoff) checks the capture of both slices through rlatch,
demux4 and div4 at ff_m20c with a large input and at ss_105c with 25 mV at the sampler. Unit tests in
`tests/` check the measurement code (crossings, PRBS compare, eye, energy, curve figures, the loop rule) on
signals with known answers.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built
yet, each with its reason. CI prints it at the end of every run.

At this release the logic, the model, cocotb, the OpenROAD flow, IBIS, the AMI model, the datasheet, the
wire-load report, the burst test of the divider clear and three of the four faults are not built. The
rows that need them are open. The dqs_rx trim range is open too: at ff_m20c its span is about ±55 mV,
and 2 of the 32 seeds fall outside it. Until the logic exists, the lane's codes come from the loops in the
lane bench rather than from the logic on the model.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one leaf block a file |
| levels | dq_slice, dq_bit, strobe_path |
| channel | coupled channel, strobe lines and pads (generated by make_channel.py) |
| bogrel | Python: ngspice runs, stimulus, measurements, block benches, calibration, the lane |
| benches | the command benches that signoff runs |
| signoff | configuration, locked limits, pending list |
| tests | unit tests; tests/cases holds the planted circuit fault |
| plots | the plots and the scripts that draw them |
| doc | design review table and design failure notes |
