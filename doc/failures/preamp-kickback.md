# Sampler kickback reached the pre-amp inputs

The first pre-amp had its PMOS input pair drain straight into the load resistors. At each rising clock edge the StrongARM's tail and input pair kicked the pre-amp outputs by about 20 mV in common mode, and the input pair's gate-drain capacitance carried this back to the pre-amp inputs, 5 mV on vfix and 9 mV on the reference DAC output. Because those two nodes have different source resistances, the kick left a differential error of about 3.6 mV at the decision, and the trip on vfix (training) differed from the trip on dq (mission) by one to two DAC steps: a residual of 3.1 mV on one seed. PMOS cascodes with their gates on vss were added between the input pair and the loads, which brought the differential kick at the inputs to about 1 mV and the residual on the same seed to 0.3 mV. With LVT cascodes the input pair lost drain voltage and the gain at ss_105c fell to 1.32, so the cascodes are SLVT (gain 1.55 at ss_105c).

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
