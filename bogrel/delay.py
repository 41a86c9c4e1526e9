"""Strobe path measurements: the sdl delay curve, the strobe duty cycle and the path's supply sensitivity."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .measure import crossings, curve_figures
from .spice import ROOT, Corner, SpiceError, deck_prelude, note, read_wrdata, run

PERIOD = 250e-12
CODES = 256
# signoff runs a command bench on one core, so its runs go one at a time
WORKERS = 1

# sdl runs
DRIVE_EDGE = 20e-12
FIRST_RISE = 20e-12
STEP = 2e-12
MAX_STEP = 2e-12
PAIRING_TOLERANCE = 50e-12
RISE_FALL_TOLERANCE = 15e-12
BIT_RESISTANCE = 1e3

# code sweep
BIT_EDGE = 20e-12
SETTLE = 60e-12
CARRY_SETTLES = {2: 250e-12, 3: 500e-12, 5: 1e-9}
SLOT_MARGIN = 1.05
# (maximum step, driver ramps split) in the order tried. A run that fails is repeated whole
# on the next layout, so that every code of a run shares one, and the corner's later runs
# start there. ff_m20c stops on whole ramps at 4 ps every time.
SWEEP_LAYOUTS = ((4e-12, False), (4e-12, True), (2e-12, False))
SWEEP_FIRST_LAYOUT = {"ff_m20c": 1}
ENDS_PERIODS = 8
SWEEP_CHUNKS = 2
# a 0.1 nA abstol saves about a tenth of the Newton iterations and moves no code's delay by
# more than 0.03 ps; klu left a stepped run's operating point without a solution at ss_m20c_rlo
SWEEP_OPTIONS = ".options abstol=1e-10\n"

# pad strobe
DRIVER = 40.0
ODT = 40.0
PAD_CAP = 0.25e-12
PAD_EDGE = 50e-12
PAD_START = 100e-12
DUTY_PERIODS = 8
DUTY_SETTLE = 3

# strobe path supply sensitivity
SUPPLY_DROP = 10e-3
SENSITIVITY_CODES = (0, 128, 255)
PATH_START = 20e-12
PATH_SETTLE = 2
PATH_PERIODS = 2
PATH_MAX_STEP = 2e-12
PATH_SPREAD = 1e-12
RECEIVER_ALLOWANCE = 100e-12


def code_bits(code: int, width: int) -> list[int]:
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def bit_sources(prefix: str, code: int, width: int, vdd: float) -> str:
    """Static code bits, each through the output resistance of a logic driver."""
    lines = []
    for k, bit in enumerate(code_bits(code, width)):
        lines.append(f"V{prefix}{k} {prefix}s{k} 0 {vdd * bit:.4f}")
        lines.append(f"R{prefix}{k} {prefix}s{k} {prefix}{k} {BIT_RESISTANCE:g}")
    return "\n".join(lines) + "\n"


def bit_steps(codes, changes, width: int, edge: float = BIT_EDGE) -> list:
    """Each code bit's (time, bit) corners as the code steps through codes, the k-th change
    at changes[k - 1] and taking edge."""
    codes, changes = list(codes), list(changes)
    if len(changes) != len(codes) - 1:
        raise ValueError(f"{len(codes)} codes need {len(codes) - 1} change times, not {len(changes)}")
    bits = [code_bits(code, width) for code in codes]
    steps = []
    for k in range(width):
        points = [(0.0, bits[0][k])]
        for change, before, after in zip(changes, bits, bits[1:]):
            if before[k] != after[k]:
                points += [(change, before[k]), (change + edge, after[k])]
        steps.append(points)
    return steps


def stepped_bit_sources(prefix: str, codes, changes, width: int, vdd: float) -> str:
    """Code bits that step through codes, the k-th change at changes[k - 1]."""
    lines = []
    for k, points in enumerate(bit_steps(codes, changes, width)):
        pwl = " ".join(f"{time * 1e12:.1f}p {vdd * bit:.4f}" for time, bit in points)
        lines.append(f"V{prefix}{k} {prefix}s{k} 0 pwl({pwl})")
        lines.append(f"R{prefix}{k} {prefix}s{k} {prefix}{k} {BIT_RESISTANCE:g}")
    return "\n".join(lines) + "\n"


def lane_load(node: str, supply: str = "vdd") -> str:
    """The lane's strobe fan-out on node, with the bit's own deskew input at its far end.

    The far deskew is its input split, as strobe_fanout models the seven others.
    With the whole deskew cell there the operating point failed at ff_m20c and
    ss_m20c_rlo whatever its code and options.
    """
    return (f".include {ROOT / 'channel' / 'fanout.sp'}\n"
            f"Xfan {node} far {supply} vss strobe_fanout\n"
            f"Xfarin far {supply} vss deskew_input\n")


def bias_nodeset(corner: Corner, prefix: str = "") -> str:
    """Starting guess for the biasdac8 reference loop and outputs.

    The loop has a zero-current state as well as its working point, and at ff_m20c
    the operating point search failed from the default guess, so decks that hold a
    biasdac8 give ngspice this guess. prefix names the level that holds xbias, vbn
    and vbp (for instance "xstrobe." in the lane deck).
    """
    vdd = corner.vdd
    nodes = {"xbias.pg": vdd - 0.13, "xbias.x": vdd - 0.12, "xbias.g": 0.30, "vbn": 0.31,
             "vbp": vdd - 0.33}
    return ".nodeset " + " ".join(f"v({prefix}{node})={value:.3f}" for node, value in nodes.items()) + "\n"


def supplies(corner: Corner) -> str:
    return f"Vdd vdd 0 {corner.vdd}\nVss vss 0 0\nVddq vddq 0 {corner.vddq}\n"


# edge measurement

def paired_edges(time, reference, output, reference_level: float, level: float,
                 direction: str) -> tuple[np.ndarray, np.ndarray]:
    """Launch times and delays of one kind of edge, paired by count from the start of the run.

    Pairing by count holds because both waves start at rest on the same side of
    their levels, so a lost or extra edge shows as a wrong count or a negative delay.
    """
    ref = crossings(time, reference, reference_level, direction)
    out = crossings(time, output, level, direction)
    if (reference[0] > reference_level) != (output[0] > level):
        raise SpiceError("output does not start at the reference level: inverted or not at rest")
    if out.size > ref.size:
        raise SpiceError(f"{out.size} output {direction} edges for {ref.size} reference edges")
    launch, delays = ref[:out.size], out - ref[:out.size]
    if np.any(delays <= 0):
        raise SpiceError(f"{direction} output edge ahead of its reference")
    return launch, delays


def slot_delays(time, reference, output, level: float, starts, stop: float,
                settle=SETTLE, adjacent: bool = True) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling delay of each code slot of a stepped-code run.

    A slot's delay is taken from its last edge pair of each kind that left the
    input at least settle after the slot's code change and reached the output
    before the next one, so that the whole flight saw one code. starts holds the
    code-change times (the first slot starts at 0), and settle is one time or one
    a slot. For adjacent codes a jump of the delay between slots means a lost edge.
    """
    starts = np.asarray(starts, dtype=float)
    settles = np.broadcast_to(np.asarray(settle, dtype=float), starts.shape)
    if starts.ndim != 1 or starts.size == 0 or np.any(np.diff(starts) <= 0) or starts[-1] >= stop:
        raise ValueError("slot starts must rise and end before the run does")
    ends = np.append(starts[1:], stop)
    found = []
    for direction in ("rising", "falling"):
        launch, delays = paired_edges(time, reference, output, level, level, direction)
        picked = np.empty(starts.size)
        for k, (begin, end) in enumerate(zip(starts, ends)):
            after = begin + settles[k] if k else begin
            clean = (launch >= after) & (launch + delays <= end)
            if not np.any(clean):
                raise SpiceError(f"slot {k} at {begin * 1e12:.0f} ps holds no whole {direction} flight")
            inside = delays[clean]
            if np.ptp(inside) > PAIRING_TOLERANCE:
                raise SpiceError(f"{direction} delays in slot {k} spread over {np.ptp(inside) * 1e12:.1f} ps: "
                                 "an edge was lost or paired with the wrong period")
            picked[k] = inside[-1]
        jumps = np.abs(np.diff(picked))
        if adjacent and jumps.size and jumps.max() > PAIRING_TOLERANCE:
            k = int(np.argmax(jumps))
            raise SpiceError(f"{direction} delay jumps by {jumps[k] * 1e12:.1f} ps from slot {k} to "
                             f"{k + 1}: an edge was lost")
        found.append(picked)
    if np.max(np.abs(found[0] - found[1])) > RISE_FALL_TOLERANCE:
        k = int(np.argmax(np.abs(found[0] - found[1])))
        raise SpiceError(f"slot {k}: rising {found[0][k] * 1e12:.1f} ps and falling "
                         f"{found[1][k] * 1e12:.1f} ps delays disagree")
    return found[0], found[1]


