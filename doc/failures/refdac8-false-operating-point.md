# refdac8 operating point settling on a false solution

A 256-code sweep of the first refdac8 by `op` and `alter` at tt gave code 77 as 205 LSB. At that code the bit-7 inverter on vdd sat at 0.05 V with its input at 0 V, so leg 7 was at VDDQ: after gmin stepping ngspice had accepted a point that is no solution of the circuit. A tighter `reltol=1e-5` cleared it at tt, but the same sweep then lost codes at ss_m20c_rlo and ff_m20c to failed gmin stepping. The bit inverters had one fin each and drove the 21 fins of a leg inverter. With two fins a side every code came out right at all four corners at the default tolerances. A deck that reads the DAC from operating points should still check each leg against its rail, as the cell test does, or step the codes in a transient.
