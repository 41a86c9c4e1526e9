# First decision after the operating point

A held-code run that read the sampler's first decision after its operating point found a trip level 6.5 mV (input-referred) away from the level found on the second and third decisions. The DC solution leaves the StrongARM's internal nodes and output latch in a state that the clocked circuit never reaches, so the first evaluation starts from the wrong conditions. Every short held run now clocks one lead-in edge and reads the decision after it, and the second and third decisions then agree within 0.2 mV. A word of the trim loop keeps all 8 edges, because seven steady samples outvote the first one.
