# Strobe path drift above its budget line

The timing budget allows 6.5 ps a side for the strobe path's drift between re-centres: 10 mV of supply at 0.3 ps/mV and 20 °C at up to 0.17 ps/°C. The drift run (`make drift`) trains the lane at each corner, holds its codes, and moves the strobe-only deck (receiver pads, strobe path, fan-out and the bit's deskew with its loads) 10 and 35 mV down in supply and to -20 and 105 °C. It takes the settled pad-to-clk and pad-to-clkb delays of a BL16 burst. The 20 °C term is the change over the whole temperature step, scaled linearly.

The budget line was missed on both slices at tt, ss_105c and ss_m20c_rlo and met at ff_m20c:

| corner | 10 mV, clk / clkb | 20 °C, clk / clkb | sum, clk / clkb |
|---|---|---|---|
| tt | 2.78 / 3.17 ps | 5.32 / 5.03 ps (from -20 °C) | 8.10 / 8.20 ps |
| ss_105c | 4.78 / 5.58 ps | 3.01 / 2.84 ps (from -20 °C) | 7.80 / 8.42 ps |
| ss_m20c_rlo | 8.84 / 9.24 ps | 2.10 / 2.98 ps (from 105 °C) | 10.94 / 12.22 ps |
| ff_m20c | 0.88 / 1.21 ps | 2.45 / 2.20 ps (from 105 °C) | 3.34 / 3.41 ps |

At the slow corners the supply term causes most of the miss. The path moves 0.48 ps/mV at ss_105c and 0.88 ps/mV at ss_m20c_rlo, against 0.3. At tt the temperature term is the larger one. The path is 12.0 ps faster at -20 °C than at 25 °C but only 9.0 ps slower at 105 °C, so the cold side moves 0.27 ps/°C against the budget's 0.17. Because the linear scaling over a whole step can hide a steeper stretch inside it, the re-centre interval must be set from the steepest side.

The supply term is held by the delay bench's supply sensitivity row (0.3 ps/mV at codes 0, 128 and 255), which stands open: biasdac8's current already falls faster than the supply (see the note on its supply coefficient). Nothing compensates the temperature term yet. Neither is fixed here, and the drift run records the figures.

The figures are from `make drift` on the tree of commit c299cf7, with the codes that its own training found (trim, reference DACs, line and deskew: 39, 56/49, 182, 34 at tt; 37, 58/52, 198, 32 at ss_105c; 37, 51/43, 254, 32 at ss_m20c_rlo; 41, 53/44, 249, 30 at ff_m20c). Runs of the same decks with the codes of the CI run on 7a36e1c held fixed gave sums within 0.2 ps of these.
