# sdl duty-cycle error from the output buffer's trip point

A 12-stage line whose output buffer started with an inverter of two PMOS and two NMOS fins had a duty-cycle error of 3.0 ps at code 0 and 4.6 ps at code 255 at ss_105c, against 0.6 ps or less at ff_m20c. The starved stages themselves are balanced, because with an even number of stages every edge passes as many starved pull-ups as pull-downs. The error came from the first buffer inverter, whose trip point at ss_105c lay above VDD/2 while the last starved stage drives it with a slow ramp. A trip offset dV on a ramp of slope S delays the rising edge by dV/S and advances the falling one by as much, so the error grows as the line slows. With three PMOS fins against two NMOS fins the error rose to 7.7 and 12.7 ps, and with two PMOS against three NMOS fins it fell to 1.0 and 0.5 ps at ss_105c but rose to 4.1 ps the other way at ff_m20c, where the trip point sits lower. The buffer was then given three PMOS and four NMOS fins, and the last starved stage twice the starve current of the others, which doubles the slope into the buffer and halves the error that any trip offset leaves. The worst error over the 256 codes is then 0.7 ps at tt, 1.6 ps at ss_105c, 0.9 ps at ss_m20c_rlo and 1.1 ps at ff_m20c. Under the heavier fan-out of split deskew inputs that buffer's output stage became too slow to rise, and the buffer was sized again (see the note on the duty-cycle error from the output stage under the lane fan-out).

The figures here are from ngspice runs of the transistor schematic in design decks made for this block at the corners named, which are not kept in the project.
