# First clk pulse of a burst lost in div4 at deskew code 63

Each deskew output rises on its chain's timed edge, which crosses the three banks on their weak pull-downs, and falls on the fast pull-ups. The code's delay therefore comes off the output's high time, and the chain's input is stretched to make up for it. With four gate delays of stretch in both chains, `make bursts CORNER=ss_105c` at line code 0 and deskew code 63 gave 11 clk edges a burst but only 2 ck1 rises.

A strobe-side deck showed the cause at ss_105c. It holds the lane's strobe drivers, lines, pads, strobe path and fan-out, and the bit's deskew, samplers, rlatch, div4 and demux4, driven by the lane's three BL16 read bursts. The first strobe pulse after the static low preamble is the shortest of the burst. It was high for 106 ps at the receiver pad against 121 ps later in the burst, and for 85 ps at the line's output against 103 to 113 ps. At code 63 the deskew took about 110 ps off that pulse and left a clk pulse 14 ps wide, while the later clk pulses were 44 to 56 ps wide. div4's clock buffer did not pass the 14 ps pulse (ckn fell for 6 ps and ckm did not move), so ckd rose 10 times a burst and the counter started one edge late. ck1 then rose on the 4th and 8th falling clk edges instead of the 3rd, 7th and 11th. At ss_m20c_rlo, tt and ff_m20c the first clk pulse at code 63 was 42, 63 and 78 ps wide, and every burst gave 3 ck1 rises. div4 alone at ss_105c, on a pulse train with 12 ps edges, drops a first pulse of 18 ps and passes one of 22 ps.

## Stretch

Eight gate delays of stretch in both chains widened the first clk pulse to 57 ps at ss_105c, but the clkb chain's stretch then outlasted the 85 ps first strobe pulse. Its stretched input stayed high through that pulse, and clkb lost the burst's first edge (10 rising edges against 11).

Six gate delays in the clk chain alone gave a first clk pulse of 38 ps at line code 0. With the line at code 255 the first strobe pulse that reaches the deskew is only 69 ps wide at ss_105c. Eight gate delays leave 36 ps of clk from it, and six would leave about 17 ps, which div4 drops. That figure is scaled from the line code 0 runs and was not simulated.

Eight inverters in the clk chain's stretch and four in the clkb chain's gave a first clk pulse of 57 ps at ss_105c and code 63, and 3 ck1 rises a burst at every corner at line code 0. With the line at code 255 and the deskew at code 0 at tt, though, the line's first strobe pulse was only 33 ps wide, shorter than the stretch. xa rose with it, fell when it ended, because da7 had not yet fallen, and rose again when da7 fell. clk then carried two pulses of 18 and 25 ps for that strobe pulse (12 clk rises in the burst), where four gate delays of stretch gave one pulse of 35 ps.

The clk chain's stretch now ends in a nor of da6 and da0, so da7 falls two gates after the strobe rises and a short pulse is stretched whole. The clkb chain keeps four inverters, because it must recover within the short first pulse that the clk chain stretches. At ss_105c and code 63 the first clk pulse is 64 ps wide and the later ones 85 to 98 ps, and every burst gives 3 ck1 rises, on the 3rd, 7th and 11th falling clk edges. At tt with the line at code 255 and the deskew at code 0 the 33 ps strobe pulse gives one clk pulse of 59 ps.

The longer stretch shortens the time that the clk chain's first bank has to recover while the strobe is low. In the deskew bench (strobe low for 127 ps) that bank starts its timed fall at code 63 and ss_105c from 0.656 V instead of 0.674 V, and code 63 is 3.5 ps shorter (169.9 ps against 173.3 ps). At ss_105c the range is 87.4 ps against 90.8 ps, the largest step 2.98 ps against 3.60 ps, and clkb stays within 2.22 ps of clk against 2.19 ps. With eight plain inverters code 63 was 2.4 ps shorter, and with six 0.7 ps.

The figures are from ngspice runs of the strobe-side deck, of div4 alone and of the deskew bench's sweep at the corners named, with trained trim codes and the lane's mismatch seed, in design folders that the project does not keep.
