# Lane operating point

The first transistor lane decks stopped before the transient: gmin stepping, source stepping and the transient operating point all failed, with NaN on the bit's and the strobe path's supplies. The same deck converged with a behavioural deskew, so the whole deck's operating point is fragile rather than one cell being wrong, and neither the block benches' remedy (rshunt, straight to source stepping, and a `.nodeset` near biasdac8's working point) nor `.ic` on every biasdac8 node from its own operating point helped; from those initial conditions the DAC's self-biased loop drifted into its other state within 3 ns. The lane now starts every run from zero (`uic`) and begins the burst 5 ns later, once vbn has settled to within 0.5 mV of its operating point, at a cost of about 90 CPU seconds a run.
