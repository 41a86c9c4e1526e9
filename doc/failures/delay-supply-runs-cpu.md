# CPU time of the strobe path's supply runs

The delay bench measures the strobe path's supply sensitivity in six short runs a corner, codes 0, 128 and 255 at the corner's supply and 10 mV below it, each from its own operating point. A stepped run was not used, because a large code step leaves the bias DAC unsettled for nanoseconds. Each run ends once the third and fourth strobe periods have left the line, at a 2 ps step. Against runs of 2.5 ns, the figures agree within 0.002 ps/mV. The six runs took 57 CPU seconds at tt and 61 to 71 at ss_m20c_rlo, where the line alone at codes 0 and 128 had taken 17 and 23, all with four to six jobs on the machine.

These did not help.

| change | effect |
|---|---|
| maximum step 3 or 4 ps | figures off by up to 0.010 and 0.022 ps/mV |
| second and third periods measured, not the third and fourth | off by up to 0.008 ps/mV at ss_105c, code 255, where the two periods' delays differ by up to 1.5 ps |
| third period alone | 10 s saved at ss_m20c_rlo, but no check that the run has settled |
| operating point by source stepping (`noopiter gminsteps=0`) | 219 Newton iterations instead of 1321 at tt, but it failed at ss_105c, ss_m20c_rlo and ff_m20c, spending 50 s before it gave up |
| the nominal run's initial solution as the lower supply's `.nodeset` | 5 iterations instead of 1946 at ss_m20c_rlo, but the search stops near its start, pg landed 75 uV off at tt, and every figure came out low, by up to 0.010 ps/mV at tt |

The operating point takes 600 to 2000 Newton iterations with gmin stepping, a third of each run at tt and more at ss_m20c_rlo. A `.nodeset` on the bias DAC, the receiver, the gate or the line alone did not shorten it, only one on every node did.

The figures here are from ngspice runs of the delay bench's strobe path deck with `rusage all`, at the corners named, in design folders that the project does not keep.