# sdl delay curve

def slot_settles(codes) -> np.ndarray:
    """Settling time after each code change; a carry through several bits kicks vbn hard."""
    codes = [int(code) for code in codes]
    settles = [SETTLE]
    for before, after in zip(codes, codes[1:]):
        toggles = bin(before ^ after).count("1")
        settles.append(max([SETTLE] + [time for bits, time in CARRY_SETTLES.items() if toggles >= bits]))
    return np.array(settles)


def slot_periods(expected: float, settle: float = SETTLE) -> int:
    """Whole strobe periods a code is held: settling, a rising and a falling flight.

    The code changes SETTLE ahead of a rising input edge, so a longer settle skips
    whole periods to the first rising edge after it.
    """
    first = SETTLE + np.ceil((settle - SETTLE) / PERIOD - 1e-9) * PERIOD
    return int(np.ceil((first + PERIOD / 2 + SLOT_MARGIN * expected + DRIVE_EDGE) / PERIOD))


def slot_starts(periods) -> np.ndarray:
    """Code-change times for slots of the given lengths, settle ahead of a rising input edge."""
    periods = np.asarray(periods, dtype=int)
    if np.any(periods < 1):
        raise ValueError("a slot lasts one period or more")
    boundaries = np.cumsum(periods)[:-1]
    return np.concatenate([[0.0], FIRST_RISE - SETTLE + boundaries * PERIOD])


