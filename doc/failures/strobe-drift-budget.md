# Strobe path drift above its budget line

The timing budget allows 6.5 ps a side for the strobe path's drift between re-centres: 10 mV of supply at 0.3 ps/mV and 20 °C at up to 0.17 ps/°C. The drift run (`make drift`) holds the trained codes and moves the strobe-only deck (receiver pads, strobe path, fan-out and the bit's deskew with its loads) 10 and 35 mV down in supply and to -20 and 105 °C. It takes the settled pad-to-clk and pad-to-clkb delays of a BL16 burst. The 20 °C term is the change over the whole temperature step, scaled linearly.

With the codes of the CI run on 7a36e1c held fixed, the budget line was missed on both slices at tt, ss_105c and ss_m20c_rlo and met at ff_m20c:

| corner | 10 mV, clk / clkb | 20 °C, clk / clkb | sum, clk / clkb |
|---|---|---|---|
| tt | 2.78 / 3.12 ps | 5.18 / 4.94 ps (from -20 °C) | 7.96 / 8.06 ps |
| ss_105c | 4.81 / 5.61 ps | 3.00 / 2.71 ps | 7.81 / 8.32 ps |
| ss_m20c_rlo | 8.90 / 9.24 ps | 2.01 / 2.93 ps | 10.91 / 12.17 ps |
| ff_m20c | 0.92 / 1.30 ps | 2.59 / 2.17 ps | 3.51 / 3.47 ps |

The supply term is the larger cause at the slow corners, where the path moves 0.48 ps/mV (ss_105c) and 0.89 ps/mV (ss_m20c_rlo) against 0.3. At tt the temperature term misses on its own side. The path is 11.7 ps faster at -20 °C than at 25 °C but only 8.3 ps slower at 105 °C, so the cold side moves 0.26 ps/°C against the budget's 0.17. The linear scaling over the whole step can hide a steeper stretch inside it, so the cold figure at tt is the one that sets the re-centre interval there.

The supply term is held by the delay bench's supply sensitivity row (0.3 ps/mV at codes 0, 128 and 255), which stands open: biasdac8's current already falls faster than the supply (see the note on its supply coefficient). No temperature compensation exists yet. Neither is fixed here, and the drift run records the figures, with the trained codes in the README's drift table.

The figures are from `bogrel.drift.run_case` at each corner, with the trim, reference DAC, line and deskew codes of the CI run on 7a36e1c (36, 56/49, 185, 32 at tt; 34, 58/52, 200, 32 at ss_105c; 34, 52/44, 254, 33 at ss_m20c_rlo; 37, 54/45, 247, 34 at ff_m20c), on the cells of the working tree after commit 8626212.
