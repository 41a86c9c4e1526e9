# Ideal code sources stopped the delay-line runs

With the biasdac8 bits driven straight from DC sources, some codes stopped at the first femtoseconds of their transient with "Timestep too small", naming the branch of a bit source. The sources connect directly to the gates of up to 128 switch fins, and the solver failed at the first step on that stiff branch. The bench now drives every code bit through 1 kohm, like a logic output, and reruns any code whose data file is short, alone in a fresh deck, once.