def drive_points(stop: float, vdd: float) -> list:
    """The driver's square wave up to stop as (time, level) corners, each ramp split at its middle.

    The middle corner is a breakpoint, so the time step starts again from a tenth of
    its size halfway up each ramp. On whole ramps at ff_m20c, a 4 ps step across the
    first inverter's switching left a point from which no step converged ("Timestep
    too small" on the drive node).
    """
    if not stop > FIRST_RISE:
        raise ValueError("the run must end after the first rising edge")
    points = [(0.0, 0.0)]
    begin = FIRST_RISE
    while begin < stop:
        for start, low, high in ((begin, 0.0, vdd), (begin + PERIOD / 2, vdd, 0.0)):
            points += [(start, low), (start + DRIVE_EDGE / 2, (low + high) / 2), (start + DRIVE_EDGE, high)]
        begin += PERIOD
    return points


def drive_source(stop: float, vdd: float, split_ramps: bool = False) -> str:
    if not split_ramps:
        half = PERIOD / 2 - DRIVE_EDGE
        return (f"Vdrive drive_s 0 pulse(0 {vdd} {FIRST_RISE * 1e12:g}p {DRIVE_EDGE * 1e12:g}p "
                f"{DRIVE_EDGE * 1e12:g}p {half * 1e12:g}p {PERIOD * 1e12:g}p)\n")
    pairs = [f"{time * 1e12:.2f}p {level:.4f}" for time, level in drive_points(stop, vdd)]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "Vdrive drive_s 0 pwl(" + "\n+ ".join(rows) + ")\n"


def sweep_deck(corner: Corner, codes, starts, stop: float, max_step: float = SWEEP_LAYOUTS[0][0],
               split_ramps: bool = False) -> str:
    """The line under the lane's load, its bias DAC stepping through codes."""
    vdd = corner.vdd
    text = deck_prelude(corner, "sdl delay over stepped bias codes") + supplies(corner)
    # the line and its bias DAC keep a source of their own: tied to vdd, the operating
    # point failed at ss_m20c_rlo and code 255
    text += f"""Vline vline 0 {vdd:.4f}

* driver: pwl behind a real inverter pair, sized as the gate output
{drive_source(stop, vdd, split_ramps)}Rdrive drive_s drive 100
Ndp1 drive_b drive vdd vdd pmos_lvt l=21n nfin=2
Ndn1 drive_b drive vss vss nmos_lvt l=21n nfin=2
Ndp2 in drive_b vdd vdd pmos_lvt l=21n nfin=3
Ndn2 in drive_b vss vss nmos_lvt l=21n nfin=2

Xbias b0 b1 b2 b3 b4 b5 b6 b7 vbp vbn vline vss biasdac8
Xsdl in out vbp vbn vline vss sdl
"""
    text += stepped_bit_sources("b", codes, list(starts[1:]), 8, vdd)
    text += lane_load("out") + bias_nodeset(corner) + SWEEP_OPTIONS
    text += (f".control\ntran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p\n"
             "wrdata sweep.dat v(in) v(out)\nquit\n.endc\n.end\n")
    return text


