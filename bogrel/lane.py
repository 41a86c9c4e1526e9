"""The transistor lane: its decks, the read run of a BL16 burst and a PRBS7 burst, and their measurements."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deskew, measure, stimulus
from .spice import ROOT, Corner, SpiceError, deck_prelude, note, read_wrdata, run

LEVELS = ("dq_slice", "dq_bit", "strobe_path")
CHANNEL = ("pads", "dq_channel", "dqs_line", "fanout")
UI = stimulus.UI
PERIOD = stimulus.STROBE_PERIOD
WORD = 8 * UI

SEED = 2027
SIGMA = 12e-3
DEVICES = ("rp_p", "rp_n", "rs_p", "rs_n", "fp_p", "fp_n", "fs_p", "fs_n", "rx_t", "rx_c")

BITS = 256
BURST_BITS = 16
IDLE = 2e-9
# PRBS7 seeds whose first bits are 1 0 1
BURST_SEEDS = (49, 54)
PRBS_SEED = 51
# the bias loop starts with every node at zero: a 3 ns start moves a burst's first clk edge by 0.5 ps
# against 4 ns and the settled ones by 0.02 ps (0101 runs at tt and ss_105c), 2 ns by 3.5 ps
START = 3.0e-9
DRIVER = 40.0
GATE_R = 200.0
GATE_AFTER = 0.5e-9
GATE_SHIFT = 1.234e-12
STEP = 2e-12
# The strobe path's edges sit 0.6 ps later at 2 ps than at 1 ps, and 0.4 ps later again at
# 2.5 ps. A run that stops on the longer cap with "Timestep too small" is run again on the
# shorter one, as are the corner's later runs. ff_m20c's timing run stops there every time.
STEPS = (2.5e-12, STEP)
SHORT_STEP_CORNERS = {"ff_m20c"}
# a released strobe pair sits within millivolts of zero, where the solver's residue crosses
# zero at random, so a strobe edge must take the differential from below -STROBE_SWING to
# above it (the driven pair swings about vddq/2 either side)
STROBE_SWING = 40e-3


def mismatch(seed: int = SEED) -> dict:
    """Threshold offsets of the lane's input-pair devices, one fixed draw."""
    rng = np.random.default_rng(seed)
    return dict(zip(DEVICES, SIGMA * rng.standard_normal(len(DEVICES))))


def bits_of(code: int, width: int) -> list[int]:
    if not 0 <= code < 1 << width:
        raise SpiceError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


@dataclass
class Setting:
    """Static inputs of the lane in mission mode: its codes."""
    ref_r: int = 64
    ref_f: int = 64
    trim: int = 32
    sdl: int = 128
    deskew: int = 32

    def controls(self) -> dict:
        level = {"odt_en": 1, "pre_en": 1, "rx_en": 1, "avg_en": 0, "fix_en": 0,
                 "sel_dq": 1, "sel_fix": 0, "sel_avg": 0, "cal": 0}
        for name, code, width in (("r", self.ref_r, 8), ("f", self.ref_f, 8), ("t", self.trim, 6),
                                  ("b", self.sdl, 8), ("c", self.deskew, 6)):
            level.update({f"{name}{k}": bit for k, bit in enumerate(bits_of(code, width))})
        return level


@dataclass
class Burst:
    """What the bench DRAM sends on the victim and the aggressors, from its static preamble on."""
    victim: list
    aggressors: tuple
    start: float = START
    data_shift: float = 0.0

    @property
    def first_bit(self) -> float:
        return stimulus.data_start(self.start)

    @property
    def data_start(self) -> float:
        """The first DQ bit's start, moved by data_shift against the strobe."""
        return self.first_bit + self.data_shift

    @property
    def last_edge(self) -> float:
        return self.first_bit + (len(self.victim) + 2) * UI + stimulus.DQS_SKEW


def prbs_burst(bits: int = BITS, start: float = START) -> Burst:
    return Burst(stimulus.prbs7(bits, PRBS_SEED),
                 tuple(stimulus.prbs15(bits, seed) for seed in stimulus.AGGRESSOR_SEEDS), start)


def pattern_burst(bits: int, start: float = START) -> Burst:
    quiet = [0] * bits
    return Burst([k % 2 for k in range(bits)], (quiet, quiet), start)


