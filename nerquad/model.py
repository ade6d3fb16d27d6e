# Nerquad loop model

import bisect
import dataclasses
import math

import numpy as np
import scipy.linalg
import scipy.optimize
from scipy.interpolate import PchipInterpolator


class ModelError(ValueError):
    """The model cannot give what was asked for from its input."""


def _laplace(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be positive and finite")
    return 2j * np.pi * f


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be positive and finite, not {value}")
    return value


class Filter:
    """Passive loop filter.

    From the pump node vpump, R1 in series with C1 to ground and C2 to ground.
    R3 runs from vpump to vctrl, and C3 holds vctrl to ground.
    """

    NAMES = ("r1", "c1", "c2", "r3", "c3")

    def __init__(self, r1, c1, c2, r3, c3):
        self.r1 = _positive("r1", r1)
        self.c1 = _positive("c1", c1)
        self.c2 = _positive("c2", c2)
        self.r3 = _positive("r3", r3)
        self.c3 = _positive("c3", c3)

    def __repr__(self):
        return "Filter(" + ", ".join(f"{name}={getattr(self, name):.6g}" for name in self.NAMES) + ")"

    def values(self):
        return tuple(getattr(self, name) for name in self.NAMES)

    def input_impedance(self, f):
        """Z_in = V(vpump)/I = 1 / (s*C2 + 1/(R1 + 1/(s*C1)) + 1/(R3 + 1/(s*C3)))."""
        s = _laplace(f)
        admittance = (s * self.c2 + 1.0 / (self.r1 + 1.0 / (s * self.c1))
                      + 1.0 / (self.r3 + 1.0 / (s * self.c3)))
        return 1.0 / admittance

    def transimpedance(self, f):
        """Z_trans = V(vctrl)/I = Z_in / (1 + s*R3*C3)."""
        s = _laplace(f)
        return self.input_impedance(f) / (1.0 + s * self.r3 * self.c3)

    def state_space(self):
        """dx/dt = A x + B i and vctrl = C x, with x = (v(C1), vpump, vctrl).

        The pump current i flows into vpump. A is singular because the
        network has no DC path to ground and holds its charge, so never invert it.
        B is a (3, 1) column and C a (1, 3) row.
        """
        g1, g3 = 1.0 / self.r1, 1.0 / self.r3
        a = np.array([
            [-g1 / self.c1, g1 / self.c1, 0.0],
            [g1 / self.c2, -(g1 + g3) / self.c2, g3 / self.c2],
            [0.0, g3 / self.c3, -g3 / self.c3],
        ])
        b = np.array([[0.0], [1.0 / self.c2], [0.0]])
        c = np.array([[0.0, 0.0, 1.0]])
        return a, b, c


def _complex_data(freq, z_in, z_trans):
    freq = np.asarray(freq, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    z_trans = np.asarray(z_trans, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or z_in.shape != freq.shape or z_trans.shape != freq.shape:
        raise ModelError("freq, z_in and z_trans must be equal one-dimensional arrays of three or more points")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_trans))):
        raise ModelError("the impedances hold values that are not finite")
    if np.any(z_in == 0) or np.any(z_trans == 0):
        raise ModelError("an impedance of zero has no logarithm")
    _laplace(freq)
    return freq, z_in, z_trans


def fit_filter(freq, z_in, z_trans, guess, max_evaluations=2000):
    """Fit R1, C1, C2, R3, C3 to .ac data of Z_in and Z_trans.

    Least squares on log(Z_model / Z_measured), whose real part is the
    log of the magnitude ratio and whose imaginary part is the phase
    difference, so every frequency and both curves weigh alike.
    Returns the fitted Filter and the worst |Z_model / Z_measured - 1|.
    """
    freq, z_in, z_trans = _complex_data(freq, z_in, z_trans)
    if not isinstance(guess, Filter):
        guess = Filter(*guess)

    def residual(log_values):
        model = Filter(*np.exp(log_values))
        ratio = np.concatenate([model.input_impedance(freq) / z_in,
                                model.transimpedance(freq) / z_trans])
        logs = np.log(ratio)
        return np.concatenate([logs.real, logs.imag])

    # Fit in log space to keep the values positive and alike in scale
    result = scipy.optimize.least_squares(residual, np.log(guess.values()), method="lm",
                                          xtol=1e-15, ftol=1e-15, gtol=1e-15,
                                          max_nfev=max_evaluations)
    if result.status <= 0:
        raise ModelError(f"filter fit failed: {result.message}")
    fitted = Filter(*np.exp(result.x))

    # Report the worst relative error over both curves
    worst = max(np.max(np.abs(fitted.input_impedance(freq) / z_in - 1.0)),
                np.max(np.abs(fitted.transimpedance(freq) / z_trans - 1.0)))
    return fitted, float(worst)


