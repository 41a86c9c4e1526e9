# First decision after the operating point

A held-code run that read the sampler's first decision after its operating point found a trip level 6.5 mV (input-referred) away from the level found on the second and third decisions. The DC solution leaves the StrongARM's internal nodes and output latch in a state that the clocked circuit never reaches, so the first evaluation starts from the wrong conditions. Every short held run now clocks one lead-in edge and reads the decision after it, and the second and third decisions then agree within 0.2 mV. At ss_105c and ff_m20c the decision after the lead-in still moves by 0.3 to 0.4 mV with the lead-in's own outcome, which is described under CPU time of the offset bench.

A word of the trim loop has no lead-in, because its steady samples outvote the first one. Its run stops once the vote of 8 samples is settled, so a word above the trip code runs 4 samples (0000) and a word below runs 5 or 6. At tt the first sample of a word below the trip was 0 within about 6 codes of the trip and 1 further away, and at ss_105c it was 1 on every word below the trip. A code that sits on the trip can give alternating samples (01010101), and its word is then run again with all 8 samples (these figures are from one bench run of all 32 seeds at each corner).
