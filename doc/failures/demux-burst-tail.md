# Burst tail left inside demux4

The first demux4 split each slice's stream 1:2 on the rising edges of ck2 and ck2b, then 2:4 on both edges of ck1, and moved the 4-bit word on the falling edge of ck1, with div4 a ripple divider of clk. A sample needed up to three ck1 edges after its decision to reach the word. A BL16 read burst gives the strobe 11 cycles (2 preamble, 8 data, 1 postamble), so ck1 rose only 3 times, and only one word a slice was complete when the strobe stopped. About 14 of the 16 bits stayed in the 1:2 and 2:4 flops and left with the next burst's preamble. This count is from the gate-level structure of the two cells and needs no simulation.

demux4 is now a four-stage shift register on a buffered copy of clk (ckd from div4), and div4 is a 2-bit counter on ckd rising, cleared to 00 by rst, with ck1 made on ckd falling from the counter. A sample reaches q3 one strobe rising edge after its decision, and ck1 rises on the 3rd, 7th, 11th and every 4th falling edge after the clear. A burst of 4k - 1 strobe cycles therefore puts its last data sample in its k-th word, which ck1 takes on the burst's own last falling edge. The demux bench checks it with a lone BL16 burst and with two BL16 bursts and 4 ns of idle between them, every sample compared at a fixed word and place, at ff_m20c with 200 mV and at ss_105c with 25 mV at the samplers.