class Tuning:
    """One band of the oscillator, f(vctrl) from measured points, falling with vctrl.

    Between the points the curve is a monotone piecewise cubic (PCHIP).
    Beyond the ends it continues as a straight line with the end slope,
    for up to reach times the measured span, and raises further out.
    """

    def __init__(self, vctrl, freq, reach=0.2):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
            raise ModelError("a tuning curve needs two or more matched (vctrl, freq) points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise ModelError("the tuning points hold values that are not finite")
        order = np.argsort(vctrl)
        vctrl, freq = vctrl[order], freq[order]
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("the tuning points repeat a vctrl value")
        if np.any(np.diff(freq) >= 0):
            raise ModelError("the frequency must fall strictly as vctrl rises")
        self.vctrl = vctrl
        self.freq = freq
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.reach = reach * (self.high - self.low)
        self._curve = PchipInterpolator(vctrl, freq, extrapolate=False)
        self._slope = self._curve.derivative()
        self._end_slope = (float(self._slope(self.low)), float(self._slope(self.high)))
        self._breaks = [float(x) for x in self._curve.x]
        self._pieces = [tuple(float(a) for a in column) for column in self._curve.c.T]

    def _check(self, v):
        if not np.all((v >= self.low - self.reach) & (v <= self.high + self.reach)):
            raise ModelError(f"vctrl {v} lies too far outside the tuning curve "
                             f"({self.low:.3f} V to {self.high:.3f} V)")

    def frequency_and_slope(self, v):
        """f(v) and df/dv at one vctrl, as plain floats for the event loop."""
        if not self.low - self.reach <= v <= self.high + self.reach:
            self._check(v)
        if v < self.low:
            return self.freq[0] + self._end_slope[0] * (v - self.low), self._end_slope[0]
        if v > self.high:
            return self.freq[-1] + self._end_slope[1] * (v - self.high), self._end_slope[1]
        index = min(max(bisect.bisect_right(self._breaks, v) - 1, 0), len(self._pieces) - 1)
        a, b, c, d = self._pieces[index]
        x = v - self._breaks[index]
        return ((a * x + b) * x + c) * x + d, (3.0 * a * x + 2.0 * b) * x + c

    def frequency(self, v):
        """Oscillator frequency f(v) in Hz."""
        if np.ndim(v) == 0:
            return self.frequency_and_slope(float(v))[0]
        v = np.asarray(v, dtype=float)
        self._check(v)
        inside = np.clip(v, self.low, self.high)
        end = np.where(v < self.low, self._end_slope[0], self._end_slope[1])
        return self._curve(inside) + end * (v - inside)

    def slope(self, v):
        """Signed df/dv in Hz/V (negative)."""
        if np.ndim(v) == 0:
            return self.frequency_and_slope(float(v))[1]
        v = np.asarray(v, dtype=float)
        self._check(v)
        inside = np.clip(v, self.low, self.high)
        return np.where(v < self.low, self._end_slope[0],
                        np.where(v > self.high, self._end_slope[1], self._slope(inside)))

    def gain(self, v):
        """Oscillator gain kvco = |df/dv| in Hz/V."""
        return np.abs(self.slope(v))

    def lock_point(self, f_target):
        """The vctrl at which f(vctrl) = f_target, inside the measured span."""
        if not (self.freq[-1] <= f_target <= self.freq[0]):
            raise ModelError(f"{f_target / 1e9:.6f} GHz lies outside the band "
                             f"({self.freq[-1] / 1e9:.6f} GHz to {self.freq[0] / 1e9:.6f} GHz)")
        return scipy.optimize.brentq(lambda v: self.frequency(v) - f_target,
                                     self.low, self.high, xtol=1e-15, maxiter=200)


def _horner(coefficients, x):
    total = 0.0
    for coefficient in coefficients:
        total = total * x + coefficient
    return total


class Pump:
    """Up and dn current magnitudes against the pump output voltage.

    Each is a quadratic through the points (a lower order for fewer points).
    up sinks current from vpump (lowers vctrl), dn sources it.
    """

    def __init__(self, vctrl_points, up_amps, dn_amps):
        vctrl = np.asarray(vctrl_points, dtype=float)
        up = np.asarray(up_amps, dtype=float)
        dn = np.asarray(dn_amps, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 1 or up.shape != vctrl.shape or dn.shape != vctrl.shape:
            raise ModelError("vctrl_points, up_amps and dn_amps must be equal one-dimensional arrays")
        if not all(np.all(np.isfinite(values)) for values in (vctrl, up, dn)):
            raise ModelError("the pump points hold values that are not finite")
        if np.unique(vctrl).size != vctrl.size:
            raise ModelError("the pump points repeat a vctrl value")
        if np.any(up < 0) or np.any(dn < 0):
            raise ModelError("up and dn are magnitudes and must not be negative")
        degree = min(2, vctrl.size - 1)
        self._up = [float(a) for a in (np.polyfit(vctrl, up, degree) if degree else up[:1])]
        self._dn = [float(a) for a in (np.polyfit(vctrl, dn, degree) if degree else dn[:1])]

    def up(self, v):
        """Current sunk from vpump while up is asserted, in A."""
        return np.polyval(self._up, v)

    def dn(self, v):
        """Current sourced into vpump while dn is asserted, in A."""
        return np.polyval(self._dn, v)

    def icp(self, v):
        """Pump current icp = (up + dn) / 2, in A."""
        return 0.5 * (self.up(v) + self.dn(v))

    def output(self, v, up_on, dn_on):
        """Current into vpump: dn(v)*dn_on - up(v)*up_on, for one vctrl."""
        current = 0.0
        if up_on:
            current -= _horner(self._up, v)
        if dn_on:
            current += _horner(self._dn, v)
        return current


class Loop:
    """Charge-pump loop: pump, filter, oscillator band and a divider by n_div."""

    def __init__(self, filter, pump, tuning, n_div=24, f_ref=100e6, both_on=0.5e-9):
        if int(n_div) != n_div or n_div < 1:
            raise ModelError("n_div must be a positive whole number")
        self.filter = filter
        self.pump = pump
        self.tuning = tuning
        self.n_div = int(n_div)
        self.f_ref = _positive("f_ref", f_ref)
        self.both_on = float(both_on)
        if not (0 <= self.both_on < 0.5 / self.f_ref):
            raise ModelError("both_on must lie between zero and half a reference period")

    @property
    def f_target(self):
        """Oscillator frequency in lock, n_div * f_ref."""
        return self.n_div * self.f_ref

    def lock_point(self):
        """The vctrl at which the oscillator runs at n_div * f_ref."""
        return self.tuning.lock_point(self.f_target)

    def icp(self, v_lock):
        return float(self.pump.icp(v_lock))

    def kvco(self, v_lock):
        return float(self.tuning.gain(v_lock))

    def open_loop(self, f, v_lock):
        """G(f) = icp * kvco * Z_trans(f) / (n_div * j*2*pi*f).

        kvco is in Hz/V. The PFD gain icp/(2*pi) and the oscillator gain
        2*pi*kvco in rad/s/V each carry a 2*pi, and the two cancel. Both
        polarities are inverted (up sinks, frequency falls with vctrl), so
        the loop is negative feedback with the magnitudes used here.
        """
        s = _laplace(f)
        return self.icp(v_lock) * self.kvco(v_lock) * self.filter.transimpedance(f) / (self.n_div * s)

    def bandwidth_and_margin(self, v_lock, points_per_decade=200):
        """Unity-gain frequency f_c in Hz, where |G(f_c)| = 1, and phase margin 180 + arg G(f_c) in degrees."""

        # Scan from far below to far above the loop for gain crossings
        grid = np.logspace(math.log10(self.f_ref) - 6, math.log10(self.f_ref) + 1, 7 * points_per_decade + 1)
        log_gain = np.log(np.abs(self.open_loop(grid, v_lock)))
        falling = np.nonzero((log_gain[:-1] >= 0) & (log_gain[1:] < 0))[0]
        if falling.size == 0:
            raise ModelError("the loop gain never falls through unity between "
                             f"{grid[0]:.3g} Hz and {grid[-1]:.3g} Hz")

        # Refine the highest crossing, above which the loop has no gain left
        index = falling[-1]
        log_fc = scipy.optimize.brentq(lambda x: math.log(abs(self.open_loop(10.0 ** x, v_lock))),
                                       math.log10(grid[index]), math.log10(grid[index + 1]),
                                       xtol=1e-13, maxiter=200)
        fc = 10.0 ** log_fc

        # Unwrap from low frequency, where Z_trans is a plain capacitor at -90 degrees
        scan = np.append(grid[:index + 1], fc)
        phase = np.unwrap(np.angle(self.filter.transimpedance(scan))) - 0.5 * np.pi
        return fc, 180.0 + math.degrees(phase[-1])

    def closed_loop_matrices(self, v_lock):
        """Linear loop with the feedback edge delay tau (s) as a fourth state.

        dx/dt = A x - B icp f_ref (tau - tau_ref) and dtau/dt = kvco vctrl / (n_div f_ref),
        so that E = tau - tau_ref = -tau_ref / (1 + G).
        """
        a, b, c = self.filter.state_space()
        gain_pump = self.icp(v_lock) * self.f_ref
        gain_osc = self.kvco(v_lock) / (self.n_div * self.f_ref)
        a_loop = np.zeros((4, 4))
        a_loop[:3, :3] = a
        a_loop[:3, 3] = -b[:, 0] * gain_pump
        a_loop[3, :3] = c[0] * gain_osc
        b_loop = np.zeros(4)
        b_loop[:3] = b[:, 0] * gain_pump
        return a_loop, b_loop

    def closed_loop_step(self, t, step_s, v_lock):
        """Phase error e(t) = t_fb - t_ref after the reference edges are delayed by step_s at t = 0.

        e = -step_s * 1/(1 + G) in the linear model, so e(0) = -step_s and e settles to zero.
        """
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if np.any(t < 0) or not np.all(np.isfinite(t)):
            raise ModelError("step response times must be zero or positive")
        a_loop, b_loop = self.closed_loop_matrices(v_lock)

        # Carry the constant input as a fifth state so that no inverse is needed
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = a_loop
        augmented[:4, 4] = b_loop * step_s
        start = np.zeros(5)
        start[4] = 1.0
        delay = np.array([(scipy.linalg.expm(augmented * time) @ start)[3] for time in t])
        return delay - step_s


def search_band(tunings, f_target, v_park, bits=3):
    """Band code from the successive approximation done with the filter parked at v_park.

    Each bit, highest first, is set in the trial code and cleared again
    when the oscillator at v_park is then slower than f_target, because a
    higher code is a lower band. The search ends in the highest code whose
    band still reaches f_target at v_park, so the lock point lies at or
    above v_park and less than one band step above it. With v_park half a
    band step below the window centre, that is the lock point nearest the centre.
    """
    if len(tunings) != 2 ** bits:
        raise ModelError(f"{bits} bits need {2 ** bits} tuning curves, not {len(tunings)}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if tunings[trial].frequency(v_park) >= f_target:
            code = trial
    return code


class _Propagator:
    """Exact filter step with a constant pump current, from the exponential of
    [[A, B, 0], [0, 0, 0], [C, 0, 0]] * h (Van Loan), which also gives the integral of vctrl."""

    def __init__(self, filter, fixed_step):
        a, b, c = filter.state_space()

        # Scale the input column and the integral row to the size of A, because
        # expm loses the small blocks of a badly balanced matrix
        size = np.linalg.norm(a, 1)
        self.input_scale = np.linalg.norm(b) / size
        self.area_scale = size / np.linalg.norm(c)
        self.matrix = np.zeros((5, 5))
        self.matrix[:3, :3] = a
        self.matrix[:3, 3] = b[:, 0] / self.input_scale
        self.matrix[4, :3] = c[0] * self.area_scale
        self.fixed_step = fixed_step
        self.fixed = scipy.linalg.expm(self.matrix * fixed_step)

    def step(self, state, current, h):
        """Filter state after h seconds and the integral of vctrl over them."""
        exponential = self.fixed if h == self.fixed_step else scipy.linalg.expm(self.matrix * h)
        start = np.array([state[0], state[1], state[2], current * self.input_scale, 0.0])

        # Multiply elementwise because a BLAS call this small costs more than the product
        end = (exponential * start).sum(axis=1)
        return end[:3], end[4] / self.area_scale


@dataclasses.dataclass
class Trace:
    """Record of a time-domain run, one row per reference edge.

    phase_error is the feedback edge minus the nearest reference edge (s),
    positive when the feedback lags, and NaN where no feedback edge lies
    within half a reference period. vctrl and osc_freq are taken at each
    reference edge.
    """

    ref_edges: np.ndarray
    fb_edges: np.ndarray
    phase_error: np.ndarray
    vctrl: np.ndarray
    osc_freq: np.ndarray


def _carry(whole, fraction):
    carry = math.floor(fraction)
    return whole + carry, fraction - carry


def _crossing(propagator, state, current, f0, slope, remaining, h, iterations=60):
    """Time tau in (0, h] at which f0*tau + slope*(integral of vctrl - v0*tau) = remaining.

    Returns tau with the filter state and the integral of vctrl at tau.
    """
    v0 = state[2]
    low, high = 0.0, h
    tau = min(h, remaining / f0)
    for _ in range(iterations):
        end, area = propagator.step(state, current, tau)
        error = f0 * tau + slope * (area - v0 * tau) - remaining
        if error >= 0:
            high = tau
        else:
            low = tau
        rate = f0 + slope * (end[2] - v0)
        trial = tau - error / rate if rate > 0 else -1.0
        if abs(trial - tau) < 1e-19:
            return tau, end, area

        # Bisect where Newton would leave the bracket
        if not low < trial < high:
            trial = 0.5 * (low + high)
        tau = trial
    raise ModelError(f"feedback edge not found in {iterations} iterations")


def _pair_edges(reference, feedback, period):
    """Feedback minus nearest reference edge for each reference edge, NaN beyond half a period."""
    errors = np.full(reference.size, np.nan)
    if feedback.size == 0:
        return errors
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    inside = np.abs(nearest) <= 0.5 * period
    errors[inside] = nearest[inside]
    return errors


def simulate(loop, t_stop, vctrl0=None, state0=None, ref_first_edge=None, fb_phase0=0.0,
             step_at=None, step_s=0.0, max_step=1e-9):
    """Event-driven run of the loop from t = 0 to t_stop.

    The filter starts with every capacitor at vctrl0 (default the lock
    point), or at state0 = (v(C1), vpump, vctrl). Reference rising edges
    fall at ref_first_edge + k / f_ref (default first edge one period in),
    and those due at or after step_at are delayed by step_s. The
    oscillator starts fb_phase0 feedback cycles into the divider, and a
    feedback edge is given each time its phase passes a whole multiple
    of n_div cycles. The PFD is type 4: a reference edge sets up, a feedback
    edge sets dn, and both clear both_on after the second one sets.
    Intervals are capped at max_step, over which the oscillator is
    linearised at the start: phase += f(v0)*h + df/dv(v0)*(integral of vctrl - v0*h).
    """
    period = 1.0 / loop.f_ref
    if t_stop <= 0 or max_step <= 0:
        raise ModelError("t_stop and max_step must be positive")
    if abs(step_s) >= period / 2:
        raise ModelError("a reference step must stay within half a period")
    if ref_first_edge is None:
        ref_first_edge = period

    # Set the filter state
    if state0 is not None and vctrl0 is not None:
        raise ModelError("give vctrl0 or state0, not both")
    if state0 is None:
        state = np.full(3, loop.lock_point() if vctrl0 is None else float(vctrl0))
    else:
        state = np.asarray(state0, dtype=float).copy()
        if state.shape != (3,):
            raise ModelError("state0 holds v(C1), vpump and vctrl")

    # Set the oscillator phase as whole cycles and a fraction
    if fb_phase0 < 0:
        raise ModelError("fb_phase0 must not be negative")
    whole, fraction = _carry(0, fb_phase0 * loop.n_div)
    target = (whole // loop.n_div + 1) * loop.n_div

    def reference_edge(index):
        nominal = ref_first_edge + index * period
        if step_at is not None and nominal >= step_at:
            return nominal + step_s
        return nominal

    propagator = _Propagator(loop.filter, max_step)
    pump, tuning = loop.pump, loop.tuning

    # Run half a period past t_stop to find the feedback edge of the last reference edge
    t_end = t_stop + 0.5 * period
    t = 0.0
    up = dn = False
    reset_at = math.inf
    ref_index = 0
    next_ref = reference_edge(0)
    ref_edges, fb_edges, vctrl, osc_freq = [], [], [], []

    while t < t_end:
        h, t_next = max_step, t + max_step
        for event in (next_ref, reset_at, t_end):
            if event - t <= h:
                h, t_next = event - t, event
        v0 = state[2]
        current = pump.output(state[1], up, dn)
        f0, slope = tuning.frequency_and_slope(v0)
        end, area = propagator.step(state, current, h)
        advance = f0 * h + slope * (area - v0 * h)
        remaining = (target - whole) - fraction

        # Stop the interval at a feedback edge
        fb_edge = advance >= remaining
        if fb_edge:
            h, end, area = _crossing(propagator, state, current, f0, slope, remaining, h)
            t_next = t + h
            advance = f0 * h + slope * (area - v0 * h)
            target += loop.n_div

        # Carry the root finder's residual on, so that it never accumulates over edges
        whole, fraction = _carry(whole, fraction + advance)
        state = end
        t = t_next

        # Clear the PFD before new edges are taken
        if t >= reset_at:
            up = dn = False
            reset_at = math.inf
        if fb_edge:
            fb_edges.append(t)
            dn = True
        if t >= next_ref:
            ref_edges.append(t)
            vctrl.append(state[2])
            osc_freq.append(tuning.frequency_and_slope(state[2])[0])
            up = True
            ref_index += 1
            next_ref = reference_edge(ref_index)
        if up and dn and reset_at == math.inf:
            reset_at = t + loop.both_on

    ref_edges = np.asarray(ref_edges)
    fb_edges = np.asarray(fb_edges)
    errors = _pair_edges(ref_edges, fb_edges, period)
    keep = ref_edges <= t_stop
    return Trace(ref_edges=ref_edges[keep], fb_edges=fb_edges[fb_edges <= t_stop],
                 phase_error=errors[keep], vctrl=np.asarray(vctrl)[keep],
                 osc_freq=np.asarray(osc_freq)[keep])


def phase_step_response(loop, step_s, cycles=200, v_lock=None, lead_cycles=4, max_step=1e-9):
    """Phase error per reference cycle after a reference phase step, starting in lock.

    The filter starts at v_lock with feedback and reference edges aligned.
    After lead_cycles reference edges, the reference edges are delayed by
    step_s, so the first error is -step_s. Returns the nominal times of
    the delayed reference edges from the step (k / f_ref) and the errors.
    """
    period = 1.0 / loop.f_ref
    if v_lock is None:
        v_lock = loop.lock_point()

    # Align the first feedback edge with the first reference edge
    cycles_per_period = loop.tuning.frequency(v_lock) * period / loop.n_div
    if not 0 < cycles_per_period <= 1:
        raise ModelError("the oscillator at v_lock is too fast to align with the first reference edge")
    step_at = (lead_cycles + 1) * period
    trace = simulate(loop, step_at + (cycles - 0.5) * period, vctrl0=v_lock,
                     ref_first_edge=period, fb_phase0=1.0 - cycles_per_period,
                     step_at=step_at, step_s=step_s, max_step=max_step)
    after = trace.ref_edges >= step_at + step_s - 0.25 * period
    errors = trace.phase_error[after]
    if errors.size != cycles:
        raise ModelError(f"expected {cycles} reference edges after the step, found {errors.size}")
    return np.arange(cycles) * period, errors


def _record(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ModelError(f"the {name} record needs equal one-dimensional times and errors")
    if times.size < 2:
        raise ModelError(f"the {name} record holds fewer than two reference edges")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError(f"the {name} record holds values that are not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"the times of the {name} record must rise strictly")
    return times, errors


def model_error_pct(times_a, errors_a, times_b, errors_b, step):
    """100 * max |e_a - e_b| / |step| over the reference edges that both records hold.

    Edges are matched within a quarter of the reference period. Inside the
    span that both records cover, every edge must have a partner.
    """
    times_a, errors_a = _record(times_a, errors_a, "first")
    times_b, errors_b = _record(times_b, errors_b, "second")
    if not (math.isfinite(step) and step != 0):
        raise ModelError("the step must be finite and not zero")
    tolerance = 0.25 * np.median(np.diff(times_a))

    # Keep the span that both records cover
    low = max(times_a[0], times_b[0]) - tolerance
    high = min(times_a[-1], times_b[-1]) + tolerance
    inside_a = (times_a >= low) & (times_a <= high)
    inside_b = (times_b >= low) & (times_b <= high)
    if not np.any(inside_a) or np.count_nonzero(inside_a) != np.count_nonzero(inside_b):
        raise ModelError("the two records do not hold the same reference edges")
    if np.any(np.abs(times_a[inside_a] - times_b[inside_b]) > tolerance):
        raise ModelError("the reference edges of the two records do not match")

    gap = np.abs(errors_a[inside_a] - errors_b[inside_b])
    return 100.0 * float(np.max(gap)) / abs(step)
