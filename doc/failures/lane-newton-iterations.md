# Lane Newton iterations

The first whole-lane transient took 10 CPU minutes for 5 ns, about 25 Newton iterations per time point with the default abstol of 1 pA, even while the circuit sat still. Relaxing abstol to 0.1 nA brought it to two iterations per point with no visible change in the waveforms, so the lane decks set `.option abstol=1e-10`. A time step capped at 10 ps let ngspice take steps of over 100 ps and lose the strobe, so the cap stays at 2 ps.
