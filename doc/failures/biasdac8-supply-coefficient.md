# biasdac8 current against the strobe path's supply sensitivity

The strobe path from the receiver pads through dqs_rx, the gate and the line, under the lane's fan-out, moves by more than 0.3 ps/mV at the slow corners. Each figure is the delay at a supply 10 mV lower minus the delay at the corner's supply, positive when the lower supply is slower, from the delay bench (`make bench BENCH=delay` at each corner, on the working tree after commit e2a7fd6).

| corner | code 0 | code 128 | code 255 |
|---|---|---|---|
| tt | +0.204 ps/mV | +0.176 ps/mV | +0.041 ps/mV |
| ss_105c | +0.346 ps/mV | +0.323 ps/mV | +0.201 ps/mV |
| ss_m20c_rlo | +0.491 ps/mV | +0.532 ps/mV | +0.637 ps/mV |
| ff_m20c | +0.127 ps/mV | +0.105 ps/mV | +0.004 ps/mV |

The bias current already follows VDD. For a 10 mV drop the currents of the vbn and vbp diodes fall by 1.4 to 1.9 % at tt and ff_m20c, 1.6 to 2.2 % at ss_105c and 2.9 to 3.4 % at ss_m20c_rlo, against 1.4 to 1.5 % for a current in proportion to VDD. The unit sources and the vbp mirror take the supply step across their drains while the reference diode does not, and their drain-induced barrier lowering turns it into current. At ss_m20c_rlo the loop's copy device Nrp1 has only 14 mV across it and works in triode, so the reference itself falls by 2.1 %. The receiver and the gate add 0.05 ps/mV, and the fan-out nothing.

With both bias currents held fixed (ideal sources, in the design deck only), code 0 gets slower at the lower supply, from the line's switches, its output buffer, the receiver and the gate, and code 255 gets faster, because each starved stage swings VDD. Fitted to codes 0 and 255 at fixed current and at 1 % more, every code at a corner stays within 0.3 ps/mV only if the current falls by these fractions for a 10 mV drop:

| corner | fall of the bias current for a 10 mV drop | now |
|---|---|---|
| tt | 0.5 to 2.4 % | 1.6 % |
| ss_105c | 0.1 to 1.5 % | 1.9 % |
| ss_m20c_rlo | -0.6 to 1.2 % | 3.1 % |
| ff_m20c | 0.7 to 2.7 % | 1.7 % |

So the current must follow VDD less than in proportion, not more. A resistor from pg to vss, which adds a part (VDD - Vsg)/R of 1.8 to 2.1 %/10 mV to the reference (250 kohm, with Rref at 110 kohm and Rstart removed), made the path worse at every corner but ss_m20c_rlo: +0.25, +0.37, +0.59 and +0.19 ps/mV worst at tt, ss_105c, ss_m20c_rlo and ff_m20c. It also raised the current by 6 to 14 %, and the range at ss_m20c_rlo fell to 143.8 ps.

Less supply dependence costs the line's range at ss_m20c_rlo instead. With Nrp1 cascoded (slvt, gate on pg), Nrn2 slvt with 8 fins and slvt bit switches, the worst figures were +0.163, +0.271 and +0.101 ps/mV at tt, ss_105c and ff_m20c, but still +0.348 at ss_m20c_rlo (code 0), and the current there rose 13 %, so its range fell from 155.9 to 135.8 ps. Adding a resistor from vdd to g (600 kohm), which subtracts a supply-following part from the reference, with Nrn1 at 4 fins and Rref at 54 kohm, brought the coefficient within the table at every corner, but left tt, ss_105c and ff_m20c 16 to 20 % below ss_m20c_rlo, relative to today's currents. With ss_m20c_rlo 6 % above today's current, code 0 of the line alone was 10 to 17 ps slower at the other corners, and at ss_105c code 255 the stages no longer settled (749 ps against 450 ps now).

The reason is the ratio between the corners' currents. ss_m20c_rlo and ff_m20c share the temperature and the passive spread, and to keep both the range at ss_m20c_rlo (no more than 4 % above today's current) and the delay at code 0 at ff_m20c (no less current), ff_m20c must keep 96 % or more of today's current ratio between them, 1.23. That ratio comes from the same supply-driven effects: the units' barrier lowering grows with VDD - vbn - Vsg, and Nrp1 runs out of headroom only at ss_m20c_rlo. The two supplies are 10.5 % apart, so a current at 1.2 %/10 mV or less gains at most about 8 % from them, and a reference on a gate-source voltage gives ss_m20c_rlo more current than ff_m20c, not less. biasdac8 alone does not meet the row, the ranges and the delays at code 0 together, and it is kept as it was. The larger lever is the line's fixed part, whose supply dependence sets the bound at code 0 (about 0.33 ps/mV at ss_m20c_rlo).

The figures after the first table are from ngspice runs of the delay bench's strobe path deck (trim codes 36, 34, 34 and 37 at tt, ss_105c, ss_m20c_rlo and ff_m20c), of biasdac8 alone at its operating point and of the line alone at codes 0 and 255, on the cells of commit 8626212, in design decks made for this block at the corners named, which are not kept in the project. On those cells the path figures of the table came out within 0.002 ps/mV of the bench's.
