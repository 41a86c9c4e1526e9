# dqs_rx input pair in triode

The first dqs_rx had a four-fin PMOS pair on two-fin NMOS mirror loads at about 40 uA. The mirror diode sat at 0.45 V and the tail node at 0.58 V, so the pair and the tail current source were both in triode, the first stage had a gain under 1, and the trim moved the trip by 4.3 mV a code. The pair and the loads now have eight fins each, the mirror sits at 0.33 V, the pair and tail are saturated, and the trim step is about 2 mV.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
