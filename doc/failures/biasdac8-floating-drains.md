# biasdac8 unit drains left floating

The first biasdac8 switched each binary group of PMOS units onto vbn through a series NMOS and left it open while its bit was low. Every transient then stopped within a few femtoseconds of its start with "Timestep too small", while the same deck with every bit high ran. An open switch leaves the unit's drain on a few tenths of a femtofarad with only leakage to hold it, and the kit's model did not converge there. Each unit is now steered, to vbn while its bit is high and to a dump node while it is low, so no drain floats.
