# Deskew banks on alternating polarities

The deskew's three banks sit on nodes of one polarity, so clk's rising edge crosses every bank on a pull-down and clkb's rising edge on a pull-up. Banks on alternating polarities were tried to make the two edges cross the same mix of pull-ups and pull-downs at every code, with each bank driver taking its input straight from the bank before it. None of the variants below kept clkb within 3 ps of clk at every corner while meeting the 40 ps range row, and the cell keeps its three banks.

## Two banks

Two banks of about 2.3 fF each behind one-fin drivers (slvt pull-up, lvt pull-down) brought code 32 to 72.6 ps at tt. At ss_105c the second bank node no longer finished its swing within half a strobe period (it peaked at 0.632 V of 0.665 V at code 32), so the first strobe period after a code change was 3 ps slower than the next, and at code 63 successive periods differed by 27 ps. Each bank added only about 25 ps at ss_105c at code 32, and the range there is about twice the range at ff_m20c, so two banks can't carry 45 ps at ff_m20c.

## Sharpening stage after the last bank

The stage after the last bank sees the bank's slow edge, so its switching threshold adds a delay that grows with the code, with opposite signs for the two strobe edges. It must therefore have the same pull-up to pull-down ratio as the bank drivers. With a two-fin lvt inverter there, clkb minus clk at tt rose from +2.1 ps at code 0 to +9.0 ps at code 63. With an slvt pull-up and lvt pull-down like the drivers, it rose from +0.2 ps to +1.7 ps.

## Four banks in two pairs

Four banks, each bit's capacitor placed on both nodes of one pair, give each node about a quarter of the range. At ss_105c code 63 then settles by the second period after a code change (within 0.3 ps), though code 32 still moves by 1.7 ps in the first. The threshold effect above does not cancel exactly, most likely because the first node is driven by a sharp edge and the later ones by bank edges, and it depends on the driver ratio and on how the bits are placed.

| drivers (pull-up : pull-down fins) | code 32 at ss_105c | clkb minus clk at ss_105c | clkb minus clk at ff_m20c | range at ff_m20c |
|---|---|---|---|---|
| 1 : 1, msb on the first pair | 111.4 ps | +0.7 to +3.9 ps | 0.0 to +0.6 ps | 42.7 ps |
| 1 : 1, msb on the second pair | 113.6 ps | +0.7 to +4.1 ps | -0.3 to +0.1 ps | 43.6 ps |
| 1 : 2 | 97.3 ps | +5.5 to +19.6 ps | +2.4 to +4.6 ps | 39.3 ps |
| 4 : 3 | 88.8 ps | -1.9 to -4.3 ps | -1.7 to -2.2 ps | 39.5 ps |

The strong drivers cut the insertion delay, but each bit's share of the clkb error then depends on its pass gate as well. A 1.7 fF bit behind a two-fin pass gate alone moved clkb minus clk by -1.9 ps at ss_105c, most likely because the gate's pull-up and pull-down halves charge the plate at different rates. The range at ss_105c needed for 45 ps at ff_m20c (about 110 ps) also left code 63 without a clkb edge at ss_105c with 5 : 4 drivers on the first pair and 3 : 3 on the second. A four-bank cell needs pass gates whose time constant is small against the node's at every corner, and bit weights fitted over the full sweep at every corner, before it can replace the present cell.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, with the bench's loads, which are not kept in the project.