def sweep_codes(corner: Corner, folder: Path, codes, expected) -> dict:
    """Rising and falling delay at each code from one stepped-code run."""
    codes = list(codes)
    adjacent = bool(np.all(np.abs(np.diff(codes)) == 1))
    settles = slot_settles(codes)
    periods = [slot_periods(value, settle) for value, settle in zip(expected, settles)]
    starts = slot_starts(periods)
    stop = FIRST_RISE - SETTLE + sum(periods) * PERIOD
    first = SWEEP_FIRST_LAYOUT.get(corner.name, 0)
    for index in range(first, len(SWEEP_LAYOUTS)):
        max_step, split_ramps = SWEEP_LAYOUTS[index]
        (folder / "sweep.dat").unlink(missing_ok=True)
        try:
            run(sweep_deck(corner, codes, starts, stop, max_step, split_ramps), folder, "sweep")
            break
        except SpiceError as failure:
            if index == len(SWEEP_LAYOUTS) - 1:
                raise
            SWEEP_FIRST_LAYOUT[corner.name] = index + 1
            step, split = SWEEP_LAYOUTS[index + 1]
            note(f"{folder.name}: {failure}; rerun with a {step * 1e12:g} ps step"
                 + (" and split driver ramps" if split else ""))
    data = read_wrdata(folder / "sweep.dat", 2)
    if data[-1, 0] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {data[-1, 0] * 1e12:.0f} ps of {stop * 1e12:.0f} ps")
    rise, fall = slot_delays(data[:, 0], data[:, 1], data[:, 2], corner.vdd / 2, starts, stop, settles,
                             adjacent)
    return {code: (float(r), float(f)) for code, r, f in zip(codes, rise, fall)}


def sdl_curve(corner: Corner, folder: Path, workers: int = WORKERS) -> dict:
    """Rising, falling and mean delay (s) of the sdl at every code under the lane's load.

    Codes 0 and 255 run first, each in its own run, because after a full-scale
    step the bias takes many nanoseconds to settle. The other codes step upwards
    in a few long runs whose slots are sized from the chord between the ends,
    which lies above the 1/(1 + s (255 - n)) curve.
    """
    folder = Path(folder)
    ends = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(sweep_codes, corner, folder / f"end{code}", [code], [ENDS_PERIODS * PERIOD])
                for code in (0, CODES - 1)]
        for job in jobs:
            ends.update(job.result())
    first, last = np.mean(ends[0]), np.mean(ends[CODES - 1])
    expected = first + (last - first) * np.arange(CODES) / (CODES - 1)
    size = -(-CODES // SWEEP_CHUNKS)
    chunks = [list(range(k, min(k + size, CODES))) for k in range(0, CODES, size)]
    delays = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(sweep_codes, corner, folder / f"chunk{k}", chunk, expected[chunk])
                for k, chunk in enumerate(chunks)]
        for job in jobs:
            delays.update(job.result())
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise SpiceError(f"sdl codes without a delay: {missing}")
    rise = np.array([delays[code][0] for code in range(CODES)])
    fall = np.array([delays[code][1] for code in range(CODES)])
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2,
            "ends": {code: float(np.mean(value)) for code, value in ends.items()}}


def duty_errors(rise, fall) -> np.ndarray:
    """The line's own duty-cycle error at each code, |fall - rise| / 2."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size == 0:
        raise ValueError("rising and falling delays must be 1-D of one length")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("a delay is not a number")
    return np.abs(fall - rise) / 2


# duty cycle

def strobe_circuit(corner: Corner, trim: int, dvt_t: float, dvt_c: float, code_sources: str,
                   supply: str = "vdd", level: float | None = None, first: float = PAD_START) -> str:
    """Pad drivers, dqs_rx at its trim code, the gate held open, biasdac8 and sdl under the lane's load.

    The receiver, gate, bias DAC, line and load sit on the node supply at the
    voltage level, as do their static controls. vfix stays on VDD.
    """
    vdd, vddq = corner.vdd, corner.vddq
    level = vdd if level is None else level
    high = PERIOD / 2 - PAD_EDGE
    pulse = f"{PAD_EDGE * 1e12:g}p {PAD_EDGE * 1e12:g}p {high * 1e12:g}p {PERIOD * 1e12:g}p"
    text = f"""
