# sdl stages that do not settle at code 255

At code 255 at ss_105c each starved stage ramps for about 120 ps from one rail to within 15 mV of the other, which is nearly the whole 125 ps half period. In the lane's strobe-only deck, where the pulses from the receiver are shorter than half a period, a node gets only to 0.58 to 0.60 V on its rising side and to 30 to 57 mV on its falling side before the next edge starts. Each edge then starts from where the pulse before it left the node, and the line widens the difference between high and low time from stage to stage. In the duty deck at code 255 the error grows from 0.0 ps at the gate output to -5.6 ps at s14 and is -3.2 ps at the line's output (-16.2 ps with the earlier buffer and gate), against under 1.5 ps at code 128. The pulse that opens a burst is lost in this way at code 255 (see the note on the first strobe pulses lost at the end codes).

The ramp slows well before the rail. At s4, the starve PMOS has only 0.12 V across it once the output passes 0.52 V, and from there the slope falls from 11 mV/ps at mid-swing to 1.5 mV/ps near the rail. Two fixes were tried in the line itself.

- Starve devices as two-device stacks of two fins, to raise their output resistance. In the duty deck at code 255, with 0.6 ps of error at the gate output, s14 carried -9.1 ps against -7.7 ps with single devices, and the nodes stopped at the same levels, because a stack needs as much headroom as one device.
- A pull-up and a pull-down per stage (rvt, one fin, in series), each gated by the stage's input and the next stage's output, to finish the swing once the next stage has switched. At code 255 the line stopped propagating at s4 (0 to 0.31 V), because the finisher holds the node against the starve current while the slow input passes through the range where both are on.

A stage that settles within a half period at code 255 needs more current for its capacitance, and with the bias DAC's 3:1 span the same range then needs roughly a third more stages. At the fixed delay of each stage that would add roughly 40 ps at code 0 at ss_105c.

The figures above are from ngspice runs of the delay bench's duty deck and stepped-code deck with the line's nodes saved, at ss_105c, in design folders that the project does not keep.

## Driven from dqs_rx and the gate

The delay bench takes the line's own duty-cycle error (the project's 3 ps row) from its stepped-code runs, where an inverter pair drives the line at exactly 50 % duty. At code 255 at ss_105c, with that drive, the line adds 1.7 ps to the high time. With an input high time 3 ps short it takes 7.6 ps off the high time, and with 6 ps short it takes 17.8 ps off: the line enlarges the duty-cycle error of its input near its slowest code.

In the strobe path the line's input is dqs_gate behind dqs_rx, and these two shorten the high time by 1.6 ps at ss_105c and 2.2 ps at tt. Driven that way, with the strobe from the 40 ohm bench DRAM driver (30 ps edges) through the strobe lines and pads, dqs_rx at its own trim code with no mismatch (35 at ss_105c, 37 at tt), the gate held open, a 14-cycle burst read on its settled edges, and the line loaded by the strobe fan-out and the bit's deskew input, the line's own error, half the change of high time from the gate output to the far end of the fan-out, is:

| corner | code 0 | code 128 | code 212 | code 255 |
|---|---|---|---|---|
| ss_105c | 0.11 ps | 0.36 ps | 1.10 ps | 6.04 ps |
| tt | 0.34 ps | 0.00 ps | not measured | 1.52 ps |

At code 255 at ss_105c this misses the 3 ps row, while the delay bench gives 0.86 ps there as the worst of 256 codes (its CI run on 43a2e4e, which the README's Results names). The falling edges' delay also stops growing near code 255, and from code 254 to 255 at ss_105c it steps back by 0.28 ps, so slice F's instant moves against slice R's at the slow end. The trained codes of the four corners (at most 199 in the runs that the README's Results names) are not affected.

At code 255 in the same strobe path, with dqs_rx at trim code 32, a 0.5 ns static preamble and a 7-cycle strobe burst, the line loses 1 of 7 edges at tt and 2 of 7 at ss_105c, and none at ss_m20c_rlo or ff_m20c. At the crossed corner ff_m20c_rchi (FF, 0.735 V, -20 °C, R and C +15 %), driven from the pads through dqs_rx and the gate, no edge of a 7-cycle burst leaves the line at codes 248 and 255, and 2 of 7 are lost at code 224; the 722 ps that the delay bench read at code 255 there (`make crossed` on the cells of 9b9fde2) is with its 50 % input.

These share the cause above, and no cure beyond the two tried above was attempted for them; a line whose stages settle within a half period would remove it. The figures in this section are from ngspice runs, on transistors, of the strobe path alone with the cells as built (the netlists under cells/ unchanged since cc8ac88), in design folders that the project does not keep.
