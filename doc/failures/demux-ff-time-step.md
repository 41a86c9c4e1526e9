# Demux bench stopped at ff_m20c

With the three-bank deskew as its clock source, the demux bench at ff_m20c stopped at 7.79 ns of its 12.5 ns run with "Timestep too small" on the branch of the strobe source, with gear and with trapezoidal integration alike. The last accepted time point lay one rounding unit past a corner of the data source (7.7885 ns), and the step that followed was below the minimum. The bench wrote its PWL times to 5 significant digits, which put every data corner on a 0.1 ps grid (1 ps past 10 ns), and after each strobe corner ngspice walks in exact 1 ps steps from 1.5 ps after it, so a data corner could fall on a step point and be passed by a rounding unit. The deskew delays set where the data corners fall, so the older deskew ran clean by chance. The data source is now written to 12 digits with corners only where the bit changes, and the strobe source to 12 digits as well, since 4 digits moved its corners by up to 5 ps past 10 ns.
