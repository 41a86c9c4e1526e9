# avg_tap enable switch biasing the average

The first avg_tap had its enable NMOS at the pad, in front of the RC. On 0101 at tt its output settled 3.3 mV (1.7 LSB) below the pad's mean. The switch's on-resistance rose with the pad level, so the RC charged through less conductance while the pad was high than it discharged while it was low. The switch now sits behind the first resistor, on a node that moves only a few millivolts, and the error is 0.1 mV at tt and 0.4 mV at ss_105c.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
