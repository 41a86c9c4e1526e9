"""The strobe path's drift after training: the lane's strobe side alone, moved in supply and temperature."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import measure, stimulus
from .lane import LEVELS, PERIOD, STEP, Burst, Setting, gate_source, pattern_burst, strobe_drivers, strobe_path
from .spice import ROOT, Corner, SpiceError, deck_prelude, read_wrdata, run

BURST_BITS = 16
POSTAMBLE_CYCLES = 1
# a burst's first toggling cycles come out of the line distorted, so the mean starts at the 4th
SETTLED_FROM = 3
TAIL = 1.0e-9
WAVES = ("dqs_t", "dqs_c", "clk", "clkb")

SUPPLY_DROPS = (10e-3, 35e-3)
TEMPERATURES = (-20.0, 105.0)
BUDGET = 6.5e-12
BUDGET_SUPPLY = 10e-3
BUDGET_TEMPERATURE = 20.0


def strobe_deck(corner: Corner, setting: Setting, dvt: dict, burst: Burst, stop: float,
                vdd_drop: float = 0.0) -> str:
    """The strobe side of the lane alone: drivers, lines, pads, strobe path, fan-out, and the bit's
    deskew loaded by its samplers, rlatch and div4, for the pad to clk delay.

    vdd_drop lowers the supply of the strobe path, the fan-out and the bit's clock
    blocks. The codes and the gate come from the controller and stay at the corner's
    supply, as in the lane deck.
    """
    vdd = corner.vdd
    text = deck_prelude(corner, "strobe path from the pads to the bit's clk and clkb", levels=LEVELS)
    text += "".join(f".include {ROOT / 'channel' / (name + '.sp')}\n" for name in ("pads", "dqs_line", "fanout"))
    text += f"Vdd vdd 0 {vdd - vdd_drop}\n" + strobe_drivers([burst], corner.vddq)
    text += gate_source([burst], vdd, shut=False)
    for name, bit in setting.controls().items():
        text += f"V{name} {name} 0 {bit * vdd}\n"
    text += f"""{strobe_path("vdd", dvt)}
Vfix vfix 0 0
Xfan strobe far vdd 0 strobe_fanout
Xdesk far c0 c1 c2 c3 c4 c5 clk clkb vdd 0 deskew
Vcm cm 0 {corner.vddq / 4}
Xsr cm cm clk qr qrb vdd 0 strongarm
Xsf cm cm clkb qf qfb vdd 0 strongarm
Xlat qr clk qrl vdd 0 rlatch
Xdiv clk shut ckd ckdb ck1 ck1b vdd 0 div4
.option abstol=1e-10 rshunt=1e9
.control
tran {STEP / 2:.3e} {stop:.4e} 0 {STEP:.3e} uic
wrdata strobe.txt {' '.join(f'v({name})' for name in WAVES)}
quit
.endc
.end
"""
    return text


def strobe_waves(corner: Corner, folder: Path, setting: Setting, dvt: dict, burst: Burst,
                 vdd_drop: float = 0.0) -> dict:
    """Runs the strobe-only deck over one burst and returns its waves by name."""
    stop = burst.last_edge + TAIL
    (folder / "strobe.txt").unlink(missing_ok=True)
    run(strobe_deck(corner, setting, dvt, burst, stop, vdd_drop), folder, "strobe")
    data = read_wrdata(folder / "strobe.txt", len(WAVES))
    if data[-1, 0] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {data[-1, 0]:.4g} s")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, k + 1] for k, name in enumerate(WAVES)})
    return waves


def toggling_cycles(burst: Burst) -> int:
    """Strobe cycles that the bench DRAM toggles in a burst: preamble, data and postamble."""
    return stimulus.TOGGLING_PREAMBLE_CYCLES + len(burst.victim) // 2 + POSTAMBLE_CYCLES


def paired_delays(pad, clock, count: int, period: float = PERIOD) -> np.ndarray:
    """Delay from each of count pad edges to the clock edge that it makes, paired in order.

    pad and clock hold the edges of one burst and nothing before it. Fails unless
    there are exactly count of each, every clock edge follows its own pad edge, and
    every delay lies within a quarter period of their median, which a lost or an
    extra edge would break by a whole period.
    """
    pad = np.asarray(pad, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if pad.ndim != 1 or clock.ndim != 1:
        raise SpiceError("edge times must be 1-D lists")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(clock))):
        raise SpiceError("edge times must be numbers")
    if count < 1:
        raise SpiceError(f"no edges to pair: {count}")
    if pad.size != count:
        raise SpiceError(f"{pad.size} pad edges in the burst, {count} sent")
    if clock.size != count:
        raise SpiceError(f"{clock.size} clock edges for {count} pad edges")
    if np.any(np.diff(pad) <= 0) or np.any(np.diff(clock) <= 0):
        raise SpiceError("edge times are out of order")
    delays = clock - pad
    if np.any(delays <= 0):
        first = int(np.flatnonzero(delays <= 0)[0])
        raise SpiceError(f"clock edge {first} comes before its pad edge")
    spread = np.abs(delays - np.median(delays))
    if np.any(spread > period / 4):
        first = int(np.flatnonzero(spread > period / 4)[0])
        raise SpiceError(f"edge {first}: delay {delays[first] * 1e12:.1f} ps against a median of "
                         f"{np.median(delays) * 1e12:.1f} ps, an edge lost or gained")
    return delays


def settled_delays(waves: dict, vdd: float, burst: Burst) -> dict:
    """Mean pad to clk delay (rising pad crossings) and pad to clkb delay (falling ones) over
    the burst's settled cycles, and clkb against clk, their difference (s)."""
    time = waves["time"]
    count = toggling_cycles(burst)
    if count <= SETTLED_FROM:
        raise SpiceError(f"a burst of {count} cycles has no settled cycle")
    try:
        differential = waves["dqs_t"] - waves["dqs_c"]
        edges = {}
        for kind in ("rising", "falling"):
            found = measure.crossings(time, differential, 0.0, kind)
            edges[kind] = found[found > burst.start]
        for name in ("clk", "clkb"):
            found = measure.crossings(time, waves[name], vdd / 2, "rising")
            edges[name] = found[found > burst.start]
    except (KeyError, ValueError) as failure:
        raise SpiceError(f"strobe waves: {failure}") from None

    result = {"cycles": count - SETTLED_FROM}
    for name, kind in (("clk", "rising"), ("clkb", "falling")):
        delays = paired_delays(edges[kind], edges[name], count)
        result[name] = float(np.mean(delays[SETTLED_FROM:]))
    result["skew"] = result["clkb"] - result["clk"]
    return result


