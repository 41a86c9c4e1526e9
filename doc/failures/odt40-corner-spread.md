# odt40 outside 40 ohm +-15 % at the passive corners

The termination measures 39.9 ohm at tt but 46.5 ohm at ss_105c and 33.7 ohm at ff_m20c, 16.2 % high and 15.8 % low. The resistor alone moves with rscale by exactly +-15 %, and the enable switch moves the same way as the resistor at both extremes (slow and hot with rscale 1.15, fast and cold with rscale 0.85), so no split of the 40 ohm between resistor and switch can stay inside the window. The switch was made large (2000 fins, 2.7 ohm at tt) so that the excess is about 1 %. Meeting the window would need a trimmed termination, which the cell's ports do not carry.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
