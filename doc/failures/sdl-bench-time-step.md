# Delay-line runs with a 4 ps maximum time step

To save CPU time the sdl runs first used a 2 ps print step with a 4 ps maximum time step, which at ss_105c moved the delays by under 1 ps and the steps between codes by 0.03 ps against a 1 ps step. At ff_m20c three of seven codes stopped mid-run with "Timestep too small", and the codes rerun with a 2 ps step came out 1.1 to 1.5 ps away from their neighbours run at 4 ps, which showed up as false steps in the curve. Every code now runs with a 2 ps maximum step, and a code that fails is rerun alone at 1 ps.
