# Model

The model rebuilds one corner of the lane from short ngspice runs of its blocks and one transistor run of
the whole lane. The logic trains around it in cocotb, and the transistor lane then runs at the codes that
the logic found. It also gives the eye that is compared with the transistor lane's eye, and the
peak-distortion eyes and the voltage and timing budgets at the trained codes. Every input comes from the
same corner in the same bench run, and nothing in the model depends on a corner by name.

## Inputs

`bogrel.blocks` runs the blocks at one corner and writes `curves.json` in SI units, the anchor run
included, with the corner's supplies, temperature and scales and the lane's mismatch (`mismatch`) that
every run takes. `model.curves.load` refuses a missing key, a wrong length or a value that is not a
finite number, and names it.

| key | block run | use in the model |
|---|---|---|
| refdac | refdac8 loaded by a pre-amp input, operating points at code 0 and each bit alone, superposed to 256 codes and checked at codes 63, 85, 127, 170 and 255 within 0.5 LSB | trip levels, residual offset |
| vfix | refdac8 at code 64 | level of the offset step |
| vavg | the pulses run: the rest level plus half the victim's settled step | level of the VREF step |
| trip_codes.r, .f | each slice's chain (inmux, pre-amp, StrongARM) on vfix, trip code by bisection at held codes | bit 0's input-referred offsets |
| trim.trip, trim.step | dqs_rx with both inputs on vfix: its trip code, and one code's step in volts | trim monitor |
| sampler.aperture | the StrongARM's mean decision delay after its clock's half-supply crossing | added to every sampling instant |
| sampler.threshold.r, .f | each StrongARM's threshold at its inputs (outp - outn) | decision level of each slice |
| sdl | the delay line under the lane's load at 11 codes, each from its operating point, interpolated in 1/delay | line delay against the anchor's code |
| deskew.clk, .clkb | one sweep through both ends of every 8-code segment, interpolated within each segment | deskew delay of slice R (clk) and slice F (clkb) |
| ring | the replica line closed into a ring and divided by 16, at codes 0 and then 255 in one transient | periods that the scale step counts |
| pulses | three copies of the pad network, one driver stepping in each, read at the victim's pad | pad wave, PDA eyes |
| preamp | both slices' pre-amps behind inmux with refdac8 in place: a DC sweep and a small step | pre-amp transfer |
| anchor | the lane's own deck on a 16-bit 0101 burst at the probe codes | strobe phase, duty-cycle error, first strobe cycle, kickback |

The logic bench's model cases run on a copy of one corner's curves (`tests/cases/curves_tt.json`) and the
unit tests on synthetic curves (`model/fixture.py`), so neither waits for ngspice or gives a bench figure.

## Pad wave

The pulses run holds three copies of the pad network (drivers, pads, the coupled channel, the ODT on, the
averaging tap off, inmux on dq into both pre-amps). In each copy one line's driver steps from 0 to VDDQ
with the bench DRAM's edge while the others stay low. Each response at the victim's pad is kept less the
rest level, every 1 ps for 8 ns, and must move less than 0.5 mV over its last nanosecond. With s_l(tau)
the response of line l at tau after its source's edge, the pad is

```
v_pad(t) = v_rest + sum over lines l, sum over changes k of line l:  d_k * s_l(t - t_k)
t_k = data_start + k * UI,   d_k = +1 where line l rises and -1 where it falls
```

Every line idles low around its bits, and a response is zero before its record and holds its last value
after it. A single 1 gives the pulse p_l(tau) = s_l(tau) - s_l(tau - UI). Superposition takes the pad
network as linear, which holds but for the ODT's switch and the pre-amps' input capacitance.

## Pre-amp transfer

The pre-amp run drives the pad straight into inmux on dq. Both slices' refdac8 sit at the code nearest
vfix, and each StrongARM is attached with its clock low, so that it loads its pre-amp as in the lane. A DC
sweep of 160 mV either side of vfix in 2 mV steps gives each slice's static curve F(x) of outp - outn
against x = pad - ref, ref being refdac8's simulated output. A 20 mV pad step with a 1 ps edge gives the
step response y(t), kept every 0.5 ps for 1 ns. The transfer is the static curve followed by the
normalised step response (a Hammerstein model):