* pad drivers, odt and pad capacitance
Vst st 0 pulse(0 {vddq} {first * 1e12:g}p {pulse})
Vsc sc 0 pulse({vddq} 0 {first * 1e12:g}p {pulse})
Rst st dqs_t {DRIVER:g}
Rsc sc dqs_c {DRIVER:g}
Rodt_t dqs_t vss {{{ODT:g}*rscale}}
Rodt_c dqs_c vss {{{ODT:g}*rscale}}
Cpad_t dqs_t vss {{{PAD_CAP * 1e12:g}p*cscale}}
Cpad_c dqs_c vss {{{PAD_CAP * 1e12:g}p*cscale}}

Ven en 0 {level:.4f}
Vfixen vddq_en 0 0
Vcal cal 0 0
Vgate gate 0 {level:.4f}
Xfix vddq_en vfix vddq vdd vss vfix
Xrx dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 rx rx_mon en {supply} vss dqs_rx dvt_t={dvt_t:.6f} dvt_c={dvt_c:.6f}
Xgate rx gate ck open {supply} vss dqs_gate
Xbias b0 b1 b2 b3 b4 b5 b6 b7 vbp vbn {supply} vss biasdac8
Xsdl ck strobe vbp vbn {supply} vss sdl
"""
    return text + bit_sources("t", trim, 6, level) + code_sources + lane_load("strobe", supply)


def duty_deck(corner: Corner, trim: int, sdl_code: int, dvt_t: float, dvt_c: float,
              stop: float) -> str:
    text = deck_prelude(corner, "strobe duty cycle after the dqs_rx trim") + supplies(corner)
    text += strobe_circuit(corner, trim, dvt_t, dvt_c, bit_sources("b", sdl_code, 8, corner.vdd))
    text += bias_nodeset(corner)
    text += (f".control\ntran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p\n"
             "wrdata duty.dat v(dqs_t) v(dqs_c) v(rx) v(strobe) i(vdd)\n.endc\n.end\n")
    return text


def duty_error(time, wave, level: float, start: float, periods: int) -> float:
    """|high time - low time| / 2 over whole periods after start."""
    rises = crossings(time, wave, level, "rising")
    falls = crossings(time, wave, level, "falling")
    rises = rises[rises > start]
    if rises.size < periods + 1:
        raise SpiceError(f"{rises.size} rising edges after {start * 1e12:.0f} ps, {periods + 1} needed")
    rises = rises[:periods + 1]
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise SpiceError(f"{inside.size} falling edges in the period at {begin * 1e12:.0f} ps")
        if not 0.8 * PERIOD < end - begin < 1.2 * PERIOD:
            raise SpiceError(f"period of {(end - begin) * 1e12:.1f} ps at {begin * 1e12:.0f} ps")
        highs.append((inside[0] - begin, end - inside[0]))
    highs = np.array(highs)
    return float(abs(np.mean(highs[:, 0] - highs[:, 1])) / 2)


def strobe_duty(corner: Corner, folder: Path, trim: int, sdl_code: int, dvt_t: float,
                dvt_c: float) -> dict:
    """Duty-cycle error at dqs_rx out and at sdl out, and the strobe path supply current."""
    folder = Path(folder)
    start = PAD_START + DUTY_SETTLE * PERIOD
    stop = start + 1.2e-9 + (DUTY_PERIODS + 1) * PERIOD
    run(duty_deck(corner, trim, sdl_code, dvt_t, dvt_c, stop), folder, "duty")
    data = read_wrdata(folder / "duty.dat", 5)
    time = data[:, 0]
    if time[-1] < 0.99 * stop:
        raise SpiceError(f"duty run stopped at {time[-1] * 1e12:.0f} ps")
    level = corner.vdd / 2
    rx = duty_error(time, data[:, 3], level, start, DUTY_PERIODS)
    strobe = duty_error(time, data[:, 4], level, start + 1.2e-9, DUTY_PERIODS - 2)
    window = time > start
    current = -np.trapezoid(data[window, 5], time[window]) / (time[window][-1] - time[window][0])
    return {"rx": rx, "strobe": strobe, "current": float(current)}


# strobe path supply sensitivity

def path_deck(corner: Corner, trim: int, code: int, dvt_t: float, dvt_c: float, stop: float,
              drop: float = 0.0) -> str:
    """The strobe path from the pads to the line's output, drop below VDD."""
    level = corner.vdd - drop
    text = deck_prelude(corner, "strobe path delay from the receiver pads") + supplies(corner)
    text += f"Vpath vpath 0 {level:.4f}\n"
    text += strobe_circuit(corner, trim, dvt_t, dvt_c, bit_sources("b", code, 8, level), "vpath", level,
                           PATH_START)
    text += bias_nodeset(corner)
    text += (f".control\ntran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {PATH_MAX_STEP * 1e12:g}p\n"
             "wrdata path.dat v(dqs_t) v(dqs_c) v(strobe)\nquit\n.endc\n.end\n")
    return text


