# dqs_rx duty-cycle error from its mirror stage

With two balanced inverters behind the mirror stage, the receiver's output was high for 120.5 ps and low for 129.5 ps of the 250 ps period at tt, a duty-cycle error of 4.5 ps with the trim at its trip code. The mirror stage's output rises more slowly than it falls, and the trim only cancels the static trip point, so no code corrects it. The buffer is now skewed the other way (three NMOS fins against two PMOS in the first inverter, six PMOS against five NMOS in the second).

The second inverter first had four NMOS fins. With the gm-tracking trim in place, that left the output's falling edge 1.8 ps late at ss_m20c_rlo and a duty-cycle error of 1.84 ps there after trim, against 0.41 ps at ff_m20c. With the fifth fin, and with the trim switches on the mirror output halved to lighten that node, the errors at the four corners are between 0.2 and 1.0 ps.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
