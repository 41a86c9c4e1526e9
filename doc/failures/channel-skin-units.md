# Channel skin branches evaluated in hertz

The first fit of the channel gave only 2.4 dB of victim loss at 4 GHz where the skin and dielectric terms had been sized for about 5 dB. The fitted parallel R-L cells were correct, but the analytic series impedance multiplied their inductance by j·f instead of j·2πf, so every cell switched to its resistance about six times too late and the line lost most of its skin resistance. The impedance is now evaluated at j·2πf, and the ngspice .ac of the generated ladder agrees with the analytic line to 0.02 dB at 4 GHz and 0.1 dB at 8 GHz, which the channel tests check.
