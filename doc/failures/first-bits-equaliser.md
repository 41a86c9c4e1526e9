# Equaliser in the pre-amp against the first bits' offset

The pre-amp was given a continuous-time linear equaliser, to move the first bits of a burst after the idle low onto the settled bits' eye centres. The tail is split into two PMOS sources of 8 fins, one a side, and the pair's sources are joined by 2.2 kΩ in parallel with 72 fF. The bias and the tail current are unchanged. The zero lies near 1 GHz and the pole near 1.5 GHz, so the pre-amp loses about 3.9 dB at low frequency and 0.4 dB at 4 GHz (small-signal, loaded by a StrongARM, at tt). The equaliser widens the eye at the samplers by 0.09 to 0.11 UI at every corner, but it does not bring the row `first_bits` within 3 ps at any corner, because most of the offset is not the victim's own tail.

## Choice of the zero and the peaking

The zero and the peaking were chosen on the receiver-pad waves of the lane's read run, filtered by one zero and two poles and measured with the lane's own first-bits measure against the same strobe instants. The best single pair over the four corners (zero 0.96 GHz, pole 1.46 GHz) gave 8.1 ps at worst, and two zero-pole pairs gave no better. More peaking moves bit 0 toward its centre at tt and ff_m20c and moves bit 1 away from its centre at the slow corners by about as much.

## Data-path figures

The data path was simulated alone: the bench DRAM drivers with their aggressors, the channel, the pads, odt40, avg_tap, inmux and both slices' refdac8 and pre-amp, each pre-amp loaded by its StrongARM. The strobe instants and the sampler's aperture and thresholds were taken from the lane run of the CI on 11acaf7 at the same corner, and the reference codes were set where each sampler trips with its input at vavg, as the VREF loop sets them. With the StrongARMs clocked, this bench gave today's tt figures within 0.02 ps of the lane run. With the clocks held low, it gave them within 0.25 ps at all four corners, and the table is from such runs.

| corner | bit 0 today | bit 1 today | bit 0 equalised | bit 1 equalised | gain on 0101 today | gain on 0101 equalised |
|---|---|---|---|---|---|---|
| tt | -9.7 ps | -0.8 ps | -9.0 ps | -3.4 ps | 1.99 | 1.87 |
| ss_105c | -5.8 ps | -5.0 ps | -5.0 ps | -7.0 ps | 1.38 | 1.33 |
| ss_m20c_rlo | -5.7 ps | -5.9 ps | -4.6 ps | -8.0 ps | 1.75 | 1.66 |
| ff_m20c | -9.7 ps | -0.5 ps | -9.5 ps | -3.3 ps | 2.48 | 2.21 |

