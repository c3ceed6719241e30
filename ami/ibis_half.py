"""Linear IBIS half and the deconvolution by it"""

from dataclasses import dataclass

import numpy as np

from model.response import SAMPLES_PER_UI, STEP, UI

# FFT grid of the linear responses: 20 MHz steps, which the channel's AC run shares, and a 2.5 ps
# time step, so the record is 50 ns long
FREQUENCY_STEP = 20e6
POINTS = int(round(1 / (FREQUENCY_STEP * STEP)))

# The termination that the IBIS half is linearised into: each pin into 50 Ohm to the bench receiver's
# preset coupling voltage, VDD/2
TERMINATION_OHMS = 50.0

# Window around the run's edge in which the filter may move faster than the UI, held straight between
# 5 ps points, from 1 UI before the run's step response crosses half its final value to 1.5 UI after
EDGE_BEFORE_UI = 1.0
EDGE_AFTER_UI = 1.5
EDGE_KNOT = 2

# Tikhonov search range, relative to the fit's trace over the penalty's
LAMBDA_RANGE = (1e-10, 1e0)
LAMBDA_POINTS = 100


class HalfError(ValueError):
    pass


@dataclass
class IbisHalf:
    """Each pin as a Thevenin source of resistance r whose voltage swings by swing over a linear edge
    of rise seconds (0 to 100 %), then C_comp at the die, the package's series R and L to the pin and
    C_pkg at the pin. A symbol s moves padp's source by +s swing / 2 and padn's by -s swing / 2."""
    r: float
    swing: float
    rise: float
    c_comp: float
    r_pkg: float
    l_pkg: float
    c_pkg: float

    def __post_init__(self):
        for name in ("r", "swing", "rise", "l_pkg"):
            if not getattr(self, name) > 0:
                raise HalfError(f"the IBIS half needs a positive {name}, not {getattr(self, name)!r}")
        for name in ("c_comp", "r_pkg", "c_pkg"):
            if not getattr(self, name) >= 0:
                raise HalfError(f"the IBIS half's {name} must not be negative")


def slope_at(voltage, current, at):
    """dI/dV of a table at a voltage, from its neighbouring points."""
    index = int(np.clip(np.searchsorted(voltage, at), 1, voltage.size - 1))
    return (current[index] - current[index - 1]) / (voltage[index] - voltage[index - 1])


def operating_point(voltage, current, termination_v, ohms=TERMINATION_OHMS):
    """Pin voltage and small-signal resistance of one state of the pin into ohms to termination_v.

    current is into the pin against the pin voltage. The point is where the current into the pin
    equals the termination's current into it, (termination_v - V) / ohms.
    """
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3 or np.any(np.diff(voltage) <= 0):
        raise HalfError("an I-V sweep needs rising voltages and one current for each")
    balance = current - (termination_v - voltage) / ohms
    changes = np.nonzero(np.diff(np.sign(balance)) != 0)[0]
    if changes.size != 1:
        raise HalfError(f"the state meets the termination {changes.size} times in the sweep, not once")
    index = changes[0]
    fraction = balance[index] / (balance[index] - balance[index + 1])
    point = voltage[index] + fraction * (voltage[index + 1] - voltage[index])
    conductance = slope_at(voltage, current, point)
    if not conductance > 0:
        raise HalfError(f"the pin's current falls with its voltage at {point:.4f} V")
    return float(point), float(1 / conductance)


def linearise(voltage, pullup, pulldown, vdd, ramp_rise, ramp_fall, c_comp, package, ohms=TERMINATION_OHMS):
    """The IBIS half of one corner, linearised into the termination.

    r is the mean of the pull-up's and the pull-down's small-signal resistance at their operating points,
    and the swing is set so that the linear half gives the same pin levels there. The edge takes the
    20 to 80 % time of the mean [Ramp] over 0.6, as a simulator draws it. package holds r_pkg, l_pkg, c_pkg.
    """
    high, r_high = operating_point(voltage, pullup, vdd / 2, ohms)
    low, r_low = operating_point(voltage, pulldown, vdd / 2, ohms)
    r = (r_high + r_low) / 2
    swing = (high - low) * (r + ohms) / ohms
    rise = np.mean([seconds for _, seconds in (ramp_rise, ramp_fall)]) / 0.6
    half = IbisHalf(r, swing, float(rise), c_comp, *package)
    return half, {"high_v": high, "low_v": low, "r_high_ohm": r_high, "r_low_ohm": r_low}


