# Delay-line decks with a whole deskew cell at the far end

The delay-line decks first loaded the line with the lane's strobe fan-out and a whole deskew cell at its far end. At ff_m20c and ss_m20c_rlo the operating point of a 14-stage line then failed through gmin stepping, true gmin stepping and source stepping. It failed with the deskew at mid code (whose small-bit plates have no dc path) and at its top code, with and without a 1 Gohm rshunt and noopiter, and with the gear method, while the same decks without the deskew converged at every corner. The line sees only the deskew's input inverter, so the decks now end the fan-out in that inverter loaded by its first bank at mid code, as the fan-out's seven other loads are.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