The eye at the sampler inputs in these runs (without kickback, so larger than the lane's) widened from 0.72 to 0.81 UI at ss_105c and from 0.74 to 0.83 UI at tt, and the pre-amps drew the same current. With 3.3 kΩ and 50 fF (about 2 of peaking) bit 0 at tt moved only to -8.8 ps and bit 1 to -4.2 ps, and the gain on 0101 fell to 1.82.

## Where the offset comes from

The receiver-pad figure was split into its parts at tt and ss_105c. Channel-only runs of the read run's stimulus were made with the aggressors driven as in the lane and with them held low, and each pad wave was measured against the lane run's strobe instants and against a grid at the settled strobe phase.

| pad wave | bit 0, lane instants | bit 1, lane instants | bit 0, settled grid | bit 1, settled grid |
|---|---|---|---|---|
| tt, aggressors driven | -10.4 ps | -1.7 ps | -8.4 ps | -3.2 ps |
| tt, aggressors held low | -3.6 ps | 3.8 ps | -1.6 ps | 2.0 ps |
| ss_105c, aggressors driven | -6.1 ps | -5.8 ps | -8.6 ps | -3.0 ps |
| ss_105c, aggressors held low | 1.2 ps | -0.6 ps | -1.7 ps | 2.2 ps |

Three parts remain, and only the smallest of them belongs to the victim's own channel response:

1. The victim's own tail, which the equaliser can reach, is only about -1.7 ps for bit 0 and 2 ps for bit 1.
2. Far-end crosstalk accounts for about -7 ps for bit 0 and -5 ps for bit 1. Both aggressors also open with a 1 in both bursts, so all three lines rise together from the idle low. The coupled line is inhomogeneous (mutual L 0.12 against mutual C 0.08), so this even-mode step travels about 2 % slower than a lone edge by the mutual terms alone, about 5 ps over the 250 ps line, while the edges inside the PRBS stream meet every aggressor pattern. A receiver that sees only the victim cannot remove a delay of that kind.
3. The burst's first strobe edges are still off the settled grid. At clk the first edges arrive 1.8 to 3.8 ps late, and at clkb 1.7 to 4.6 ps early, across the four corners. The slice that samples bit 0 differs between corners (clkb at tt and ff_m20c, clk at the slow corners), which is why bit 0 carries the larger offset at tt and ff_m20c and bit 1 at the slow corners.

Against the settled grid, the pad figures of the CI's lane runs are close at all four corners (bit 0 between -7.1 and -8.3 ps, bit 1 between -1.4 and -2.1 ps). The row therefore stays open. It needs the strobe's first edges on the settled grid and a bound on the crosstalk of a burst's first edge, which is a channel and pattern question, not the receiver's.

## Lane runs

Every run read its bursts and the PRBS7 burst without error (burst_errors and prbs7_errors 0).

| corner | pre-amp | first_bits_shift_max_ps | first_bit0_shift_ps | first_bit1_shift_ps | eye_height_mv | eye_width_ui | energy_fj_per_bit | gain on 0101 |
|---|---|---|---|---|---|---|---|---|
| tt | today | 9.86 | -9.86 | -0.63 | 174.9 | 0.747 | 28.75 | 1.99 |
| tt | equalised | 9.15 | -9.15 | -3.22 | 202.0 | 0.832 | 28.55 | 1.87 |
| ss_105c | today | 5.97 | -5.97 | -4.80 | 117.2 | 0.709 | 23.83 | 1.38 |
| ss_105c | equalised | 6.71 | -5.31 | -6.71 | 146.1 | 0.823 | 23.81 | 1.33 |
| ss_m20c_rlo | today | 5.90 | -5.78 | -5.90 | 154.4 | 0.735 | 25.15 | 1.75 |
| ss_m20c_rlo | equalised | 7.91 | -4.70 | -7.91 | 177.9 | 0.830 | 25.01 | 1.66 |
| ff_m20c | today | 9.79 | -9.79 | -0.34 | 212.7 | 0.746 | 35.98 | 2.47 |
| ff_m20c | equalised | 9.60 | -9.60 | -2.99 | 213.5 | 0.833 | 35.94 | 2.32 |

The gain on 0101 is the training's timing run. The worst first-bits figure over the four corners fell from 9.86 to 9.60 ps, and the slow corners' figures rose by 0.7 and 2.0 ps. The equalised lane runs took 27.9, 25.8, 27.2 and 33.3 CPU minutes (tt, ss_105c, ss_m20c_rlo, ff_m20c), against 23.8, 22.9, 23.2 and 28.7 in the CI run, on a machine shared with other simulations.

The offset bench with the equaliser gave a residual of 2.00 mV at tt and 1.71 mV at ss_105c (8 mV allowed), with 32 seeds each.

The figures here are from `signoff sim` runs of the lane and offset benches on the tree of 11acaf7 with this pre-amp, from the lane runs of the CI on 11acaf7 for today's pre-amp, and from data-path and channel decks made for this study, which are not kept in the project.

The pre-amp stays as it was. The equaliser was meant for this row and did not move it, and a change of the data path's gain also needs the offset bench at the other two corners, the demux bench and the sampler's figures, which were not run with it. The wider eye is a lead for the data path once the first edges are settled.
