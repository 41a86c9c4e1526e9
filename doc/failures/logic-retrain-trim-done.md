# Retrain skipped its trim step

A second training without reset ended with the dqs_rx trim at code 63 against 31 the first time. The
sequencer entered its trim step on the same clock edge on which the trim loop received its start pulse,
so it still saw the loop's done flag from the previous training and went on at once. The trim loop then
ran through the offset step against rx_mon's toggling strobe and held an end code. The first training
was unaffected, because its loop had never been done.

Fix: the trim step reads the loop's done and time-out flags only once its start pulse has reached the
loop, as the reference DAC and deskew steps already did, so a stale time-out can't fail a retrain either. The case `retrain_after_an_odd_slip_gives_the_same_codes` now gives trim code 31 in
both trainings. The figures come from cocotb runs of that case on Icarus while the logic was built.
