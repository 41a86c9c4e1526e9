"""The bench channel: a lossy three-line coupled RLGC line and its analytic response.

Every value is per metre of a 40 mm line. The skin effect is the rational fit
R_dc + sum of R_k || L_k to R_dc * sqrt(1 + j f / f_s), and the dielectric is a
Djordjevic-Sarkar constant loss tangent fitted by series R-C (Debye) branches
beside the shunt C. The ladder in channel/ discretises exactly these branches,
so the analytic line below is the same line without the lumping.
"""

import numpy as np
from scipy.optimize import nnls

LENGTH = 40e-3
Z0 = 40.0
DELAY = 250e-12
F_REF = 4e9
SECTIONS = 40
TERMINATION = 40.0

# skin and dielectric (RDC in ohm/m), with the skin corner set for 5.0 dB at F_REF on the victim
RDC = 75.0
SKIN_CORNER = 12.74e6
SKIN_POLES = (0.1e9, 1.3e9, 20e9)
TAN_DELTA = 0.04
DEBYE_BAND = (10e6, 100e9)
DIELECTRIC_POLES = (1.3e9, 22e9)

# coupling between neighbours, as fractions of the self values at F_REF
MUTUAL_L = 0.12
MUTUAL_C = 0.08

FIT_BAND = (50e6, 15e9)


def skin_ideal(f):
    return RDC * np.sqrt(1 + 1j * np.asarray(f, float) / SKIN_CORNER)


def dielectric_ideal(f):
    """Relative permittivity excess over its high-frequency value (Djordjevic-Sarkar)."""
    low, high = DEBYE_BAND
    span = np.log(high / low)
    delta = TAN_DELTA * span / (np.pi / 2)
    f = np.asarray(f, float)
    return delta * np.log((high + 1j * f) / (low + 1j * f)) / span


def _fit(columns, target, weight):
    a = columns * weight[:, None]
    b = target * weight
    values, _ = nnls(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]))
    return values


def _fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def skin_branches():
    """(R, L) per metre of each parallel R-L cell in series with RDC and the external L."""
    f = _fit_grid()
    s = 1j * f
    columns = np.stack([s / (s + pole) for pole in SKIN_POLES], axis=1)
    resistances = _fit(columns, skin_ideal(f) - RDC, 1 / np.abs(skin_ideal(f)))
    return [(r, r / (2 * np.pi * pole)) for r, pole in zip(resistances, SKIN_POLES)]


def dielectric_branches():
    """(fraction of the ground C, pole in Hz) of each series R-C branch."""
    f = _fit_grid()
    s = 1j * f
    columns = np.stack([pole / (s + pole) for pole in DIELECTRIC_POLES], axis=1)
    fractions = _fit(columns, dielectric_ideal(f), f / F_REF + 0.1)
    return list(zip(fractions, DIELECTRIC_POLES))


SKIN = skin_branches()
DIELECTRIC = dielectric_branches()


def internal_impedance(f):
    """Series impedance per metre apart from the external inductance."""
    s = 2j * np.pi * np.asarray(f, float)
    z = np.full_like(s, RDC)
    for r, l in SKIN:
        z = z + s * l * r / (r + s * l)
    return z


def permittivity_excess(f):
    s = 1j * np.asarray(f, float)
    return sum(fraction * pole / (s + pole) for fraction, pole in DIELECTRIC)


def line_constants(lines=3):
    """External L, coupling factor, ground C of each line and mutual C, per metre.

    L and C are set so that each line alone has Z0 and DELAY at F_REF, counting
    the internal inductance and the permittivity excess at that frequency.
    """
    omega = 2 * np.pi * F_REF
    l_self = Z0 * DELAY / LENGTH
    c_self = DELAY / Z0 / LENGTH
    l_ext = l_self - internal_impedance(F_REF).imag / omega
    c_mutual = MUTUAL_C * c_self if lines > 1 else 0.0
    scale = 1 + permittivity_excess(F_REF).real
    neighbours = [(i > 0) + (i < lines - 1) for i in range(lines)]
    c_ground = [(c_self - n * c_mutual) / scale for n in neighbours]
    coupling = MUTUAL_L * l_self / l_ext
    return {"l_ext": l_ext, "coupling": coupling, "c_ground": c_ground, "c_mutual": c_mutual}


