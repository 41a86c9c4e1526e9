# Strobe swing at ss_105c

At ss_105c the lane's timing run found no clk edges in the settled 0101, and training stopped. A probe of the strobe path at the default line code (128) showed the gated strobe at full swing but the delay line's output reaching only about 0.45 to 0.55 V, so the deskew buffer passed almost none of its edges. The line drives the lane's fan-out model (two wire sections of 10 fF and 24 ohm, seven deskew input stages and the bit's own deskew), about four times the 5 fF of wire that the delay bench loads it with. This is open: the line's last stage, or a buffer after it, must drive the fan-out at the slow corner, and the delay bench should carry the same load as the lane.
