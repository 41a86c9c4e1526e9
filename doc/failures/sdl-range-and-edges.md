# sdl range traded against its edge rate

A line of 20 stages with a base current of 160 units gave 185 ps of range at ss_105c but 163 ps at ff_m20c, with a largest step of 1.9 ps. About a third of its delay at code 0 did not scale with the bias current, so the range was short of 2 UI though the step had room. Lowering the bias current by half to use that room made each stage about 40 ps slow at code 0, and the first strobe pulse came out of the line 52 ps wide instead of 125 ps, because a stage's output no longer reached the rail within a half period. The line now has 32 stages, a base of 192 units and a reference resistor of 95 kohm, so each stage is under 30 ps at code 0 and the range is 265 ps at ff_m20c with a 2.6 ps first step at ss_105c.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