def read_bursts(start: float = START, bits: int = BURST_BITS) -> list:
    """A lone burst and a second one IDLE after it, each opening 1 0 1 after the idle low.

    Each of a burst's first two bits then has a data edge on both sides, so that
    each has an eye centre of its own at the sampler.
    """
    bursts = []
    for k, seed in enumerate(BURST_SEEDS):
        part = slice(k * bits, (k + 1) * bits)
        aggressors = tuple(stimulus.prbs15(len(BURST_SEEDS) * bits, other)[part]
                           for other in stimulus.AGGRESSOR_SEEDS)
        bursts.append(Burst(stimulus.prbs7(bits, seed), aggressors, start))
        start = bursts[-1].last_edge + IDLE
    return bursts


def bench_bursts() -> list:
    """The bench's read run: a lone BL16 burst, then the PRBS7 burst IDLE after it, which also
    serves as a burst that follows another after idle."""
    lone = read_bursts()[:1]
    return lone + [prbs_burst(start=lone[-1].last_edge + IDLE)]


NODES = {
    "pad": "v(pad)", "dqs_t": "v(dqs_t)", "dqs_c": "v(dqs_c)", "in": "v(xbit.in)",
    "ref_r": "v(xbit.xr.ref)", "ref_f": "v(xbit.xf.ref)",
    "outp_r": "v(xbit.xr.outp)", "outn_r": "v(xbit.xr.outn)",
    "outp_f": "v(xbit.xf.outp)", "outn_f": "v(xbit.xf.outn)",
    "qr": "v(xbit.qr)", "qf": "v(xbit.qf)", "clk": "v(xbit.clk)", "clkb": "v(xbit.clkb)", "ck1": "v(ck1)",
    "dr0": "v(dr0)", "dr1": "v(dr1)", "dr2": "v(dr2)", "dr3": "v(dr3)",
    "df0": "v(df0)", "df1": "v(df1)", "df2": "v(df2)", "df3": "v(df3)",
    "i_bit": "i(vbit)", "i_bitq": "i(vbitq)", "i_strobe": "i(vstrobe)",
    "rx": "v(xstrobe.rx)", "open": "v(xstrobe.open)", "gate": "v(gate)",
}