```
g(t)  = (y(t) - y(0)) / (y(end) - y(0))
G_j   = mean of g over [j dt, (j + 1) dt]
h_j   = G_j - G_(j-1), the last tap taking 1 - G_last, so that the taps sum to one
out_n = F(x_0) + sum over j of h_j * (F(x_(n-j)) - F(x_0))
```

Each tap averages the step over its interval because the input is taken as linear between grid points,
and point samples would delay the output by half an interval. At another reference code the input axis
moves by refdac(code), and F holds its end values beyond the sweep. refdac8 stays in place because its
40 kΩ output follows the pad's edges through the pre-amp's input pair (design review, D6), so the step
response carries the reference's movement.

The StrongARM pulls outp - outn towards its threshold as its clock rises, which a transfer measured with
the clock low can't show. Where the anchor section holds each slice's outp - outn at its settled sampling
instants (`anchor.sampled`), the model rebuilds the same 0101 burst at the anchor's codes and takes the
kickback share k = median of (v_anchor - v_th) / (v_model - v_th) over the samples more than 10 mV from
the threshold in the model. Curves without these samples give k = 1. The compared eye and the budget's
sampler eye scale each slice's distance from its threshold at its sampling instants by k, and the lane
model's decisions leave it out.

## Sampling instants

Block curves give differences between codes only. The strobe's phase against the data comes from the
anchor run, the lane's deck on a 16-bit 0101 burst with the neighbours low, started 3 ns after every
node at zero. Its probe codes are the line's shortest delay, deskew code 32, each reference at the code
that puts its trip on vavg, and the trim at its trip.

| anchor field | meaning |
|---|---|
| clk, clkb | rising crossings of each clock after the burst's start |
| clk_phase, clkb_phase | circular mean of the crossings over the last 10 bits against the data, modulo a strobe period, their spread about it under 1 ps |
| duty_error | clkb_phase - clk_phase - UI, folded into one UI either way |
| first_cycle | the first 3 crossings of each clock after the strobe's first rising edge at the pad, less the settled grid |
| first_bit | the burst's first data bit at the source |
| gain_0101 | slice R's output swing over its input swing on the settled bits, for the record |

The anchor delay D_a runs from a data bit's start at the source to the clk crossing of the strobe edge
sent with it. Its whole strobe periods come from the burst's first clk edge moved onto the settled grid,
and its fraction from clk_phase. The two must agree within 2 ps, or the curves are refused. Bit k, which
starts at s_k = data_start + k UI at the source, is sampled at

```
slice R (k even):  t = s_k + D_a          + [sdl(n) - sdl(n_a)] + [deskew_clk(m)  - deskew_clk(m_a)]  + t_ap
slice F (k odd):   t = s_k + D_a + e_duty + [sdl(n) - sdl(n_a)] + [deskew_clkb(m) - deskew_clkb(m_a)] + t_ap
```

where n and m are the line and deskew codes, n_a and m_a the anchor's, t_ap the aperture and e_duty the
duty-cycle error. Curves are linear between codes, and a code off a curve is refused. Every bit of a burst
is sampled at these settled instants, and the first cycle's offsets enter the timing budget only.

The anchor check (`benches/anchor_check.py`, outside CI) runs the lane's 0101 deck, 48 bits long, 2 codes
either side of each edge that the logic's sweep found on the model, where slice R of bit 0 must decide
differently on the last 8 strobe cycles, and otherwise steps outward to where it flips. The anchor run's
own sampled outputs fall within the first 10 strobe cycles after the idle-low preamble, while the
sampler's input still wanders (see the failure note on the anchor check's short runs); how much of that
wander the model's rebuilt burst reproduces, and so how much the kickback share takes in, was not
measured.

## The lane behind the logic

`model.lane.LaneModel` answers the same calls as the logic bench's behavioural stand-in, so the bench's
driver, DRAM and controller run it unchanged. Bit 0 is the transistor lane's bit. Bits 1 to 7 share its
curves and carry draws from a generator seeded with 2027.

| quantity | bit 0 | bits 1 to 7 |
|---|---|---|
| input-referred offset of each slice | vfix - refdac(trip code) | Gaussian, 17 mV rms (two pairs of 12 mV) |
| data skew | 0 | uniform within ±15 ps |
| ck1 skew | uniform from 0 to 40 ps | the same |