def corner_at(corner: Corner, temp: float, header: Path) -> Corner:
    """The corner at another temperature: its header copied with the .temp line changed."""
    text = corner.header.read_text()
    lines = re.findall(r"^[ \t]*\.temp\b.*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise SpiceError(f"{corner.header}: {len(lines)} .temp lines, one needed")
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(text.replace(lines[0], f".temp {temp:g}"))
    return dataclasses.replace(corner, header=header, temp=temp)


@dataclasses.dataclass
class Case:
    name: str
    vdd_drop: float = 0.0
    temp: float | None = None


def cases(corner: Corner) -> tuple:
    """The nominal run, the supply drops and the temperature ends, and the ends that are the
    corner's own temperature, which need no run of their own."""
    runs = [Case("nominal")]
    runs += [Case(f"supply_{drop * 1e3:.0f}mv", vdd_drop=drop) for drop in SUPPLY_DROPS]
    same = []
    for temp in TEMPERATURES:
        (same if temp == corner.temp else runs).append(Case(f"temp_{temp:g}c".replace("-", "m"), temp=temp))
    return runs, same


def run_case(corner: Corner, folder: Path, setting: Setting, dvt: dict, case: Case) -> dict:
    burst = pattern_burst(BURST_BITS)
    if case.temp is not None:
        corner = corner_at(corner, case.temp, folder / "corner.sp")
    waves = strobe_waves(corner, folder, setting, dvt, burst, case.vdd_drop)
    result = settled_delays(waves, corner.vdd - case.vdd_drop, burst)
    result.update(vdd=corner.vdd - case.vdd_drop, temp=corner.temp)
    return result


def budget(corner: Corner, found: dict) -> dict:
    """Drift of each slice's clock for 10 mV of supply and for 20 C, and their sum against
    the budget line; found holds settled_delays() by case name, nominal among them.

    The temperature term is each temperature run's change scaled to 20 C, the larger one
    where there are two.
    """
    nominal = found["nominal"]
    supply = found[f"supply_{BUDGET_SUPPLY * 1e3:.0f}mv"]
    heat = {name: result for name, result in found.items() if name.startswith("temp_")}
    if not heat:
        raise SpiceError("no temperature run to scale")
    lines = {}
    for clock in ("clk", "clkb"):
        supply_term = abs(supply[clock] - nominal[clock])
        scaled = {}
        for name, result in heat.items():
            step = result["temp"] - corner.temp
            if step == 0:
                raise SpiceError(f"{name} runs at the corner's own temperature")
            scaled[name] = abs(result[clock] - nominal[clock]) * BUDGET_TEMPERATURE / abs(step)
        worst = max(scaled, key=scaled.get)
        total = supply_term + scaled[worst]
        lines[clock] = {"supply": supply_term, "temperature": scaled[worst], "from": worst,
                        "total": total, "met": total <= BUDGET}
    return lines