def strobe_drivers(bursts: list, vddq: float, release: bool = False) -> str:
    """The bench DRAM's DQS_t and DQS_c drivers, their pads and lines to the receiver's pads.

    Each driver is a 40 ohm path whose conductance follows the drivers' enable. With
    release, the path opens over one driver edge after every postamble and closes at
    the next static preamble, and both lines fall to VSSQ through the receiver's ODT in
    between, as a DRAM releases the pair between reads. Without it the pair is held
    from time zero.
    """
    reads = [(len(burst.victim) // 2, burst.first_bit) for burst in bursts]
    true, complement = stimulus.strobe_bursts_pwl(reads, vddq)
    text = f"Vsen sen 0 {stimulus.strobe_drive_pwl(reads)}\n" if release else ""
    for name, wave in (("t", true), ("c", complement)):
        if release:
            path = f"Bs{name} ssrc_{name} sn_{name} i = (v(ssrc_{name}) - v(sn_{name})) * v(sen) / {DRIVER}"
        else:
            path = f"Rs{name} ssrc_{name} sn_{name} {DRIVER}"
        text += (f"Vs{name} ssrc_{name} 0 {wave}\n{path}\n"
                 f"Xdps{name} sn_{name} 0 dram_pad\nXls{name} sn_{name} dqs_{name} 0 dqs_line\n"
                 f"Xrps{name} dqs_{name} 0 rx_pad\n")
    return text


def gate_source(bursts: list, vdd: float, shut: bool = True) -> str:
    """The controller's gate, opened in each static preamble and shut after each postamble.

    GATE_SHIFT keeps the gate's corners off the strobe's grid, where ngspice once
    stopped with a time step too small.
    """
    points = ["0 0"]
    for burst in bursts:
        opens = burst.start + 0.4 * PERIOD + GATE_SHIFT
        points += [f"{opens:.12g} 0", f"{opens + 20e-12:.12g} {vdd}"]
        if shut:
            shuts = burst.last_edge + GATE_AFTER + GATE_SHIFT
            points += [f"{shuts:.12g} {vdd}", f"{shuts + 20e-12:.12g} 0"]
    return f"Vgate gsrc 0 pwl({' '.join(points)})\nRgate gsrc gate {GATE_R}\n"


def strobe_path(supply: str, dvt: dict) -> str:
    """The strobe path on its supply in mission mode, with the receiver's mismatch and the loads of
    the trim monitor and of the ring output's synchroniser."""
    return (f"Xstrobe dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 odt_en rx_en gate 0 b0 b1 b2 b3 b4 b5 b6 b7\n"
            f"+ strobe shut rx_mon ring_div {supply} 0 strobe_path dvt_t={dvt['rx_t']:.5f} dvt_c={dvt['rx_c']:.5f}\n"
            "Crx_mon rx_mon 0 {1f*cscale}\n"
            "Cring_div ring_div 0 {1f*cscale}")


def lane_deck(corner: Corner, setting: Setting, dvt: dict, bursts: list, stop: float,
              waves: list, title: str, step: float = STEP, vdd_drop: float = 0.0) -> str:
    """One transistor lane deck: drivers, channel, pads, strobe path, fan-out and the bit.

    The run starts with every node at zero (uic), because the whole deck's
    operating point does not converge, and the first burst starts once the bias
    DAC's self-biased loop has settled (START). vdd_drop lowers the bit's and the
    strobe path's supplies, for the strobe delay's supply sensitivity.
    """
    vdd, vddq = corner.vdd, corner.vddq
    text = deck_prelude(corner, title, levels=LEVELS)
    text += "".join(f".include {ROOT / 'channel' / (name + '.sp')}\n" for name in CHANNEL)

    text += f"""
* supplies, each measured on its own
Vbit vdd_bit 0 {vdd - vdd_drop}
Vbitq vddq_bit 0 {vddq}
Vstrobe vdd_strobe 0 {vdd - vdd_drop}
Vfan vdd_fan 0 {vdd - vdd_drop}

* bench DRAM drivers and the coupled channel
"""
    lines = {1: [(burst.aggressors[0], burst.data_start) for burst in bursts],
             2: [(burst.victim, burst.data_start) for burst in bursts],
             3: [(burst.aggressors[1], burst.data_start) for burst in bursts]}
    for k, segments in lines.items():
        text += f"Vd{k} src{k} 0 {stimulus.bursts_pwl(segments, vddq)}\n"
        text += f"Rd{k} src{k} n{k} {DRIVER}\nXdp{k} n{k} 0 dram_pad\n"
    text += "Xch n1 n2 n3 far1 pad far3 0 dq_channel\nXrp2 pad 0 rx_pad\n"
    for k in (1, 3):
        text += f"Xrp{k} far{k} 0 rx_pad\nRodt{k} far{k} 0 {{40*rscale}}\n"

    text += "\n* strobe drivers and lines, released between bursts\n" + strobe_drivers(bursts, vddq, release=True)
    text += "\n* gate from the controller\n" + gate_source(bursts, vdd)

    text += "\n* static controls and codes\n"
    for name, bit in setting.controls().items():
        text += f"V{name} {name} 0 {bit * vdd}\n"

    text += f"""
* strobe path
{strobe_path("vdd_strobe", dvt)}

* fan-out wire and the other bits' deskew inputs, on a supply that is not counted
Xfan strobe far vdd_fan 0 strobe_fanout
"""
    node = "far"

    params = " ".join(f"dvt_{name}={dvt[name]:.5f}" for name in DEVICES[:8])

    text += f"""
* the lane's bit, at the far end of the fan-out
Xbit pad {node} shut odt_en avg_en fix_en sel_dq sel_fix sel_avg pre_en
+ r0 r1 r2 r3 r4 r5 r6 r7 f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5
+ dr0 dr1 dr2 dr3 df0 df1 df2 df3 ck1 vfix vddq_bit vdd_bit 0 dq_bit
+ {params}

.option abstol=1e-10 rshunt=1e9 klu
.control
tran {step / 2:.3e} {stop:.4e} 0 {step:.3e} uic
wrdata waves.txt {' '.join(NODES[name] for name in waves)}
quit
.endc
.end
"""
    return text


def run_lane(corner: Corner, folder: Path, setting: Setting, dvt: dict, bursts: list, stop: float,
             waves: list, title: str, vdd_drop: float = 0.0) -> dict:
    """Runs one lane deck and returns its waves by name."""
    wave_file = folder / "waves.txt"
    steps = STEPS[-1:] if corner.name in SHORT_STEP_CORNERS else STEPS
    for step in steps:
        wave_file.unlink(missing_ok=True)
        try:
            run(lane_deck(corner, setting, dvt, bursts, stop, waves, title, step, vdd_drop), folder, "lane")
            break
        except SpiceError as failure:
            log = folder / "lane.log"
            if step == STEPS[-1] or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            SHORT_STEP_CORNERS.add(corner.name)
            note(f"{folder.name}: {failure}; run again on a {STEPS[-1] * 1e12:g} ps cap")
    data = read_wrdata(wave_file, len(waves))
    if data[-1, 0] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {data[-1, 0]:.4g} s")
    named = {"time": data[:, 0]}
    named.update({name: data[:, k + 1] for k, name in enumerate(waves)})
    return named


def strobe_edges(time, differential, swing: float = STROBE_SWING) -> np.ndarray:
    """Rising zero crossings of the strobe pair's differential, each from below -swing to above
    +swing; the last zero crossing between the two counts."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    side = np.where(differential > swing, 1, np.where(differential < -swing, -1, 0))
    marked = np.flatnonzero(side)
    turns = np.flatnonzero((side[marked[:-1]] == -1) & (side[marked[1:]] == 1))
    found = [measure.crossings(time[marked[k]:marked[k + 1] + 1], differential[marked[k]:marked[k + 1] + 1],
                               0.0, "rising")[-1] for k in turns]
    return np.array(found, dtype=float)


def strobe_delay(waves: dict, vdd: float, burst: Burst) -> float:
    """Pad to clk delay of the burst's first strobe edge: the receiver pad's first rising
    strobe edge after the static preamble begins, to the first clk rise after it."""
    time = waves["time"]
    pad = strobe_edges(time, waves["dqs_t"] - waves["dqs_c"])
    pad = pad[pad > burst.start]
    if pad.size == 0:
        raise SpiceError("no strobe edge at the receiver pad")
    clk = measure.crossings(time, waves["clk"], vdd / 2, "rising")
    early = clk[(clk > burst.start) & (clk <= pad[0])]
    if early.size:
        raise SpiceError(f"clk rose at {early[0]:.4g} s, before the burst's first strobe edge")
    after = clk[clk > pad[0]]
    if after.size == 0:
        raise SpiceError("no clk edge after the burst's first strobe edge")
    return float(after[0] - pad[0])


def expected_delay(curves: dict, sdl_code: int, deskew_code: int) -> float:
    """Pad to clk delay at these codes: the anchor run's, moved by the block curves."""
    anchor, sdl, skew = curves["anchor"], curves["sdl"], curves["deskew"]["clk"]
    return float(anchor["strobe_delay"] + sdl[sdl_code] - sdl[anchor["sdl_code"]]
                 + skew[deskew_code] - skew[anchor["deskew_code"]])


@dataclass
class SamplerTiming:
    """The StrongARM's aperture delay after its clock crossing (s) and each slice's threshold (V)."""
    aperture: float
    threshold: dict


def sampler_timing(curves: dict) -> SamplerTiming:
    return SamplerTiming(float(curves["sampler"]["aperture"]),
                         {side: float(value) for side, value in curves["sampler"]["threshold"].items()})


def burst_clocks(waves: dict, vdd: float, bursts: list, delay: float) -> dict:
    """Each burst's rising strobe edges at the receiver pad, the clk rises that they make, and
    the clk rises that no strobe edge of a burst makes.

    A clk rise belongs to a pad edge when it lies within a quarter period of the edge
    plus delay, the path's expected pad to clk delay. The rises outside the bursts are
    counted from the first burst's static preamble on, because the power-up from zero
    makes clk edges of its own before it.
    """
    time = waves["time"]
    pad = strobe_edges(time, waves["dqs_t"] - waves["dqs_c"])
    clk = measure.crossings(time, waves["clk"], vdd / 2, "rising")
    own = np.zeros(clk.size, dtype=bool)
    pad_edges, reached = [], []
    for k, burst in enumerate(bursts):
        until = bursts[k + 1].start if k + 1 < len(bursts) else time[-1]
        found = pad[(pad > burst.start) & (pad < until)]
        hits = 0
        for edge in found:
            gap = np.abs(clk - edge - delay)
            gap[own] = np.inf
            if gap.size and gap.min() < PERIOD / 4:
                own[int(np.argmin(gap))] = True
                hits += 1
        pad_edges.append(int(found.size))
        reached.append(hits)
    outside = clk[~own]
    return {"pad_edges": pad_edges, "clk_edges": reached, "outside": outside[outside > bursts[0].start]}


def after_release(times, bursts: list) -> list:
    """Each time as (burst, time after that burst's drivers let go of the pair at the DRAM),
    against the last burst that started before it; None before the first burst."""
    placed = []
    for t in times:
        started = [k for k, burst in enumerate(bursts) if burst.start < t]
        placed.append((started[-1], float(t - bursts[started[-1]].last_edge)) if started else (None, float(t)))
    return placed


def burst_words(waves: dict, vdd: float, bursts: list, end: float | None = None) -> tuple:
    """Both demux4 words (r0 f0 r1 f1 ...) at every ck1 rise, grouped by burst, and the
    smallest gap between a ck1 rise and a change of any demux4 output."""
    time = waves["time"]
    edges = measure.crossings(time, waves["ck1"], vdd / 2, "rising")
    if edges.size == 0:
        raise SpiceError("ck1 never rises")
    changes = np.sort(np.concatenate([measure.crossings(time, waves[name], vdd / 2)
                                      for name in WORD_ORDER]))
    margin = float(np.min(np.abs(edges[:, None] - changes[None, :]))) if changes.size else float(PERIOD)
    groups = []
    for k, burst in enumerate(bursts):
        until = bursts[k + 1].start if k + 1 < len(bursts) else (end or time[-1])
        chosen = edges[(edges > burst.start) & (edges < until)]
        if chosen.size == 0:
            raise SpiceError(f"no ck1 rise in burst {k}")
        groups.append(np.array([measure.bits_at(time, waves[name], chosen, vdd / 2)
                                for name in WORD_ORDER]).T)
    return groups, margin


WORD_ORDER = ["dr0", "df0", "dr1", "df1", "dr2", "df2", "dr3", "df3"]


def compare_bursts(waves: dict, vdd: float, bursts: list, end: float | None = None, slip: int | None = None) -> dict:
    """Every bit of every burst, from its first, against the words in fixed order at one slip, the
    given one or else the best. Words read after `end` belong to none of these bursts."""
    groups, margin = burst_words(waves, vdd, bursts, end)
    errors, bits, slip = measure.compare_bursts(groups, [burst.victim for burst in bursts], slip=slip)
    return {"errors": errors, "bits": bits, "slip": slip, "words": [len(group) for group in groups],
            "ck1_margin": margin}


def sampler_eyes(waves: dict, vdd: float, burst: Burst, window: tuple, sampler: "SamplerTiming") -> dict:
    """Eyes at both pre-amp outputs, each read at its own slice's sampling instants (clock
    crossing plus the sampler's aperture delay) around that sampler's threshold."""
    time = waves["time"]
    eyes = {}
    for side, clock in (("r", "clk"), ("f", "clkb")):
        edges = measure.crossings(time, waves[clock], vdd / 2, "rising") + sampler.aperture
        edges = edges[(edges > window[0]) & (edges < window[1])]
        diff = waves[f"outp_{side}"] - waves[f"outn_{side}"]
        eyes[side] = measure.eye(time, diff, edges, UI, sampler.threshold[side], burst.victim)
    return eyes


def pad_lag(waves: dict, window: tuple, step: float = 0.5e-12) -> float:
    """Delay from the pad to the rising pre-amp output, by cross-correlation."""
    grid = np.arange(window[0], window[1], step)
    pad = np.interp(grid, waves["time"], waves["pad"] - waves["ref_r"])
    diff = np.interp(grid, waves["time"], waves["outp_r"] - waves["outn_r"])
    pad, diff = pad - pad.mean(), diff - diff.mean()
    lags = np.arange(0, int(60e-12 / step) + 1)
    score = [np.dot(pad[:pad.size - lag], diff[lag:]) for lag in lags]
    return float(lags[int(np.argmax(score))] * step)


def pad_eyes(waves: dict, vdd: float, burst: Burst, window: tuple) -> dict:
    """Eyes at the pad against each slice's reference, at that slice's sampling phase."""
    time = waves["time"]
    lag = pad_lag(waves, window)
    eyes = {}
    for side, clock in (("r", "clk"), ("f", "clkb")):
        edges = measure.crossings(time, waves[clock], vdd / 2, "rising")
        edges = edges[(edges > window[0]) & (edges < window[1])] - lag
        eyes[side] = measure.eye(time, waves["pad"] - waves[f"ref_{side}"], edges, UI, 0.0,
                                 burst.victim)
    return eyes


def save_eye(path: Path, waves: dict, vdd: float, window: tuple, name: str, timing: "SamplerTiming",
             step: float = 1e-12) -> None:
    """Traces of both pre-amp outputs, less their thresholds, over two UI around their own
    sampling instants, for the plot."""
    time = waves["time"]
    tau = np.arange(-UI, UI + step / 2, step)
    traces = {}
    for side, clock in (("r", "clk"), ("f", "clkb")):
        edges = measure.crossings(time, waves[clock], vdd / 2, "rising") + timing.aperture
        edges = edges[(edges > window[0]) & (edges < window[1])]
        diff = waves[f"outp_{side}"] - waves[f"outn_{side}"] - timing.threshold[side]
        traces[side] = np.array([np.interp(edge + tau, time, diff) for edge in edges])
    np.savez(path, tau=tau, rising=traces["r"], falling=traces["f"], corner=name)


def energy_per_bit(waves: dict, corner: Corner, edges: np.ndarray, window: tuple) -> tuple:
    """fJ a bit from the bit's supplies and an eighth of the strobe path, over whole words."""
    inside = edges[(edges > window[0]) & (edges < window[1])]
    if inside.size < 9:
        raise SpiceError(f"energy: {inside.size} word edges in the burst")
    time = waves["time"]
    span = (time >= inside[0]) & (time <= inside[-1])
    rate = 1 / UI
    parts = {"bit_vdd": measure.energy_fj_per_bit(time[span], waves["i_bit"][span], corner.vdd, rate),
             "bit_vddq": measure.energy_fj_per_bit(time[span], waves["i_bitq"][span], corner.vddq,
                                                   rate),
             "strobe_eighth": measure.energy_fj_per_bit(time[span], waves["i_strobe"][span],
                                                        corner.vdd, rate, share=1 / 8)}
    return sum(parts.values()), parts


DESKEW_PROBE = 32
BURST_WAVES = ["clk", "dqs_t", "dqs_c", "ck1", "dr0", "dr1", "dr2", "dr3", "df0", "df1", "df2", "df3",
               "rx", "open"]
PRBS_WAVES = ["dqs_t", "dqs_c", "pad", "ref_r", "ref_f", "outp_r", "outn_r", "outp_f", "outn_f", "qr", "qf",
              "clk", "clkb", "ck1", "dr0", "dr1", "dr2", "dr3", "df0", "df1", "df2", "df3",
              "i_bit", "i_bitq", "i_strobe", "rx", "open", "gate"]


def first_bits(waves: dict, vdd: float, bursts: list, settled: Burst, timing: "SamplerTiming") -> dict:
    """Where each burst's first two bits are sampled against their own eye centres, beside the
    settled bits of a long burst.

    A bit's eye centre is the middle of the two threshold crossings that bound it at
    its slice's pre-amp output, and its sampling instant is its slice's clock
    crossing plus the sampler's aperture delay. The settled offset of a slice is the
    mean over the long burst's bits from the 16th on that have crossings on both
    sides. Returns the offsets of each burst's bits 0 and 1 less their slice's
    settled offset (s), and the first bits' smallest distance to their bits' nominal boundaries.
    """
    time = waves["time"]
    search = UI / 2
    lag, instants, diffs = {}, {}, {}
    for side, clock in (("r", "clk"), ("f", "clkb")):
        diffs[side] = waves[f"outp_{side}"] - waves[f"outn_{side}"] - timing.threshold[side]
        nominal = settled.data_start + UI * np.arange(len(settled.victim) + 1)
        lag[side] = measure.data_lag(time, diffs[side], 0.0, nominal, settled.victim, search)
        instants[side] = measure.crossings(time, waves[clock], vdd / 2, "rising") + timing.aperture

    def offsets(burst: Burst, side: str):
        start = burst.data_start + lag[side]
        inside = instants[side][(instants[side] > start) & (instants[side] < start + len(burst.victim) * UI)]
        bits = np.floor((inside - start) / UI).astype(int)
        edges = np.column_stack([start + bits * UI, start + (bits + 1) * UI])
        return bits, inside, measure.centre_offsets(time, diffs[side], 0.0, inside, edges, search), edges

    reference = {}
    for side in "rf":
        bits, _, found, _ = offsets(settled, side)
        keep = (bits >= 16) & np.isfinite(found)
        if np.count_nonzero(keep) < 8:
            raise SpiceError(f"{np.count_nonzero(keep)} settled bits with both edges on slice {side}")
        reference[side] = float(np.mean(found[keep]))

    shifts, margins = {0: [], 1: []}, []
    for burst in bursts + [settled]:
        for side in "rf":
            bits, inside, found, edges = offsets(burst, side)
            for bit in (0, 1):
                picked = np.flatnonzero(bits == bit)
                if picked.size == 0:
                    continue
                k = int(picked[0])
                if not np.isfinite(found[k]):
                    raise SpiceError(f"bit {bit} of the burst at {burst.start:.4g} s has no eye centre")
                shifts[bit].append(found[k] - reference[side])
                margins.append(min(inside[k] - edges[k, 0], edges[k, 1] - inside[k]))
    count = len(bursts) + 1
    if len(shifts[0]) != count or len(shifts[1]) != count:
        raise SpiceError(f"first bits sampled {len(shifts[0])} and {len(shifts[1])} times in {count} bursts")
    worst = {bit: max(values, key=abs) for bit, values in shifts.items()}
    return {"bit0": worst[0], "bit1": worst[1], "worst": max(abs(worst[0]), abs(worst[1])),
            "settled": reference, "margin": min(margins), "shifts": shifts}


@dataclass
class ReadRun:
    """The read run's figures, its bursts and the window of its eyes."""
    figures: dict
    bursts: list
    prbs: Burst
    window: tuple


def read_run(corner: Corner, folder: Path, setting: Setting, curves: dict, slip: int) -> ReadRun:
    """A lone BL16 read and the PRBS7 burst at the given codes, every bit compared at the given slip."""
    dvt = curves["mismatch"]
    timing = sampler_timing(curves)
    *bursts, burst = bench_bursts()
    waves = run_lane(corner, folder / "read", setting, dvt, bursts + [burst], burst.last_edge + 1.5e-9, PRBS_WAVES,
                     "lane on a BL16 read burst and a PRBS7 burst, with aggressors")
    burst_result = compare_bursts(waves, corner.vdd, bursts + [burst], slip=slip)
    result = compare_bursts(waves, corner.vdd, [burst], slip=slip)
    try:
        searched = compare_bursts(waves, corner.vdd, bursts + [burst])["slip"]
    except ValueError:
        searched = -1
    clocks = burst_clocks(waves, corner.vdd, bursts + [burst], expected_delay(curves, setting.sdl, setting.deskew))
    first = first_bits(waves, corner.vdd, bursts, burst, timing)

    window = (burst.first_bit + 1.5e-9, burst.first_bit + len(burst.victim) * UI)
    eyes = sampler_eyes(waves, corner.vdd, burst, window, timing)
    pads = pad_eyes(waves, corner.vdd, burst, window)
    energy, parts = energy_per_bit(
        waves, corner, measure.crossings(waves["time"], waves["ck1"], corner.vdd / 2, "rising"), window)
    save_eye(folder / "eye.npz", waves, corner.vdd, window, corner.name, timing)
    log = {"setting": setting, "slip": slip, "searched slip": searched, "bursts": burst_result, "prbs": result,
           "first bits": first, "sampler eyes (V, UI)": eyes, "pad eyes (V, UI)": pads,
           "pad lag ps": pad_lag(waves, window) * 1e12, "energy parts fJ/bit": parts,
           "strobe edges at the pad, clk rises they make": (clocks["pad_edges"], clocks["clk_edges"]),
           "clk rises outside the bursts (burst, s after its release)":
               after_release(clocks["outside"], bursts + [burst])}
    (folder / "lane.txt").write_text("".join(f"{key}: {value}\n" for key, value in log.items()))
    sampler_eye = measure.worst(eyes.values(), key=lambda eye: eye[0])
    pad = measure.worst(pads.values(), key=lambda eye: eye[0])

    figures = {"prbs7_errors": result["errors"], "prbs7_bits": result["bits"],
               "burst_errors": burst_result["errors"], "burst_bits": burst_result["bits"],
               "burst_slip": slip, "searched_slip": searched,
               "clk_edges_outside_bursts": clocks["outside"].size,
               "ck1_margin_ps": burst_result["ck1_margin"] * 1e12,
               "first_bits_shift_max_ps": first["worst"] * 1e12,
               "first_bit0_shift_ps": first["bit0"] * 1e12, "first_bit1_shift_ps": first["bit1"] * 1e12,
               "first_bits_margin_ps": first["margin"] * 1e12,
               "settled_offset_r_ps": first["settled"]["r"] * 1e12,
               "settled_offset_f_ps": first["settled"]["f"] * 1e12,
               "eye_height_mv": sampler_eye[0] * 1e3, "eye_width_ui": min(e[1] for e in eyes.values()),
               "energy_fj_per_bit": energy,
               "pad_eye_height_mv": pad[0] * 1e3, "pad_eye_width_ui": min(e[1] for e in pads.values()),
               "strobe_delay_ps": strobe_delay(waves, corner.vdd, bursts[0]) * 1e12,
               "strobe_delay_model_ps": expected_delay(curves, setting.sdl, setting.deskew) * 1e12,
               "aperture_ps": timing.aperture * 1e12,
               "threshold_r_mv": timing.threshold["r"] * 1e3, "threshold_f_mv": timing.threshold["f"] * 1e3}
    return ReadRun(figures, bursts, burst, window)


def extreme_bursts(corner: Corner, workers: int = 4) -> list:
    """The burst run at the line's and the deskew's end codes, for the divider's delayed clear.

    The codes are the logic's, trained on the model as in the lane bench. Each run then moves
    the DQ lines against the strobe by the change of the path's delay (from the
    block curves), so every strobe edge still samples the bit that it samples at
    the trained codes and only the strobe side's timing moves.
    """
    from concurrent.futures import ThreadPoolExecutor

    from . import training

    folder = corner.workdir
    trained = training.train(corner, folder)
    curves, values = trained.curves, trained.codes
    dvt = curves["mismatch"]
    sdl, skew = np.asarray(curves["sdl"]), np.asarray(curves["deskew"]["clk"])
    fastest, slowest = int(np.argmin(sdl)), int(np.argmax(sdl))
    trained_delay = sdl[values["code_sdl"]] + skew[values["code_deskew"]]

    def one(case):
        sdl_code, deskew_code = case
        shift = sdl[sdl_code] + skew[deskew_code] - trained_delay
        setting = Setting(values["code_ref_r"], values["code_ref_f"], values["code_trim"], sdl_code,
                          deskew_code)
        bursts = [Burst(burst.victim, burst.aggressors, burst.start, shift) for burst in read_bursts()]
        waves = run_lane(corner, folder / f"bursts_{sdl_code}_{deskew_code}", setting, dvt, bursts,
                         bursts[-1].last_edge + 1.5e-9, BURST_WAVES,
                         f"lane on two BL16 read bursts, sdl code {sdl_code}, deskew code {deskew_code}")
        clocks = burst_clocks(waves, corner.vdd, bursts, expected_delay(curves, sdl_code, deskew_code))
        result = {"sdl": sdl_code, "deskew": deskew_code, "shift_ps": shift * 1e12,
                  "sent": sum(stimulus.TOGGLING_PREAMBLE_CYCLES + len(burst.victim) // 2 + 1 for burst in bursts),
                  "strobe_edges": sum(clocks["pad_edges"]), "clk_edges": sum(clocks["clk_edges"]),
                  "outside": after_release(clocks["outside"], bursts)}
        try:
            result.update(compare_bursts(waves, corner.vdd, bursts))
        except (ValueError, SpiceError) as failure:
            result["failure"] = str(failure)
        return result

    cases = [(values["code_sdl"], values["code_deskew"]), (fastest, 0), (fastest, deskew.CODES - 1),
             (slowest, 0), (slowest, deskew.CODES - 1)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, cases))
