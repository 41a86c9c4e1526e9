# Deskew operating point at ff_m20c

At ff_m20c the operating point of codes 0 and 32 failed through gmin stepping, true gmin stepping and source stepping, and the run stopped. Those codes leave bank plates that only a cold device's leakage ties to anything. The decks now set rshunt to 1 Gohm, which changes no delay (its time constant on a plate is 0.1 ms), and they go straight to source stepping (noopiter, gminsteps=0), because gmin stepping failed there and at tt as well, after taking 2900 of the 2970 Newton iterations of each operating point.