def rlgc_matrices(f, lines=3):
    """Series Z and shunt Y matrices per metre, shape (len(f), lines, lines)."""
    f = np.atleast_1d(np.asarray(f, float))
    s = 1j * 2 * np.pi * f
    constants = line_constants(lines)
    inductance = np.eye(lines) * constants["l_ext"]
    capacitance = np.diag(constants["c_ground"]).astype(complex)
    for i in range(lines - 1):
        inductance[i, i + 1] = inductance[i + 1, i] = constants["coupling"] * constants["l_ext"]
    mutual = np.zeros((lines, lines))
    for i in range(lines - 1):
        mutual[i, i] += constants["c_mutual"]
        mutual[i + 1, i + 1] += constants["c_mutual"]
        mutual[i, i + 1] = mutual[i + 1, i] = -constants["c_mutual"]
    z = s[:, None, None] * inductance + internal_impedance(f)[:, None, None] * np.eye(lines)
    ground = (1 + permittivity_excess(f))[:, None, None] * capacitance
    y = s[:, None, None] * (ground + mutual)
    return z, y


def chain_matrix(f, lines=3):
    """[V; I] at the near end from [V; I] at the far end, current flowing towards the far end.

    This is expm([[0, Z], [Y, 0]] * LENGTH), built from the modes of ZY. Batched
    expm was avoided because its small threaded matrix products ran a hundred
    times slower on a loaded machine.
    """
    z, y = rlgc_matrices(f, lines)
    product = np.einsum("fij,fjk->fik", z, y)
    squares, modes = np.linalg.eig(product)
    inverse = np.linalg.inv(modes)
    gamma = np.sqrt(squares) * LENGTH
    small = np.abs(gamma) < 1e-8
    cosh = np.cosh(gamma)
    sinh = np.where(small, LENGTH, np.sinh(gamma) / np.where(small, 1, gamma) * LENGTH)

    def function(values):
        return np.einsum("fij,fj,fjk->fik", modes, values, inverse)

    c_zy, s_zy = function(cosh), function(sinh)
    c_yz, s_yz = c_zy.transpose(0, 2, 1), s_zy.transpose(0, 2, 1)
    return np.block([[c_zy, np.einsum("fij,fjk->fik", z, s_yz)],
                     [np.einsum("fij,fjk->fik", y, s_zy), c_yz]])


def terminated(f, lines=3, drive=None, resistance=TERMINATION):
    """Near- and far-end voltages for a unit source behind `resistance` on line `drive`.

    Every other end is loaded by `resistance`. Returns (near, far), each of
    shape (len(f), lines).
    """
    drive = lines // 2 if drive is None else drive
    chain = chain_matrix(f, lines)
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    source = np.zeros(lines)
    source[drive] = 1.0
    total = a + b / resistance + resistance * c + d
    far = np.linalg.solve(total, np.broadcast_to(source, (len(chain), lines))[..., None])[..., 0]
    near = np.einsum("fij,fj->fi", a + b / resistance, far)
    return near, far


def s21(f, lines=3):
    """Insertion S21 of the victim (middle line), every end 40 ohm, pads left out."""
    _, far = terminated(f, lines)
    return 2 * far[:, lines // 2]


def crosstalk(f):
    """Near- and far-end crosstalk from one neighbour (line 1 driven) to the victim."""
    near, far = terminated(f, 3, drive=0)
    return 2 * near[:, 1], 2 * far[:, 1]


def response(time, source, lines=3, f_max=200e9):
    """Victim far-end voltage for a source waveform sampled on the uniform grid `time`.

    The source sits behind 40 ohm at the near end. The waveform should settle
    to its first value well before the end of the grid, because the FFT wraps.
    """
    step = time[1] - time[0]
    spectrum = np.fft.rfft(source - source[0])
    f = np.fft.rfftfreq(len(time), step)
    transfer = np.zeros(len(f), complex)
    keep = f <= f_max
    _, far = terminated(f[keep], lines)
    transfer[keep] = far[:, lines // 2]
    dc = transfer[0].real
    return np.fft.irfft(spectrum * transfer, len(time)) + source[0] * dc
