# sdl output stage under the lane fan-out at ss_105c

At ss_105c the lane timing run found no clk edges in the settled 0101, because the sdl output swung only from 0 to 0.53 V and its high pulse, 65 ps wide at half supply after the first edges, grew only slowly towards the 123 ps of the gate output. A reduced copy of the deck (the strobe path, the fan-out wire and loads, and the bit's deskew) reproduced this with the line's internal nodes saved. The last starved stage (s32) and the buffer input (b1) swung rail to rail with high pulses within 4 ps of the gate output's, and vbp and vbn moved by under 2 mV. The sdl output, however, rose at only 5.6 mV/ps and fell at 6.6 mV/ps, so the 6-fin output stage could not slew the lane's fan-out (two 10 fF wire segments and eight deskew inputs) within a half period. The delay bench missed this because its load of eight 0.5 fF inputs and 5 fF of wire is less than half as heavy. In the same reduced deck, the original line driving that lighter load reached the rail. Under the lane load it still swung only 0.03 to 0.53 V at code 192, whereas a 12-fin output stage, and an 18-fin one behind a 3-fin b1, reached 0.645 and 0.664 V and clocked the deskew. The fix is an output stage (Nbp2, Nbn2) of 12 fins instead of 6, with b1 left at 2 fins, and with only that change the full ss_105c lane deck gives a strobe of 0 to 0.648 V, clk edges every 250 ps from 7.02 ns, and a code 64 delay in the delay bench deck that drops from 783.4 to 777.4 ps rising and from 780.6 to 778.6 ps falling.
