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

* loads: both samplers, the divider, and an inverter of the rlatch clock's input capacitance
Vcm cm 0 {vdd / 2}
Rinp inp cm {{1k*rscale}}
Rinn inn cm {{1k*rscale}}
Xrise inp inn clk qr qrb vdd vss strongarm
Xfall inp inn clkb qf qfb vdd vss strongarm
Nrlp rl clk vdd vdd pmos_lvt l=21n nfin=2
Nrln rl clk vss vss nmos_lvt l=21n nfin=2
Rrst rst vss {{1k*rscale}}
Xdiv clk rst ck2 ck2b ck1 ck1b vdd vss div4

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


def skew(path: Path, vdd: float) -> float:
    """Largest gap between a clk crossing and the opposite clkb crossing, in seconds."""
    data = read_wrdata(path, 3)
    time, clk, clkb = data[:, 0], data[:, 2], data[:, 3]
    level = vdd / 2
    worst = 0.0
    for clk_rising in (True, False):
        a = crossings(time, clk, level, edge_kind(clk_rising))
        b = crossings(time, clkb, level, edge_kind(not clk_rising))
        count = min(a.size, b.size)
        if count < SETTLED:
            raise SpiceError(f"{path}: too few clk and clkb edges")
        worst = max(worst, float(np.max(np.abs(a[count - SETTLED:count] - b[count - SETTLED:count]))))
    return worst


def code_delay(corner: Corner, code: int, folder: Path) -> tuple[float, float]:
    """Delays of clk rising and clkb rising at one code, in seconds."""
    path = folder / f"code_{code:02d}.txt"
    path.unlink(missing_ok=True)
    run(deck(corner, [code]), folder, "deskew")
    return measure_code(path, corner.vdd)


def delay_curve(corner: Corner, folder: Path | None = None) -> dict:
    """Delay of clk and clkb against code at one corner: 64 values each in ps, and the skew."""
    folder = folder or corner.workdir / "deskew"
    for old in folder.glob("code_*.txt"):
        old.unlink()
    run(deck(corner), folder, "deskew")
    rise, fall, gaps = [], [], []
    for code in range(CODES):
        path = folder / f"code_{code:02d}.txt"
        r, f = measure_code(path, corner.vdd)
        rise.append(r * 1e12)
        fall.append(f * 1e12)
        gaps.append(skew(path, corner.vdd) * 1e12)
    return {"clk_ps": np.array(rise), "clkb_ps": np.array(fall), "skew_ps": np.array(gaps)}


def write_curve(path: Path, curve: dict) -> None:
    rows = np.column_stack([np.arange(CODES), curve["clk_ps"], curve["clkb_ps"], curve["skew_ps"]])
    np.savetxt(path, rows, fmt=["%d", "%.3f", "%.3f", "%.3f"], header="code clk_ps clkb_ps skew_ps")
