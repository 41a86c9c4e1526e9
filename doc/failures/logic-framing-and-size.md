# The logic's framing, recovery and size

The first logic for eight bits trained its behavioural stand-in, but the second and third design reviews
found it could not frame a read with the lane's own timing, lost the byte until reset after four kinds of
fault, and was too large and too slow for its flow.

- Framing. rx_fifo toggled a burst tag on the first clk edge that sampled the gate open, about 2 ns after
  the controller's edge had opened it, while the lane's first ck1 edge comes 1.3 to 1.9 ns after the
  opening. The first word was stored unmarked and the slip counted from the wrong entry. The stand-in hid
  this with a 3 ns static preamble; at the lane's 0.5 ns, training failed on align with every bit flagged
  in 7 of 46 cases.
- Recovery. The due count advanced at every opening and the burst count only at a burst's first word, and
  a one-bit tag that toggled twice with no ck1 edge between cancelled itself, so after an opening with no
  strobe no read arrived again. A retrain after a failed step opened the gate for a cycle with the old
  step's settings, the failed flag stayed set through a successful retrain, and a bit whose ck1 was
  missing was flagged only by the offset step's time-out, 16.5 µs later, with no bit named.
- Seamless reads. One burst was taken from each opening, so seamless reads in one opening were lost.
- Size and speed. Yosys gave 36 620 cells (a 16-deep FIFO with three 48-bit shifts a bit and a 4 x 128-bit
  queue, five copies of the delay table, 25 loops of about 400 cells, eight wide checkers), and its
  critical path missed 500 MHz at the slow corner.

Fix: the gate is a register of the logic, and the 3-bit opening number steps on the same edge. Each write
side stores pairs of ck1 words with the number and marks an opening's first pair, so every opening is
framed by its own mark and released at its own due time, a missing opening costs one flagged read, and an
opening carries as many seamless bursts as the controller announces. Training starts by re-basing every
FIFO with the gate shut, the start resets the step and the flags, and the watchdog watches the read side's
words and names the bits whose FIFO was never written. The FIFO reads one pair a bit and shifts it once,
the table has one lookup port, the loops share their timing, and the checkers are leaner. The figures of
the repaired logic are in the README, from the run that it names.
