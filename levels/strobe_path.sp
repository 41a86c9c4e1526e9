.subckt strobe_path dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 odt_en rx_en gate ring_en
+ b0 b1 b2 b3 b4 b5 b6 b7 strobe shut rx_mon ring_div vdd vss dvt_t=0 dvt_c=0

* receiver and gate
Xodt_t dqs_t odt_en vdd vss odt40
Xodt_c dqs_c odt_en vdd vss odt40
Xrx dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 rx rx_mon rx_en vdd vss dqs_rx dvt_t={dvt_t} dvt_c={dvt_c}
Xgate rx gate gated open vdd vss dqs_gate

* delay line
Xbias b0 b1 b2 b3 b4 b5 b6 b7 vbp vbn vdd vss biasdac8
Xsdl gated strobe vbp vbn vdd vss sdl

* divider clear
* the clear follows the gate state through a replica of the line and of a deskew's
* clkb path at its longest code, so the last strobe edges of a burst still in the
* line reach div4 before it is cleared, at any deskew code
Xsdl_open open_in opened vbp vbn vdd vss sdl
Xinv_open opened shut vdd vss deskew_replica

* line scale
* with ring_en high and the gate shut, the replica line and deskew replica close into a ring
* through scale_ring, whose output is the ring divided by 16 for the controller
Xring open shut ring_en open_in ring_div vdd vss scale_ring
.ends strobe_path
