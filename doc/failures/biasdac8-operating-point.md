# biasdac8 operating point lost at ff_m20c

At ff_m20c the operating point of the delay-line runs failed at some codes (gmin and source stepping both failed, with a singular matrix at vbn), and which codes failed changed with nothing more than the order of the deck's lines. The reference is a loop with a zero-current state beside its working point, and from the default all-zero guess the solver did not find its way out. A 2 Mohm start-up resistor into the loop's high-impedance node replaced the leakage device that had been meant to do this, and every deck that holds a biasdac8 now gives ngspice a `.nodeset` near the working point (pg, x and g of the reference, vbn and vbp). The runs still check the solution through the measured delays.
