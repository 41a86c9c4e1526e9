# Deskew plates floating with a large swing

The first bottom-plate bank switched every bit's plate to vss with one NMOS. While a large bit was off, its plate followed the bank node through the capacitor with up to 0.58 V of swing, dipped below vss and was pulled back by the switch, so the off bits loaded the node by an amount that built up over several strobe periods: at ss_105c the clkb delay of code 48 still moved by 0.6 ps between the fourth and fifth edges. The three large bits now connect their capacitor's top plate through a pass gate, so an off plate keeps still, and only the three small bits, whose plates swing under 0.35 V, keep the bottom-plate switch.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
