# Align step found no word in its bursts

The first training of eight bits on the logic bench's stand-in lane ran every step to the align step in
9.55 µs and then failed it on every bit. Each align burst reached the FIFOs, but its word never left:
the output queue still held two words of the held-open training stream, assembled after the gate
returned to the controller's read timing. In burst mode a word leaves only at its burst's due time and
only from the head of the queue, so the stale head blocked every later burst, and each due time pulsed
`late`.

Fix: rx_fifo drops the rest of a held-open stream when the gate returns to the read timing. The output
queue is emptied and the gearbox stops until the next burst's first word. Training then ended in 7.64 µs
with every slip found. The figures come from cocotb runs of `training_loops_dither_and_hold_their_means`
on Icarus while the logic was built.
