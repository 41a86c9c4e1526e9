# sdl stages that do not settle at code 255

At code 255 at ss_105c each starved stage ramps for about 120 ps from one rail to within 15 mV of the other, which is nearly the whole 125 ps half period. In the lane's strobe-only deck, where the pulses from the receiver are shorter than half a period, a node gets only to 0.58 to 0.60 V on its rising side and to 30 to 57 mV on its falling side before the next edge starts. Each edge then starts from where the pulse before it left the node, and the line widens the difference between high and low time from stage to stage. In the duty deck at code 255 the error grows from 0.0 ps at the gate output to -5.6 ps at s14 and is -3.2 ps at the line's output (-16.2 ps with the earlier buffer and gate), against under 1.5 ps at code 128. The pulse that opens a burst is lost in this way at code 255 (see the note on the first strobe pulses lost at the end codes).

The ramp slows well before the rail. At s4, the starve PMOS has only 0.12 V across it once the output passes 0.52 V, and from there the slope falls from 11 mV/ps at mid-swing to 1.5 mV/ps near the rail. Two fixes were tried in the line itself.

- Starve devices as two-device stacks of two fins, to raise their output resistance. In the duty deck at code 255, with 0.6 ps of error at the gate output, s14 carried -9.1 ps against -7.7 ps with single devices, and the nodes stopped at the same levels, because a stack needs as much headroom as one device.
- A pull-up and a pull-down per stage (rvt, one fin, in series), each gated by the stage's input and the next stage's output, to finish the swing once the next stage has switched. At code 255 the line stopped propagating at s4 (0 to 0.31 V), because the finisher holds the node against the starve current while the slow input passes through the range where both are on.

A stage that settles within a half period at code 255 needs more current for its capacitance, and with the bias DAC's 3:1 span the same range then needs roughly a third more stages. At the fixed delay of each stage that would add roughly 40 ps at code 0 at ss_105c.

The figures here are from ngspice runs of the delay bench's duty deck and stepped-code deck with the line's nodes saved, at ss_105c, in design folders that the project does not keep.
