# Deskew chains and the strobe's duty cycle

The deskew now makes clk and clkb in two equal chains of three banks, each fed from its own leg of an input split, so that both rising outputs cross every bank on a pull-down. The first versions of this cell kept the single-chain bank drivers (one-fin slvt pull-up, one-fin lvt pull-down). Their clkb ran early by a margin that grew with the code at ss_105c, and the cause was not the chains' transistors but the time each bank node had to recover before its next timed edge.

## Output stages

With a sharpening inverter and two output stages after the last bank, as in the single chain, code 32 took 136.8 ps at ss_105c against 132.7 ps for the single chain. With one driver straight off the last bank it took 128.9 ps, and the cell keeps that. Drivers of 4 fins on clk and 2 fins on clkb load the two last bank nodes differently, and a 5-fin clk driver against a 2-fin clkb driver gave clkb minus clk from -1.7 ps at code 0 to +1.4 ps at code 63. Both chains now end in the same 4-fin driver, and clkb carries a dummy inverter input for the loads that only clk drives. With a 3-fin dummy, and the bank capacitors at 0.85 of their single-chain values, clkb was still 3.5 ps early at ss_105c and 0.9 ps early at ff_m20c, most likely from the input split's pass gate and inverter, and a 6-fin dummy brings both under 2.3 ps.

The weak cross-coupled pair between clk and clkb was kept at first. In the split cell clk and clkb do not switch at the same instant (clk falls with the strobe's falling edge, through the chain's pull-ups), so the pair only slows the timed edges. Without it clkb minus clk at ss_105c was unchanged and code 32 was 4.4 ps shorter, so it was removed.

## Recovery and duty cycle

With equal drivers and loads, clkb minus clk at ss_105c still ran from -2.4 ps at code 0 to -10.0 ps at code 63. At code 63 the bank nodes there peaked at 0.56 to 0.62 V of 0.665 V, so each timed fall started from a level set by the time the node had to recover. The clk chain recovers while the strobe is low and the clkb chain while it is high. The bench's strobe at the deskew input is high for 123.3 ps of 250 ps, and the split's pass gate shortens its copy by another 3 ps, so the clk chain's input was low for 129.9 ps and the clkb chain's for 122.0 ps. The clkb chain's three banks were then 2.6, 2.3 and 4.7 ps faster than the clk chain's.

Three-fin pull-ups alone brought the nodes back to vdd but shortened every bank's low pulse by the difference between its slow fall and its fast rise. At code 63 the last bank node then fell only to 0.31 V and clk had no edge.

The fix stretches each chain's input into a pulse that rises on the timed strobe edge and falls four gate delays after the opposite edge. Every bank then has time for its slow fall, the three-fin pull-ups bring it back to vdd before the next one, and the delay no longer depends on the strobe's duty cycle. With this, clkb minus clk at ss_105c stayed within 0.7 ps of a fixed offset over all 64 codes, and a code change settled within 0.02 ps by the second strobe period, against 1.7 ps before. A four-gate stretch is needed, because a two-gate stretch left code 63 without an edge at ss_105c. The stretch adds a gate to each chain, so the bank capacitors were cut to 0.9 of their single-chain values and the bank restoring inverters got slvt pull-ups, which bring code 32 back under the single chain's delay.

## Bit weights

With every capacitor at 0.9 of its single-chain value, the full sweep at ss_m20c_rlo stepped back by 1.20 ps from code 15 to 16 and by 0.94 ps from 31 to 32, against half its mean step of 0.67 ps, while the same steps at ff_m20c were +0.44 and +0.29 ps. The step into code 48, which switches the same bits as the step into code 16, was +2.57 ps at ss_105c against -0.65 ps into code 16, because the delay per fF grows with the bank's total capacitance there. Raising bit 4 alone would have pushed the step into code 48 past 4 ps at ss_105c, and raising bit 5 with it would have added about 0.9 ps to code 32 at ff_m20c, which was only 1 ps below the single chain's 66.2 ps. The four small bits were lowered to 0.94 of their share instead, which moves both backward steps forward without touching code 32.

These figures are from ngspice runs of design decks made for this block with the bench's loads at the corners named, which are not kept in the project.
