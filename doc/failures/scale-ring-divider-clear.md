# Divider clear of the scale ring

The divider by 16 in `scale_ring` is four toggle stages, each stage's complement clocking the next. The first cut cleared only each slave's output (a nor with the clear) and left the masters as plain latches. While the ring is off, the first stage's clock rests low and each later stage's clock (the previous complement) rests high, so the masters of stages 2 to 4 sit in hold with nothing to set their state. Each is then a bistable pair with two valid states, and the operating point of the ring deck at ff_m20c (strobe_path with the gate shut and the ring off) failed through gmin stepping, true gmin stepping and source stepping, with `xstrobe.xring.g2u` and `xstrobe.xring.q2` named as the nodes that did not converge.

Each master's inverter is now a nand with ring_en, so that every master reads low while the ring is off. The slaves of stages 2 to 4 are transparent then and pass that low state on, and only the first stage's slave, which holds while its clock rests low, keeps the nor with the clear. Every latch has one state while the ring is off, the divided output stays low in mission mode, and the first ring edge after the enable counts as the first toggle. With this change the operating point of the same deck converged through dynamic gmin stepping at ff_m20c.

The replica deskew in `strobe_path` still keeps that operating point from converging with other orderings of the same deck, as it did before the ring existed, so the ring run starts from zero (see the note on the start, time step and CPU time of the ring run).

The figures are from ngspice operating points of the ring deck at ff_m20c with the cells of this change, in design folders that the project does not keep.

These latches were later replaced by four true single-phase toggle stages with 54 devices in the whole cell instead of 106, so that the lane's runs, in which the divider sits still, evaluate fewer devices. While ring_en is low each stage's output is held high by a PMOS and every other node is driven, so the cell still has one state, ring_div stays low and the first ring edge counts. The stages are dynamic, so ring_en is raised only with the gate shut. The ring figures of both dividers, from the delay bench's ring run (`ring.bench_figures`) run alone at every corner with the spans of the CI run on f6a7b07, agree within 0.02 points of span error and 0.01 ns of level.
