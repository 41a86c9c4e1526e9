.subckt dram_pad p vss
* the DRAM die is not ours, so its pad is not scaled with the corner
C1 p vss 0.2p
.ends dram_pad

.subckt rx_pad p vss
C1 p vss {0.25p*cscale}
.ends rx_pad
