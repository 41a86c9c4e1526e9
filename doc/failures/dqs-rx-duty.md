# dqs_rx duty-cycle error from its mirror stage

With two balanced inverters behind the mirror stage, the receiver's output was high for 120.5 ps and low for 129.5 ps of the 250 ps period at tt, a duty-cycle error of 4.5 ps with the trim at its trip code. The mirror stage's output rises more slowly than it falls, and the trim only cancels the static trip point, so no code corrects it. The buffer is now skewed the other way (three NMOS fins against two PMOS in the first inverter, six PMOS against four NMOS in the second), and the error at tt is under 0.5 ps.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
