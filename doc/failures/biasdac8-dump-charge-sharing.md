# biasdac8 code change pulled vbn to ground

With the idle units dumped straight into vss, turning bits 0 and 7 on at tt dropped vbn from 0.33 V to about 0 V, and it took more than 2 ns to come back. The dumped drains sat near 0 V, and connecting 128 units' worth of drain capacitance to vbn shared its charge, which the 2 uA diode current restores slowly. Starved of bias, the line would drop strobe edges for that time. The dump is now a diode of the same size as the vbn diode, fed with the base current as well, so the two nodes differ by under 2:1 in current and about 25 mV, and vbn moves by under 50 mV and settles within 1 ns.

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