def frequencies(points=POINTS, step=FREQUENCY_STEP):
    return step * np.arange(points // 2 + 1)


def load_admittance(count, ohms=TERMINATION_OHMS):
    """2 x 2 admittance of the two pins each into ohms to AC ground, at count frequencies."""
    return np.broadcast_to(np.eye(2) / ohms, (count, 2, 2)).astype(complex)


def pin_voltages(half, frequency, admittance):
    """Pin voltages for the differential source (+1/2, -1/2) at each frequency, with the pins loaded by
    admittance (2 x 2 at each frequency). At 0 Hz the inductor is a short."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * np.pi * frequency
    source = np.array([0.5, -0.5])
    result = np.zeros((frequency.size, 2), dtype=complex)
    for index, w in enumerate(omega):
        if w == 0:
            series = 1 / (half.r + half.r_pkg)
            matrix = series * np.eye(2) + admittance[index]
            result[index] = np.linalg.solve(matrix, series * source)
            continue

        # Solve die and pin nodes: die (0, 1), pin (2, 3)
        package = 1 / (half.r_pkg + 1j * w * half.l_pkg)
        matrix = np.zeros((4, 4), dtype=complex)
        matrix[:2, :2] = (1 / half.r + 1j * w * half.c_comp + package) * np.eye(2)
        matrix[:2, 2:] = -package * np.eye(2)
        matrix[2:, :2] = -package * np.eye(2)
        matrix[2:, 2:] = (package + 1j * w * half.c_pkg) * np.eye(2) + admittance[index]
        drive = np.concatenate([source / half.r, np.zeros(2)])
        result[index] = np.linalg.solve(matrix, drive)[2:]
    return result


def edge_spectrum(frequency, rise, step=STEP):
    """Spectrum of a unit edge of rise seconds, differenced once on the step grid: the response to it
    is the change of the step response over each sample."""
    frequency = np.asarray(frequency, dtype=float)
    ramp = np.sinc(frequency * rise) * np.exp(-1j * np.pi * frequency * rise)
    sample = step * np.sinc(frequency * step) * np.exp(-1j * np.pi * frequency * step)
    return ramp * sample


def step_increments(transfer, half, step=STEP, points=POINTS):
    """Increments a[n] - a[n - 1] of the response a to a unit symbol step through transfer (per unit
    differential source), with the half's swing and edge, on the step grid."""
    frequency = frequencies(points, 1 / (points * step))
    spectrum = half.swing * np.asarray(transfer) * edge_spectrum(frequency, half.rise, step)
    return np.fft.irfft(spectrum, points) * (points / (points * step))


def reference_increments(half, ohms=TERMINATION_OHMS, step=STEP, points=POINTS):
    """Increments of the half's differential pad response into the termination alone."""
    frequency = frequencies(points, 1 / (points * step))
    pins = pin_voltages(half, frequency, load_admittance(frequency.size, ohms))
    return step_increments(pins[:, 0] - pins[:, 1], half, step, points)


def channel_increments(half, frequency, scattering, ohms=TERMINATION_OHMS, step=STEP, points=POINTS):
    """Increments of the far-end differential response through a four-port (padp, padn, chp, chn)
    whose far ports are terminated in their own reference, which must be ohms.

    scattering is given on frequency, which must be the FFT grid without 0 Hz up to some highest
    frequency; above it the response is taken as zero, and at 0 Hz the lowest point's real part stands
    in, the coupling capacitors' corner lying far below the grid step.
    """
    grid = frequencies(points, 1 / (points * step))
    frequency = np.asarray(frequency, dtype=float)
    count = frequency.size
    if count < 2 or np.any(np.abs(frequency - grid[1:count + 1]) > 1e-6 * grid[1]):
        raise HalfError("the four-port's frequencies are not the FFT grid from its first step")
    scattering = np.asarray(scattering, dtype=complex)
    if scattering.shape != (count, 4, 4) or not np.all(np.isfinite(scattering)):
        raise HalfError("the four-port needs a finite 4 x 4 matrix at every frequency")

    # Terminate the far ports in the reference, so they reflect nothing
    near, far = scattering[:, :2, :2], scattering[:, 2:, :2]
    identity = np.eye(2)[None, :, :]
    reflection = np.concatenate([near[:1].real.astype(complex), near])
    forward = np.concatenate([far[:1].real.astype(complex), far])
    admittance = np.linalg.solve((identity + reflection).transpose(0, 2, 1),
                                 (identity - reflection).transpose(0, 2, 1)).transpose(0, 2, 1) / ohms
    pins = pin_voltages(half, grid[:count + 1], admittance)

    # Far-end voltages: b = S_far a and a = (I + S_near)^-1 V_pin at unit reference
    incident = np.linalg.solve(identity + reflection, pins[:, :, None])
    far_end = (forward @ incident)[:, :, 0]
    transfer = np.zeros(grid.size, dtype=complex)
    transfer[:count + 1] = far_end[:, 0] - far_end[:, 1]
    return step_increments(transfer, half, step, points)


def hold(values, samples=SAMPLES_PER_UI):
    """One-UI hold: the sum of the last samples values at each sample."""
    return np.convolve(np.asarray(values, dtype=float), np.ones(samples))[:len(values)]


def toeplitz_lower(column, size):
    column = np.asarray(column, dtype=float)[:size]
    column = np.concatenate([column, np.zeros(size - column.size)])
    index = np.arange(size)[:, None] - np.arange(size)[None, :]
    return np.where(index >= 0, column[np.clip(index, 0, size - 1)], 0.0)


def normalise(symbol, samples=SAMPLES_PER_UI):
    """The symbol response scaled so that its step response ends at 1 over its last UI, and the scale."""
    step = np.array(symbol, dtype=float)
    for index in range(samples, step.size):
        step[index] += step[index - samples]
    settled = float(np.mean(step[-samples:]))
    if not settled > 0:
        raise HalfError(f"the step response settles at {settled:g}, not above 0")
    return np.asarray(symbol, dtype=float) / settled, settled


def ffe(symbol, pre, post, slices=30, samples=SAMPLES_PER_UI):
    """(main s(t - UI) - pre s(t) - post s(t - 2 UI)) / 30 with main = 30 - pre - post."""
    symbol = np.asarray(symbol, dtype=float)
    main = slices - pre - post
    length = symbol.size + 2 * samples
    shaped = np.zeros(length)
    shaped[samples:samples + symbol.size] += main * symbol
    shaped[:symbol.size] -= pre * symbol
    shaped[2 * samples:] -= post * symbol
    return shaped / slices


def run_matrix(bits, rows, first, taps, samples=SAMPLES_PER_UI):
    """Rows of the linear model of a run: the grid sample at row r (counted from the launch of bit 0)
    is c + sum_m p[m] x[r, m], with p the pulse from grid sample first and x the symbols that each of
    its samples meets."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    rows = np.asarray(rows)
    offset = rows - first
    if np.any(offset < 0):
        raise HalfError("a compared row lies before the pulse's first sample")
    phase, newest = offset % samples, offset // samples
    matrix = np.zeros((rows.size, taps))
    for tap in range(taps):
        lag = tap // samples
        wanted = (tap % samples) == phase
        sent = newest - lag
        if np.any(wanted & ((sent < 0) | (sent >= symbols.size))):
            raise HalfError("a compared row needs a symbol that was not sent")
        matrix[wanted, tap] = symbols[np.clip(sent[wanted], 0, symbols.size - 1)]
    return matrix


def phase_sum_constraint(length, samples=SAMPLES_PER_UI):
    """Rows that hold every sampling phase's sum of a response equal to phase 0's, with a last
    column of zeros for the offset."""
    constraint = np.zeros((samples - 1, length + 1))
    for phase in range(1, samples):
        constraint[phase - 1, phase:length:samples] = 1.0
        constraint[phase - 1, 0:length:samples] -= 1.0
    return constraint


def difference_penalty(length, order=2):
    """Rows of the order-th difference of a response, with a last column of zeros for the offset."""
    rows = np.diff(np.eye(length), n=order, axis=0)
    return np.column_stack([rows, np.zeros(rows.shape[0])])


def step_matrix(length, samples=SAMPLES_PER_UI):
    """The step response u[n] = sum over k >= 0 of s[n - samples k] as a matrix on s."""
    lag = np.arange(length)[:, None] - np.arange(length)[None, :]
    return ((lag >= 0) & (lag % samples == 0)).astype(float)


def edge_middle(pulse, samples=SAMPLES_PER_UI):
    """First sample at which the step response of a pulse reaches half its final value."""
    step = step_matrix(len(pulse), samples) @ np.asarray(pulse, dtype=float)
    final = float(np.mean(step[-samples:]))
    if not final > 0:
        raise HalfError(f"the run's step response settles at {final:g}, not above 0")
    return int(np.nonzero(step >= final / 2)[0][0])


def edge_window(middle, samples=SAMPLES_PER_UI):
    """First and last sample of the window from EDGE_BEFORE_UI before middle to EDGE_AFTER_UI after it."""
    return middle - int(round(EDGE_BEFORE_UI * samples)), middle + int(round(EDGE_AFTER_UI * samples))


def straight_spans(length, window, samples=SAMPLES_PER_UI):
    """Spans (start, stop, knot spacing) that hold a step response straight between UI points outside
    the window and between EDGE_KNOT samples inside it."""
    low, high = window
    if low < 0 or high > length - 2 * samples:
        raise HalfError(f"the edge window from sample {low} to {high} does not fit in {length} samples")
    first = low % samples
    spans = [(first, low, samples), (low, high, EDGE_KNOT), (high, length, samples)]
    return ([(0, first, first)] if first > 1 else []) + spans


def straight_step_constraint(length, start, stop, spacing, samples=SAMPLES_PER_UI):
    """Rows that hold the step response of s to straight lines between knots spacing samples apart,
    from sample start up to sample stop, with a last column of zeros for the offset."""
    step = step_matrix(length, samples)
    rows = []
    for knot in range(start, min(stop, length - 1) - spacing + 1, spacing):
        for offset in range(1, spacing):
            weight = offset / spacing
            rows.append(step[knot + offset] - (1 - weight) * step[knot] - weight * step[knot + spacing])
    rows = np.array(rows).reshape(-1, length)
    return np.column_stack([rows, np.zeros(rows.shape[0])])


def deconvolve_run(bits, rows, observed, first, increments, length, lam=None, level=None,
                   samples=SAMPLES_PER_UI, spans=()):
    """Symbol response s of the filter behind the IBIS half, straight from a run: the observed grid
    samples are c + the run's symbols through increments * s, solved by Tikhonov-regularised least
    squares with lambda from generalised cross-validation unless given. s holds every sampling
    phase's step response equal, as a linear time-invariant filter must, which the run's own
    unconstrained solution does not at the edge phases. With level given, that step response is held
    at level. The last UI of s is held at zero, because with equal phases alone the fit puts the
    phases' differences there, 4 % of the peak at tt. Returns s, c, lambda and the fitted samples.

    The penalty is on the second difference of s. The half's edge passes almost nothing near the
    grid's Nyquist frequency, so a penalty on s itself leaves a sample-to-sample ripple of a few % in
    s that the half hides and a simulator on another grid does not.

    With spans given (start, stop, knot spacing), the step response of s is held to straight lines
    between the knots of each span. The run's data leaves the multiples of the bit rate free up to the
    grid's Nyquist frequency, because the UI's hold passes nothing there, and the fit fills them with
    the edges' nonlinearity: a ripple at the UI that lasts to the end of the response, 5.8 % of the
    step at ss_hot, and a gain that rises near 200 GHz at ff_cold.
    """
    from scipy import linalg

    observed = np.asarray(observed, dtype=float)
    model = run_matrix(bits, rows, first, length, samples) @ toeplitz_lower(increments, length)
    model = np.column_stack([model, np.ones(observed.size)])

    # Solve on the constraint's null space, from the least-norm point that meets it
    constraint = np.vstack([phase_sum_constraint(length, samples), np.eye(length + 1)[length - samples:length]])
    for span in spans:
        constraint = np.vstack([constraint, straight_step_constraint(length, *span, samples=samples)])
    target = np.zeros(constraint.shape[0])
    if level is not None:
        row = np.zeros(length + 1)
        row[0:length:samples] = 1.0
        constraint, target = np.vstack([constraint, row]), np.append(target, level)
    start = np.linalg.lstsq(constraint, target, rcond=None)[0]
    basis = linalg.null_space(constraint)
    reduced = model @ basis
    residual = observed - model @ start
    penalty = difference_penalty(length)
    smoothing = (penalty @ basis).T @ (penalty @ basis)
    pulled = (penalty @ basis).T @ (penalty @ start)
    normal = reduced.T @ reduced
    projected = reduced.T @ residual

    def solve(value):
        return np.linalg.solve(normal + value * smoothing, projected - value * pulled)

    # Choose lambda by generalised cross-validation over a log scan
    if lam is None:
        scale = np.trace(normal) / np.trace(smoothing)
        best = np.inf
        for exponent in np.linspace(*np.log10(LAMBDA_RANGE), LAMBDA_POINTS):
            value = scale * 10.0 ** exponent
            inverse = np.linalg.solve(normal + value * smoothing, normal)
            error = residual - reduced @ solve(value)
            score = observed.size * float(error @ error) / (observed.size - np.trace(inverse)) ** 2
            if score < best:
                best, lam = score, value
    solution = start + basis @ solve(lam)
    return solution[:-1], float(solution[-1]), float(lam), model @ solution