def path_delay(time, pad, output, level: float, start: float, periods: int = PATH_PERIODS) -> float:
    """Mean of the rising and falling delays from the pad's differential zero crossing to output.

    Only the first periods flights of each kind launched at or after start are taken,
    and they must agree within PATH_SPREAD, so that the run has settled.
    """
    found = []
    for direction in ("rising", "falling"):
        launch, delays = paired_edges(time, pad, output, 0.0, level, direction)
        picked = delays[launch >= start][:periods]
        if picked.size < periods:
            raise SpiceError(f"{picked.size} whole {direction} flights after {start * 1e12:.0f} ps, "
                             f"{periods} needed")
        if np.ptp(picked) > PATH_SPREAD:
            raise SpiceError(f"{direction} delays spread over {np.ptp(picked) * 1e12:.2f} ps: not settled")
        found.append(float(np.mean(picked)))
    if abs(found[0] - found[1]) > RISE_FALL_TOLERANCE:
        raise SpiceError(f"rising {found[0] * 1e12:.1f} ps and falling {found[1] * 1e12:.1f} ps "
                         "path delays disagree")
    return float(np.mean(found))


def path_run(corner: Corner, folder: Path, trim: int, code: int, dvt_t: float, dvt_c: float,
             expected: float, drop: float = 0.0) -> float:
    """Pad to line output delay at one code and supply, from one short run at the operating point.

    expected is the line's own delay at the code, which sets the run's length.
    """
    start = PATH_START + PATH_SETTLE * PERIOD
    stop = start + (PATH_PERIODS - 0.5) * PERIOD + SLOT_MARGIN * expected + RECEIVER_ALLOWANCE
    (folder / "path.dat").unlink(missing_ok=True)
    run(path_deck(corner, trim, code, dvt_t, dvt_c, stop, drop), folder, "path")
    data = read_wrdata(folder / "path.dat", 3)
    if data[-1, 0] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {data[-1, 0] * 1e12:.0f} ps of {stop * 1e12:.0f} ps")
    return path_delay(data[:, 0], data[:, 1] - data[:, 2], data[:, 3], (corner.vdd - drop) / 2, start)


def supply_sensitivity(corner: Corner, folder: Path, trim: int, dvt_t: float, dvt_c: float,
                       expected: dict) -> dict:
    """Path delay (s) at the supply and SUPPLY_DROP below it, at each of SENSITIVITY_CODES.

    Every code and supply has a short run of its own from the operating point,
    because a large code step leaves the bias unsettled for nanoseconds.
    """
    folder = Path(folder)
    found = {}
    for code in SENSITIVITY_CODES:
        found[code] = tuple(path_run(corner, folder / f"code{code}_{drop * 1e3:.0f}mv", trim, code, dvt_t,
                                     dvt_c, expected[code], drop) for drop in (0.0, SUPPLY_DROP))
    return found


def sensitivity_figures(delays: dict, drop: float = SUPPLY_DROP) -> dict:
    """ps/mV at each of SENSITIVITY_CODES, lower supply minus nominal, and the largest magnitude."""
    missing = [code for code in SENSITIVITY_CODES if code not in delays]
    if missing:
        raise ValueError(f"no path delays at codes {missing}")
    if not drop > 0:
        raise ValueError("the supply drop must be positive")
    figures = {}
    for code in SENSITIVITY_CODES:
        nominal, lowered = (float(value) for value in delays[code])
        if not (np.isfinite(nominal) and np.isfinite(lowered)) or nominal <= 0 or lowered <= 0:
            raise ValueError(f"path delays at code {code} are not positive numbers")
        figures[f"supply_sens_code{code}_ps_per_mv"] = (lowered - nominal) * 1e12 / (drop * 1e3)
    figures["supply_sens_max_ps_per_mv"] = max(abs(value) for value in figures.values())
    return figures
