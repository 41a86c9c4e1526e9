"""Deskew delay against code: the deck, the sweep and the measurement."""

from pathlib import Path

import numpy as np

from .measure import crossings, curve_figures, edge_kind
from .spice import Corner, SpiceError, deck_prelude, read_wrdata, run

PERIOD = 250e-12
EDGE = 15e-12
FIRST_RISE = 50e-12
PERIODS = 4
CODES = 64
SETTLED = 2
SETTLE_TOLERANCE = 0.5e-12
STEP = 1e-12
STOP = FIRST_RISE + (PERIODS + 0.75) * PERIOD

# The sweep holds each code for HOLD periods and reads the last two. The code
# changes while one strobe edge is inside the banks, so that period is not read.
HOLD = 3
SKIPPED = 1
CODE_EDGE = 10e-12

LOADS = """
* loads: both samplers, the divider, and an inverter of the rlatch clock's input capacitance
Vcm cm 0 {vdd}
Rinp inp cm {{1k*rscale}}
Rinn inn cm {{1k*rscale}}
Xrise inp inn clk qr qrb vdd vss strongarm
Xfall inp inn clkb qf qfb vdd vss strongarm
Nrlp rl clk vdd vdd pmos_lvt l=21n nfin=2
Nrln rl clk vss vss nmos_lvt l=21n nfin=2
Rrst rst vss {{1k*rscale}}
Xdiv clk rst ck2 ck2b ck1 ck1b vdd vss div4
"""

# Off bits leave bank plates that only leakage ties down, which makes the cold
# operating point singular. A 1 Gohm shunt fixes it without moving a delay, and
# the decks skip gmin stepping, which fails at tt and ff_m20c alike.
RSHUNT = 1e9
OPTIONS = f".option method=gear rshunt={RSHUNT:.0e} noopiter gminsteps=0"


def edge_delay(time, reference, output, level: float, reference_rising: bool,
               output_rising: bool, settled: int = SETTLED) -> float:
    """Delay from reference edges to the output edges they cause, over the last settled pairs.

    Edges pair by count from the start of the run, which holds because the run
    starts from its operating point with both nodes at rest.
    """
    ref = crossings(time, reference, level, edge_kind(reference_rising))
    out = crossings(time, output, level, edge_kind(output_rising))
    if out.size < settled or ref.size < out.size or ref.size > out.size + 1:
        raise SpiceError(f"edge_delay: {ref.size} reference edges against {out.size} output edges")
    delays = out - ref[:out.size]
    if np.any(delays <= 0) or np.any(delays >= PERIOD):
        raise SpiceError("edge_delay: an output edge does not follow its reference edge")
    last = delays[-settled:]
    if np.ptp(last) > SETTLE_TOLERANCE:
        raise SpiceError(f"edge_delay: not settled, last delays {last * 1e12} ps")
    return float(np.mean(last))


def code_bits(code: int) -> list[int]:
    if not 0 <= code < CODES:
        raise SpiceError(f"deskew code {code} out of range")
    return [(code >> bit) & 1 for bit in range(6)]


def strobe_source(vdd: float, periods: int) -> str:
    """The strobe as the delay line hands it on: a PWL source behind two kit inverters into in."""
    half = PERIOD / 2
    # corners to 12 digits, because 4 digits move them by up to 5 ps past 10 ns
    points = ["0 0", f"{FIRST_RISE:.12g} 0"]
    for k in range(periods + 1):
        rise = FIRST_RISE + k * PERIOD
        points += [f"{rise + EDGE:.12g} {vdd}", f"{rise + half:.12g} {vdd}",
                   f"{rise + half + EDGE:.12g} 0", f"{rise + PERIOD:.12g} 0"]
    return f"""Vsrc src 0 pwl({' '.join(points)})
Nsa1p sb src vdd vdd pmos_lvt l=21n nfin=2
Nsa1n sb src vss vss nmos_lvt l=21n nfin=2
Nsa2p in sb vdd vdd pmos_lvt l=21n nfin=2
Nsa2n in sb vss vss nmos_lvt l=21n nfin=2
"""


