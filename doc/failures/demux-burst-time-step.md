# Demux burst decks stopped at ff_m20c with longer steps

With the burst decks at 1 ps largest step, the pair of BL16 bursts took 92 CPU seconds at tt, which put the demux bench over its CPU time. At a 3 ps or 2 ps largest step, second-order gear stopped at ff_m20c with "Timestep too small" on the strobe input node, at 2.33 ns (3 ps, both the lone and the pair deck) and 1.34 ns (2 ps), about 15 ps before a rising strobe corner, with no source corner near either time. ss_105c and tt ran at 3 ps. Backward Euler (gear with maxord=1) at a 2 ps largest step runs at every corner. At tt it moved the smallest word margin by 0.6 ps (118.4 ps against 117.9 ps with gear at 1 ps) and the word energy by 0.8 %, and it took 43 CPU seconds for the pair deck. Trapezoidal integration at 2 ps also ran at ff_m20c, 0.6 ps from backward Euler in margin. The figures are from ngspice runs of the bench's decks in scratch folders, not kept in the project.

With the deskew's two split chains, backward Euler at 2 ps stopped at ff_m20c as well (2.319 ns, on the strobe source's inverter node, in the lone and the pair deck alike), and a CI run ended there. The bench now repeats a run that stops at 2 ps whole at 1 ps. Both ff_m20c decks then run at 1 ps and compare every bit without error, and the default bench takes 420 CPU seconds instead of 170 (`benches/demux.py` in a scratch folder on the commit that made this change).
