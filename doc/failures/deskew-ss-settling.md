# Deskew sweep not settled at ss_105c

The first signoff run at ss_105c stopped on codes 56 to 61, whose clkb delay still moved by 0.5 ps between the second and third strobe periods after the operating point (175.5 ps, then 176.0 ps at code 56). At those codes the slow corner's bank nodes no longer finish their swing within half a strobe period, so the periodic state builds up over several edges, and more on the clkb edge (185 ps at code 61 against 167 ps for clk). The sweep now runs four periods and reads the last two. The clk-to-clkb difference at the top codes of ss_105c remains: the falling slice's strobe is late by up to 17 ps there, against about 3 ps at code 32.