A slice trips at the pad level L = refdac(code) + offset. With the inmux on vfix or vavg, a sample is 1
where the level plus noise lies above L. On dq it is the sign of

```
m = w(t + j) + n * g,   w = out(x) - v_th,   x = pad - L + F^-1(v_th)
```

where w is the pre-amp output less the threshold on a 2.5 ps grid, built from the summed pulses of the
lines that carry the bit's data, and x is moved so that the static decision falls on L. j is jitter of
2 ps rms, n is input-referred noise of 3 mV rms and g is the static curve's slope at F^-1(v_th). The
neighbours stay low by default, as in the transistor lane's 0101 runs, and with `aggressors="same"` they
carry the bit's own data, as every DQ line does in read training. For a source that repeats every two bits
the chance of a 1 is averaged over 32 quantiles of the jitter. Where every sample of a word lies 6 sigma
clear of its threshold, `certain` lets the driver repeat the word rather than draw it again. The draws come
from a fixed table of unit normals read at a seeded place, so a training repeats exactly.

The trim monitor gives (trim - trim.trip) * trim.step + n_t > 0, with n_t at 3 mV rms. The ring's divided
output holds each level for T(n)/2 = T0/2 + (T255 - T0)/2 * (q(n) - q(0)) / (q(255) - q(0)), where T0
and T255 are the measured periods and q(n) = 128 / (383 - n) is the line's normalised shape. The driver
applies every code as it stood a settling time earlier: 4 ns for refdac8, 16 ns for the delay line and
2 ns for the deskew and the trim. A read's stream holds 4 stale samples and then preamble samples ahead of
its first data bit, as many as the strobe delay at the held codes gives.

A case can override `path_ps` (drift of the strobe path after training), `strobe_present`,
`clock_pattern` and `gate_lead_ps` (from the gate's opening to the first toggling edge, 500 ps by default).
`added_offset=(bit, side, volts)` adds an input-referred offset to one slice. The logic bench adds 0.2 V to
slice R of bit 3, beyond refdac8's reach, and training must time out in the offset step with that step's
flag and bit 3's, the code resting at 0.

## Compared eye

The specification's model row holds the model's eye against the transistor lane's, so the compared eye is
built as the same quantity. The lane bench's read run gives the sequences and the window: the BL16 read
burst and the PRBS7 burst, each with its PRBS15 aggressors, and the part of the PRBS7 burst over which the
transistor eye is read. The model superposes every burst at the pad from 1 ns before the first, on a
0.5 ps grid, and passes the pad less refdac(code) through each slice's transfer. Each slice is read at its
own instants from the trained codes (duty-cycle error and aperture included), around its StrongARM's
threshold, with its kickback share and with no noise or jitter. The eye function is the transistor lane's
own: the height is the lowest 1 less the highest 0 at the instants, and the width the widest window around
them in which every bit stays on its side. The figure is the worse slice, the smaller height and the
smaller width each taken separately, and its error is 100 * (model - transistor) / transistor.

A peak-distortion eye sets every cursor at its worst at once, a 1e-12 figure adds Gaussian tails, and a
single centred clock ignores each slice's own instants. Any of them would differ from the transistor eye
with no modelling error at all (design review, B7), so the PDA eye and the 1e-12 margins are budget
figures and are printed apart.

## Peak-distortion analysis

The PDA takes each line's pulse every 0.5 ps from a bit's start at the source, over the two UI centred on
the victim's peak. Bits are unipolar, since a 0 sends nothing from the bench DRAM. At each phase, with c_0
the victim's cursor at that phase, c_i its other cursors and a_i every cursor of both aggressors, whose data is
independent of the victim's:

```
high = v_rest + c_0 + sum min(c_i, 0) + sum min(a_i, 0)
low  = v_rest +       sum max(c_i, 0) + sum max(a_i, 0)
```

The height is the largest high - low, and the eye's edges at a level are the widest span of phases in
which high lies above it and low below it. The ISI-alone eye drops the aggressor sums. The pad eye takes
the pulses as they are. The sampler eye filters each pulse through the slice's taps h_j and scales it by
the large-signal gain G, the static curve's rise between the pad's two settled levels over their
difference at the slice's reference, so the PDA takes the pre-amp as linear. The pre-amp gain at 4 GHz is
G times the magnitude of the taps' response at 4 GHz.

## Budgets

The budgets are taken at bit 0's trained codes, the offset codes as the offset step ended, and printed
beside the limits of the architecture's Budgets section. A slice's trip level is
L = refdac(reference code) + vfix - refdac(trip code), and its residual offset is
|refdac(offset code) - refdac(trip code)|.

| voltage line | model |
|---|---|
| eye at the pad after ISI alone, and after ISI and crosstalk | PDA pad eye |
| pre-amp gain at 4 GHz | the smaller slice |
| eye at the sampler inputs | PDA sampler eye times k, the worse slice |
| residual offset, input-referred | the worse slice |
| noise at 1e-12, peak to peak | 2 Q sigma_n |

Q is the Gaussian quantile at 1e-12 (about 7.03). The voltage margin is the worse slice's sampler eye
times k over G, less twice the residual offset and the noise.

For timing, each slice's PDA sampler eye is opened at L. The slice's instant t at the trained codes, moved
by whole UIs to the nearest eye, less that eye's middle is its centring error (late positive), and the
duty-cycle error is inside slice F's instant. Setup and hold are kept apart:

```
sigma = sqrt(sigma_j^2 + (sigma_n / slope)^2)
E     = sdl step + deskew step + aperture spread / 2 + drift
setup = (t - left)  - E - early - Q sigma
hold  = (right - t) - E - late  - Q sigma
timing margin = 2 * min(setup, hold of both slices) / UI
```

The slope is the victim's step where the pad crosses L. Each step is the largest of its curve next to the
held code, because a dithered code can sit a whole step off. The aperture spread (5 ps) and the drift after
a re-centre (6.5 ps a side) are the architecture's allowances, which no block run measures. These errors
of either sign count in full on both sides, while the first strobe cycle's offsets keep their sign (early
is the largest early offset, late the largest late one). Each slice's bathtub, the sum of the Gaussian
tails from left + E + early and from right - E - late, goes to `bathtub.json` for `plots/bathtub.py`.

