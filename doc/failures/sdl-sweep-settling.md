# Settling of the bias between stepped codes

The delay curve is measured in long transients in which the bias DAC's code steps up by one every few strobe periods. Two kinds of step did not settle within the 60 ps allowed before the next edge enters the line.

A step from code 0 straight to code 255 left the line 250 ps slower than the same code reached by single steps, and the delay stayed there for the 3 ns of the run. The codes at both ends are therefore measured in their own runs from the operating point, and so are the codes of the supply sensitivity runs.

A carry through six or seven bits (191 to 192, 223 to 224, 239 to 240) moved the delay by 5 to 7 ps for one code and back, because every switch that turns over kicks vbn and dump through its gate capacitance. Near code 255, where the bias current and so the conductance at vbn are smallest, carries through two or three bits (245 to 246, 251 to 252) did the same by 2 to 5 ps. A code change waits before its edges are used, by the number of bits it toggles:

| Bits toggled | Wait |
|---|---|
| 1 | 60 ps |
| 2 | 250 ps |
| 3 or 4 | 500 ps |
| 5 or more | 1 ns |

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