def deck(corner: Corner, codes=range(CODES)) -> str:
    """One deck that runs a short transient from the operating point for each code."""
    vdd = corner.vdd
    text = deck_prelude(corner, "deskew delay against code")
    text += f"""
{OPTIONS}
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe from the delay line
{strobe_source(vdd, PERIODS)}
* code bits, through resistors
{code_sources(codes[0], vdd)}

Xdut in c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew
{LOADS.format(vdd=vdd / 2)}
.control
"""
    for code in codes:
        for bit, value in enumerate(code_bits(code)):
            text += f"alter vc{bit} dc = {value * vdd}\n"
        text += (f"tran 0.5p {STOP:.4g} 0 {STEP:.3g}\n"
                 f"wrdata code_{code:02d}.txt v(in) v(clk) v(clkb)\n")
    text += "quit\n.endc\n.end\n"
    return text


def code_sources(code: int, vdd: float) -> str:
    lines = []
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"Vc{bit} cs{bit} 0 dc {value * vdd}")
        lines.append(f"Rc{bit} cs{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def measure_code(path: Path, vdd: float) -> tuple[float, float]:
    """Delays of clk rising and clkb rising from the deskew input, in seconds."""
    data = read_wrdata(path, 3)
    time, start, clk, clkb = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if time[-1] < 0.999 * STOP:
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    level = vdd / 2
    rise = edge_delay(time, start, clk, level, True, True)
    fall = edge_delay(time, start, clkb, level, False, True)
    return rise, fall


def code_delay(corner: Corner, code: int, folder: Path) -> tuple[float, float]:
    """Delays of clk rising and clkb rising at one code, in seconds."""
    path = folder / f"code_{code:02d}.txt"
    path.unlink(missing_ok=True)
    run(deck(corner, [code]), folder, "deskew")
    return measure_code(path, corner.vdd)


def sweep_deck(corner: Corner, codes=range(CODES)) -> str:
    """One transient through all codes, each held for HOLD strobe periods."""
    vdd = corner.vdd
    codes = list(codes)
    for code in codes:
        code_bits(code)
    stop = sweep_stop(len(codes))
    text = deck_prelude(corner, "deskew delay against code, one sweep")
    text += f"""
{OPTIONS}
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe from the delay line
{strobe_source(vdd, len(codes) * HOLD)}
* code bits, through resistors
{code_steps(codes, vdd)}

Xdut in c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew
{LOADS.format(vdd=vdd / 2)}
.control
tran 0.5p {stop:.12g} 0 {STEP:.3g}
wrdata sweep.txt v(in) v(clk) v(clkb)
quit
.endc
.end
"""
    return text


def sweep_stop(count: int) -> float:
    """End of a sweep, a period and a quarter after the last hold's last falling strobe edge."""
    return FIRST_RISE + (count * HOLD + 0.75) * PERIOD


def code_steps(codes, vdd: float) -> str:
    """Code bits as PWL sources that change half a period into each code's hold."""
    lines = []
    for bit in range(6):
        values = [code_bits(code)[bit] * vdd for code in codes]
        points = [f"0 {values[0]:g}"]
        for k in range(1, len(codes)):
            if values[k] == values[k - 1]:
                continue
            change = hold_start(k)
            points += [f"{change - CODE_EDGE / 2:.12g} {values[k - 1]:g}",
                       f"{change + CODE_EDGE / 2:.12g} {values[k]:g}"]
        wave = f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {values[0]:g}"
        lines.append(f"Vc{bit} cs{bit} 0 {wave}")
        lines.append(f"Rc{bit} cs{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def hold_start(index: int) -> float:
    """Time at which the code of the given place in the sweep is applied."""
    return FIRST_RISE + (index * HOLD + 0.5) * PERIOD if index else 0.0


def sweep_delays(time, reference, output, level: float, reference_rising: bool,
                 output_rising: bool, count: int) -> np.ndarray:
    """Delay of each code's settled edges in a sweep, one row a code, in seconds.

    Every reference edge of the sweep must be followed by exactly one output edge
    within a period. The first SKIPPED periods of each hold are the code's settling
    time and are not read.
    """
    ref = crossings(time, reference, level, edge_kind(reference_rising))
    out = crossings(time, output, level, edge_kind(output_rising))
    first = FIRST_RISE + (0 if reference_rising else PERIOD / 2)
    index = np.floor((ref - first) / PERIOD + 0.25).astype(int)
    # the strobe runs on past the last hold
    ref = ref[index < count * HOLD]
    index = index[index < count * HOLD]
    if ref.size != count * HOLD or np.any(index != np.arange(count * HOLD)):
        raise SpiceError(f"sweep: {ref.size} reference edges where {count * HOLD} were expected")
    delays = np.empty(ref.size)
    for k, start in enumerate(ref):
        after = out[(out > start) & (out <= start + PERIOD)]
        if after.size != 1:
            raise SpiceError(f"sweep: {after.size} output edges in the period after {start:.4g} s")
        delays[k] = after[0] - start
    rows = delays.reshape(count, HOLD)[:, SKIPPED:]
    unsettled = np.ptp(rows, axis=1) > SETTLE_TOLERANCE
    if np.any(unsettled):
        code = int(np.flatnonzero(unsettled)[0])
        raise SpiceError(f"sweep: place {code} not settled, delays {rows[code] * 1e12} ps")
    return rows


def delay_curve(corner: Corner, folder: Path | None = None, codes=range(CODES)) -> dict:
    """Delay of clk and clkb against code at one corner, in ps, from one sweep."""
    folder = folder or corner.workdir / "deskew"
    codes = list(codes)
    path = folder / "sweep.txt"
    path.unlink(missing_ok=True)
    run(sweep_deck(corner, codes), folder, "sweep")
    data = read_wrdata(path, 3)
    time, start, clk, clkb = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    stop = sweep_stop(len(codes))
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    level = corner.vdd / 2
    rise = sweep_delays(time, start, clk, level, True, True, len(codes))
    fall = sweep_delays(time, start, clkb, level, False, True, len(codes))
    return {"codes": np.array(codes), "clk_ps": rise.mean(axis=1) * 1e12,
            "clkb_ps": fall.mean(axis=1) * 1e12}


def backward_step(delays) -> float:
    """Largest step of a delay curve against its own direction (0 for a monotonic curve)."""
    delays = np.asarray(delays, dtype=float)
    curve_figures(delays)
    slope = np.sign(delays[-1] - delays[0])
    if slope == 0:
        raise ValueError("a flat delay curve has no direction")
    return float(max(0.0, np.max(-slope * np.diff(delays))))


def skew_figures(clk, clkb) -> tuple[float, float]:
    """Spread over codes of clkb delay minus clk delay, and its largest magnitude."""
    clk = np.asarray(clk, dtype=float)
    clkb = np.asarray(clkb, dtype=float)
    if clk.shape != clkb.shape:
        raise ValueError(f"clk and clkb curves differ in length: {clk.shape} and {clkb.shape}")
    curve_figures(clk)
    curve_figures(clkb)
    gap = clkb - clk
    return float(np.ptp(gap)), float(np.max(np.abs(gap)))


def write_curve(path: Path, curve: dict) -> None:
    rows = np.column_stack([curve["codes"], curve["clk_ps"], curve["clkb_ps"],
                            curve["clkb_ps"] - curve["clk_ps"]])
    np.savetxt(path, rows, fmt=["%d", "%.3f", "%.3f", "%.3f"], header="code clk_ps clkb_ps clkb_minus_clk_ps")