Every 1e-12 figure is an estimate from Gaussian tails. It assumes 2 ps rms random jitter (sigma_j) and
3 mV rms input-referred noise (sigma_n), the noise turned into jitter through the pad's slope at the trip
level. ngspice's devices are silent in transient, so no run measures an error rate, and `budget.txt` ends
with this statement.

## Figures

Each bench makes the block runs, anchor run and training, because benches share no results. The
model bench also writes `budget.txt` and `bathtub.json`.

| model bench figure | meaning |
|---|---|
| training_failures | flags of the training other than a lone edge |
| lone_edge | 1 where the sweep found one edge and centred half a UI from it |
| training_cycles, training_us | length of the training in clk cycles and in µs |
| code_trim, code_sdl, code_deskew, code_ref_r, code_ref_f, slip | bit 0's trained codes and word slip |
| code_offset_r, code_offset_f | bit 0's codes as the offset step ended |
| pad_eye_pda_mv, pad_eye_isi_mv | PDA pad eye with crosstalk, and with ISI alone |
| sampler_eye_pda_mv, sampler_eye_width_pda_ps | PDA sampler eye's height times k and its width at L, the worse slice |
| preamp_gain_4ghz | pre-amp gain at 4 GHz, the smaller slice |
| residual_offset_mv, voltage_margin_mv | residual offset and voltage margin, input-referred |
| setup_margin_ps, hold_margin_ps | setup and hold margins at 1e-12, each the worse slice |
| timing_margin_ui | twice the smaller margin, in UI |
| centring_error_r_ps, centring_error_f_ps | each slice's instant less its eye's middle |
| random_jitter_rms_ps | sigma, the worse slice |
| kickback_r, kickback_f | kickback shares |
| cpu_min | CPU minutes of the bench |

The lane bench stops where the training failed in anything but a lone edge. Otherwise it prints the
training's codes and training_us, the figures of the transistor read run, and these:

| lane bench figure | meaning |
|---|---|
| model_eye_height_mv, model_eye_width_ui | compared eye, the worse slice |
| model_eye_height_err_pct, model_eye_width_err_pct | size of the error against the transistor eye, in per cent |
| model_eye_height_signed_pct, model_eye_width_signed_pct | the same with its sign, positive where the model is larger |
| model_kickback_r, model_kickback_f | kickback shares applied in the compared eye |
