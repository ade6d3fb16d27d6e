# Nerquad loop model

import bisect
import dataclasses
import math

import control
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

    def system(self):
        """Z_trans as a control.StateSpace from pump current to vctrl."""
        a, b, c = self.state_space()
        return control.ss(a, b, c, 0.0)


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
    if np.any(np.diff(freq) <= 0):
        raise ModelError("the frequencies must rise strictly")
    return freq, z_in, z_trans


def fit_filter(freq, z_in, z_trans, guess, band, bound=math.inf, max_evaluations=2000):
    """Fit R1, C1, C2, R3, C3 to .ac data of Z_in and Z_trans inside band = (low, high) in Hz.

    Least squares on log(Z_model / Z_measured), whose real part is the
    log of the magnitude ratio and whose imaginary part is the phase
    difference, so every frequency and both curves weigh alike. Only the
    measured points inside the band count, at least five. Returns the
    fitted Filter and the worst |Z_model / Z_measured - 1| there, and
    raises if that exceeds bound.
    """
    freq, z_in, z_trans = _complex_data(freq, z_in, z_trans)
    low, high = band
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than five measured points lie from {low:.3g} Hz to {high:.3g} Hz")
    if not isinstance(guess, Filter):
        guess = Filter(*guess)
    freq, z_in, z_trans = freq[inside], z_in[inside], z_trans[inside]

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

    # Worst relative error of both curves
    worst = max(np.max(np.abs(fitted.input_impedance(freq) / z_in - 1.0)),
                np.max(np.abs(fitted.transimpedance(freq) / z_trans - 1.0)))
    if not worst <= bound:
        raise ModelError(f"the filter fit misses the measured impedance by {100 * worst:.1f}% "
                         f"from {low:.3g} Hz to {high:.3g} Hz, more than {100 * bound:.1f}%")
    return fitted, float(worst)


class Tuning:
    """One band of the oscillator, f(vctrl) from measured points, rising or falling.

    The sign of the gain is that of the measured curve. Between the points
    the curve is a monotone piecewise cubic (PCHIP). Beyond the ends it
    continues as a straight line with the end slope, for up to reach
    times the measured span, and raises further out.
    """

    def __init__(self, vctrl, freq, reach=0.2):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
            raise ModelError("a tuning curve needs two or more matched (vctrl, freq) points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise ModelError("the tuning points hold values that are not finite")
        if np.any(freq <= 0):
            raise ModelError("the tuning frequencies must be positive")
        order = np.argsort(vctrl)
        vctrl, freq = vctrl[order], freq[order]
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("the tuning points repeat a vctrl value")
        steps = np.diff(freq)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ModelError("the frequency must rise or fall strictly with vctrl")
        self.vctrl = vctrl
        self.freq = freq
        self.sign = 1.0 if steps[0] > 0 else -1.0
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

    @property
    def span(self):
        """Lowest and highest frequency of the measured points."""
        return float(self.freq.min()), float(self.freq.max())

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
        """Signed df/dv in Hz/V, positive when the frequency rises with vctrl."""
        if np.ndim(v) == 0:
            return self.frequency_and_slope(float(v))[1]
        v = np.asarray(v, dtype=float)
        self._check(v)
        inside = np.clip(v, self.low, self.high)
        return np.where(v < self.low, self._end_slope[0],
                        np.where(v > self.high, self._end_slope[1], self._slope(inside)))

    def lock_point(self, f_target):
        """The vctrl at which f(vctrl) = f_target, inside the measured span."""
        low, high = self.span
        if not low <= f_target <= high:
            raise ModelError(f"{f_target / 1e9:.6f} GHz lies outside the band "
                             f"({low / 1e9:.6f} GHz to {high / 1e9:.6f} GHz)")
        return scipy.optimize.brentq(lambda v: self.frequency(v) - f_target,
                                     self.low, self.high, xtol=1e-15, maxiter=200)


class Dynamics:
    """Tuning dynamics of the varactor gates, f = f_static(v_eff) with

    V_eff(s) = V(s) (1 + s/wz) / (1 + s/wp),

    so the fast gain is wp/wz of the static one. No pole and zero given
    means v_eff = vctrl.
    """

    def __init__(self, pole_hz=None, zero_hz=None):
        if (pole_hz is None) != (zero_hz is None):
            raise ModelError("give both the pole and the zero of the tuning, or neither")
        self.pole_hz = None if pole_hz is None else _positive("pole_hz", pole_hz)
        self.zero_hz = None if zero_hz is None else _positive("zero_hz", zero_hz)

    @property
    def ratio(self):
        """Fast over static gain, wp/wz."""
        return 1.0 if self.pole_hz is None else self.pole_hz / self.zero_hz

    def response(self, f):
        s = _laplace(f)
        if self.pole_hz is None:
            return np.ones_like(s)
        return (1.0 + s / (2 * np.pi * self.zero_hz)) / (1.0 + s / (2 * np.pi * self.pole_hz))

    def system(self):
        if self.pole_hz is None:
            return control.ss([], [], [], 1.0)
        wp, wz = 2 * np.pi * self.pole_hz, 2 * np.pi * self.zero_hz
        return control.ss([[-wp]], [[wp]], [[1.0 - wp / wz]], wp / wz)


class Pump:
    """Pump current into vpump against vpump, with up alone and with dn alone asserted.

    Both currents are signed as measured: positive flows into vpump. The
    table is interpolated linearly and held at its end values beyond it.
    """

    def __init__(self, vpump_points, up_amps, dn_amps):
        vpump = np.asarray(vpump_points, dtype=float)
        up = np.asarray(up_amps, dtype=float)
        dn = np.asarray(dn_amps, dtype=float)
        if vpump.ndim != 1 or vpump.size < 1 or up.shape != vpump.shape or dn.shape != vpump.shape:
            raise ModelError("vpump_points, up_amps and dn_amps must be equal one-dimensional arrays")
        if not all(np.all(np.isfinite(values)) for values in (vpump, up, dn)):
            raise ModelError("the pump points hold values that are not finite")
        if np.any(np.diff(vpump) <= 0):
            raise ModelError("the pump points must rise strictly in vpump")
        self.vpump = vpump
        self.up_amps = up
        self.dn_amps = dn
        self.full_scale = float(max(np.max(np.abs(up)), np.max(np.abs(dn))))
        self._points = [float(v) for v in vpump]
        self._up = [float(a) for a in up]
        self._dn = [float(a) for a in dn]

    def _lookup(self, table, v):
        points = self._points
        if v <= points[0]:
            return table[0]
        if v >= points[-1]:
            return table[-1]
        index = bisect.bisect_right(points, v) - 1
        share = (v - points[index]) / (points[index + 1] - points[index])
        return table[index] + share * (table[index + 1] - table[index])

    def up(self, v):
        """Current into vpump while up alone is asserted, in A."""
        if np.ndim(v) == 0:
            return self._lookup(self._up, float(v))
        return np.interp(v, self.vpump, self.up_amps)

    def dn(self, v):
        """Current into vpump while dn alone is asserted, in A."""
        if np.ndim(v) == 0:
            return self._lookup(self._dn, float(v))
        return np.interp(v, self.vpump, self.dn_amps)

    def icp(self, v):
        """Signed pump gain current (up - dn)/2, positive when up sources current."""
        return 0.5 * (self.up(v) - self.dn(v))

    def output(self, v, up_on, dn_on):
        """Current into vpump for one vpump and the two switch states."""
        current = 0.0
        if up_on:
            current += self._lookup(self._up, v)
        if dn_on:
            current += self._lookup(self._dn, v)
        return current


def detector_current(pump, v, offsets, f_ref, both_on, skew=0.0):
    """Mean pump current of an ideal type-4 detector against feedback-minus-reference offset.

    A lagging feedback edge leaves up on for the offset plus both_on and
    dn for both_on, a leading one the reverse. The detector acts on the
    reference edge skew after it crosses half the supply (see Loop).
    """
    offsets = np.asarray(offsets, dtype=float) - skew
    up_time = np.maximum(offsets, 0.0) + both_on
    dn_time = np.maximum(-offsets, 0.0) + both_on
    return f_ref * (pump.up(v) * up_time + pump.dn(v) * dn_time)


class Admittance:
    """Pump output admittance at vpump, measured by .ac with the pump idle, with up alone and with dn alone on.

    The idle pump loads vpump all the time. In lock both switches conduct
    for the both-on time of every reference period, so the loop sees

    Y = Y_idle + d (Y_up + Y_dn - 2 Y_idle),  d = both_on * f_ref.

    Between the measured frequencies each curve is interpolated linearly
    in log frequency as a conductance and a capacitance. Beyond them the
    end point's conductance and capacitance are held, because the noise
    shaping runs a decade past the .ac sweep on either side.
    """

    def __init__(self, freq, up, dn, idle):
        freq = np.asarray(freq, dtype=float)
        curves = [np.asarray(values, dtype=complex) for values in (up, dn, idle)]
        if freq.ndim != 1 or freq.size < 2 or any(values.shape != freq.shape for values in curves):
            raise ModelError("the admittance needs equal one-dimensional frequency, up, dn and idle arrays")
        if not all(np.all(np.isfinite(values)) for values in curves):
            raise ModelError("the admittance holds values that are not finite")
        _laplace(freq)
        if np.any(np.diff(freq) <= 0):
            raise ModelError("the admittance's frequencies must rise strictly")
        self.freq = freq
        self.up, self.dn, self.idle = curves

    def _interpolate(self, values, f):
        f = np.asarray(f, dtype=float)
        _laplace(f)
        log_f, log_grid = np.log(np.clip(f, self.freq[0], self.freq[-1])), np.log(self.freq)
        conductance = np.interp(log_f, log_grid, values.real)
        capacitance = np.interp(log_f, log_grid, values.imag / (2 * np.pi * self.freq))
        return conductance + 2j * np.pi * f * capacitance

    def conducting(self, f):
        """Y_up + Y_dn - 2 Y_idle at f in S, what the switches add while both conduct."""
        return self._interpolate(self.up + self.dn - 2 * self.idle, f)

    def idle_admittance(self, f):
        """Y_idle at f in S."""
        return self._interpolate(self.idle, f)

    def idle_capacitance(self, f):
        """Capacitance of the idle pump at one frequency, Im(Y_idle) / (2 pi f)."""
        return float(np.imag(self.idle_admittance(float(f)))) / (2 * np.pi * float(f))


def pumped_vpump(filter, pump, conducting, times, up_windows, dn_windows, v0):
    """vpump of the filter, at rest at v0, under pump pulses with its conducting branches (see Core).

    Each branch conducts over its windows, a list of (start, stop). The
    pump's current is taken at vpump at the start of each step.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("the pulse run needs one-dimensional times, rising strictly")
    r1, c1, c2, r3, c3 = filter.values()
    propagators = {}
    state = np.full(4, float(v0))
    vpump = [state[1]]
    for index in range(times.size - 1):
        h = times[index + 1] - times[index]
        middle = times[index] + 0.5 * h
        up_on, dn_on = (any(low <= middle < high for low, high in windows) for windows in (up_windows, dn_windows))
        extra = (conducting[0] if up_on else 0.0) + (conducting[1] if dn_on else 0.0)

        # Step exactly with the current held, on the network that Core steps
        if extra not in propagators:
            propagators[extra] = _Propagator(*network(Filter(r1, c1, c2 + extra, r3, c3), Dynamics()), h)
        state, _ = propagators[extra].step(state, (pump.output(state[1], up_on, dn_on), 0.0), h)
        vpump.append(state[1])
    return np.array(vpump)


def margins(freq, open_loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a sampled open loop, through control.

    The highest gain crossing counts, above which the loop has no gain left.
    A loop of positive feedback gives a negative margin.
    """
    freq = np.asarray(freq, dtype=float)
    open_loop = np.asarray(open_loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != open_loop.shape or freq.size < 3:
        raise ModelError("margins need equal one-dimensional frequency and response arrays")
    response = control.frd(open_loop, 2 * np.pi * freq)
    _, phase_margins, _, _, crossings, _ = control.stability_margins(response, returnall=True, method="frd")
    if len(crossings) == 0:
        raise ModelError(f"the loop gain never passes unity between {freq[0]:.3g} Hz and {freq[-1]:.3g} Hz")
    index = int(np.argmax(crossings))
    return float(crossings[index]) / (2 * np.pi), float(phase_margins[index])


class Loop:
    """Charge-pump loop: pump, filter, oscillator band with its dynamics and a divider by n_div."""

    def __init__(self, filter, pump, tuning, n_div=24, f_ref=100e6, both_on=0.5e-9, dynamics=None, admittance=None,
                 skew=0.0, conducting=(0.0, 0.0)):
        """skew is the time by which the detector acts on the reference edge later than on the feedback edge,
        each counted from its crossing of half the supply at the detector's input: the two inputs' own delays
        and edges, and any charge the pump gives at zero offset beyond its mismatch, put as a time. A
        positive skew makes the loop settle with the feedback edge that much behind the reference. conducting
        holds the capacitances that the up and dn branches add to vpump while they conduct (see Core)."""
        if int(n_div) != n_div or n_div < 1:
            raise ModelError("n_div must be a positive whole number")
        self.admittance = admittance
        self.filter = filter
        self._time_filter = None
        self.idle_crossover = None
        self.pump = pump
        self.tuning = tuning
        self.dynamics = dynamics or Dynamics()
        self.n_div = int(n_div)
        self.f_ref = _positive("f_ref", f_ref)
        self.both_on = float(both_on)
        if not (0 <= self.both_on < 0.5 / self.f_ref):
            raise ModelError("both_on must lie between zero and half a reference period")
        self.skew = float(skew)
        self.conducting = tuple(float(value) for value in conducting)
        if not abs(self.skew) < 0.05 / self.f_ref:
            raise ModelError("the detector's skew must stay within 5% of a reference period")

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
        """Signed static tuning gain in Hz/V."""
        return float(self.tuning.slope(v_lock))

    def gain(self, v_lock):
        """icp * kvco / n_div, positive for negative feedback."""
        return self.icp(v_lock) * self.kvco(v_lock) / self.n_div

    def shunt(self, f):
        """Pump admittance that the loop sees at vpump, Y_idle + both_on * f_ref * (Y_up + Y_dn - 2 Y_idle), or zero."""
        if self.admittance is None:
            return np.zeros(np.shape(f), dtype=complex)
        return self.admittance.idle_admittance(f) + self.both_on * self.f_ref * self.admittance.conducting(f)

    @property
    def time_filter(self):
        """The filter of the time-domain model, with the idle pump as a capacitance on C2.

        The state-space model cannot hold a measured admittance, so it takes
        the idle pump's capacitance at the crossover of the exact loop at
        the lock point, and leaves out its conductance and the switches'
        share while both conduct. The frequency-domain figures use the
        whole measured shunt.
        """
        if self.admittance is None:
            return self.filter
        if self._time_filter is None:
            crossover, _ = self.bandwidth_and_margin(self.lock_point())
            idle = self.admittance.idle_capacitance(crossover)
            if not self.filter.c2 + idle > 0:
                raise ModelError(f"the idle pump's capacitance of {idle * 1e12:.3f} pF at {crossover / 1e6:.2f} MHz "
                                 f"leaves C2 without a positive value")
            r1, c1, c2, r3, c3 = self.filter.values()
            self._time_filter = Filter(r1, c1, c2 + idle, r3, c3)
            self.idle_crossover = crossover
        return self._time_filter

    def open_loop(self, f, v_lock, impedance=None):
        """G(f) = icp * kvco * D(f) * Z_trans(f) / ((1 + Y(f) Z_in(f)) * n_div * j*2*pi*f).

        kvco is in Hz/V. The PFD gain icp/(2*pi) and the oscillator gain
        2*pi*kvco in rad/s/V each carry a 2*pi, and the two cancel. Both are
        signed, so G is negative feedback when up raises the frequency.
        Y is the pump's shunt at vpump. impedance, if given, is (Z_in,
        Z_trans) at f in place of the fitted filter's.
        """
        s = _laplace(f)
        if impedance is None:
            z_in, z_trans = self.filter.input_impedance(f), self.filter.transimpedance(f)
        else:
            z_in, z_trans = impedance
        return self.gain(v_lock) * self.dynamics.response(f) * z_trans / ((1 + self.shunt(f) * z_in) * s)

    def bandwidth_and_margin(self, v_lock, points_per_decade=400):
        """Unity-gain frequency f_c in Hz and phase margin 180 + arg G(f_c) in degrees."""
        low, high = math.log10(self.f_ref) - 6, math.log10(self.f_ref) + 1
        grid = np.logspace(low, high, int((high - low) * points_per_decade) + 1)
        return margins(grid, self.open_loop(grid, v_lock))

    def open_loop_system(self, v_lock):
        """G(s) as a control.StateSpace on the time-domain filter, the idle pump on C2."""
        integrator = control.tf([1.0], [1.0, 0.0])
        return control.series(self.time_filter.system(), self.dynamics.system(), integrator) * self.gain(v_lock)

    def closed_loop(self, v_lock):
        """Closed-loop transfer functions as control.StateSpace objects on the time-domain filter.

        reference: output phase over reference phase, N G/(1 + G), low-pass.
        oscillator: output phase over free-running oscillator phase, 1/(1 + G), high-pass.
        pump: output phase (rad) over pump noise current into vpump (A).
        control: output phase (rad) over a noise voltage in series with vctrl (V).
        error: phase error at the PFD over reference phase, 1/(1 + G).
        """
        open_loop = self.open_loop_system(v_lock)
        sensitivity = control.feedback(1.0, open_loop)
        oscillator_phase = control.series(self.dynamics.system(), control.tf([2 * np.pi * self.kvco(v_lock)], [1.0, 0.0]))
        return {
            "reference": control.feedback(open_loop, 1.0) * self.n_div,
            "oscillator": sensitivity,
            "pump": control.series(self.time_filter.system(), oscillator_phase, sensitivity),
            "control": control.series(oscillator_phase, sensitivity),
            "error": sensitivity,
        }

    def closed_loop_step(self, t, step_s, v_lock):
        """Phase error e(t) = t_fb - t_ref after the reference edges are delayed by step_s at t = 0.

        e = -step_s * 1/(1 + G) in the linear model, so e(0) = -step_s and e settles to zero.
        """
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if np.any(t < 0) or not np.all(np.isfinite(t)):
            raise ModelError("step response times must be zero or positive")
        system = control.ss(self.closed_loop(v_lock)["error"])
        states = system.A.shape[0]

        # Carry the unit step as an extra state so that no inverse is needed
        augmented = np.zeros((states + 1, states + 1))
        augmented[:states, :states] = system.A
        augmented[:states, states] = system.B[:, 0]
        start = np.zeros(states + 1)
        start[states] = 1.0
        response = [float((system.C @ (scipy.linalg.expm(augmented * time) @ start)[:states])[0] + system.D[0, 0])
                    for time in t]
        return -step_s * np.asarray(response)


def search_band(tunings, f_target, v_park, bits=3):
    """Band code from the successive approximation done with the filter parked at v_park.

    Each bit, highest first, is set in the trial code and cleared again
    when the oscillator at v_park is then slower than f_target, because a
    higher code is a lower band. The search ends in the highest code whose
    band still reaches f_target at v_park, so with a positive gain the
    lock point lies at or below v_park, less than one band step from it.
    """
    if len(tunings) != 2 ** bits:
        raise ModelError(f"{bits} bits need {2 ** bits} tuning curves, not {len(tunings)}")
    return search_codes(lambda code: tunings[code].frequency(v_park), f_target, bits)


def search_codes(frequency_at_park, f_target, bits=3):
    """The same search on frequency_at_park(code), the oscillator's frequency at v_park in one band.

    Only the codes the search tries are asked for, one a bit.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency_at_park(trial) >= f_target:
            code = trial
    return code


class _Propagator:
    """Exact network step with constant inputs, from the exponential of
    [[A, B, 0], [0, 0, 0], [c, 0, 0]] * h (Van Loan), which also gives the integral of c x."""

    def __init__(self, a, b, c, fixed_step):
        states, inputs = b.shape

        # Scale the input columns and the integral row to the size of A, because
        # expm loses the small blocks of a badly balanced matrix
        size = np.linalg.norm(a, 1)
        columns = np.linalg.norm(b, axis=0)
        self.input_scale = np.where(columns > 0, columns / size, 1.0)
        self.area_scale = size / np.linalg.norm(c)
        self.states = states
        self.matrix = np.zeros((states + inputs + 1, states + inputs + 1))
        self.matrix[:states, :states] = a
        self.matrix[:states, states:states + inputs] = b / self.input_scale
        self.matrix[-1, :states] = c * self.area_scale
        self.fixed_step = fixed_step
        self.fixed = scipy.linalg.expm(self.matrix * fixed_step)

    def step(self, state, inputs, h):
        """Network state after h seconds and the integral of c x over them."""
        exponential = self.fixed if h == self.fixed_step else scipy.linalg.expm(self.matrix * h)
        start = np.concatenate([state, np.asarray(inputs) * self.input_scale, [0.0]])

        # Multiply elementwise because a BLAS call this small costs more than the product
        end = (exponential * start).sum(axis=1)
        return end[:self.states], end[-1] / self.area_scale


def _parked(a, b, filter, conductance):
    """Add the park switches from C1 and C2 to vpark, the last input column of b."""
    a, b = a.copy(), b.copy()
    for node, capacitance in ((0, filter.c1), (1, filter.c2)):
        a[node, node] -= conductance / capacitance
        b[node, -1] = conductance / capacitance
    return a, b


def network(filter, dynamics, park_tau=None):
    """State matrices of filter and tuning lag, x = (v(C1), vpump, vctrl, v_gate).

    Inputs are the pump current into vpump and vpark. With park_tau, C1 and
    C2 are each pulled toward vpark through one switch conductance, chosen
    so that the slowest mode of the parked filter has the time constant
    park_tau. The output row gives v_eff = r vctrl + (1 - r) v_gate, r the
    fast-to-static ratio.
    """
    a3, b3, _ = filter.state_space()
    a = np.zeros((4, 4))
    a[:3, :3] = a3
    b = np.zeros((4, 2))
    b[:3, 0] = b3[:, 0]
    ratio = dynamics.ratio
    if dynamics.pole_hz is not None:
        wp = 2 * np.pi * dynamics.pole_hz
        a[3, 2], a[3, 3] = wp, -wp
    if park_tau is not None:
        rate = 1.0 / _positive("park_tau", park_tau)

        def slowest(log_conductance):
            parked, _ = _parked(a3, b, filter, math.exp(log_conductance))
            return -np.max(np.linalg.eigvals(parked).real) / rate - 1.0

        # vctrl follows a parked vpump through R3 and C3 at best, so no switch parks faster
        if rate >= 0.5 / (filter.r3 * filter.c3):
            raise ModelError(f"no park switch gives a time constant as short as {park_tau:.3g} s")
        low, high = math.log(filter.c1 * rate * 1e-6), math.log(filter.c1 * rate * 1e6)
        conductance = math.exp(scipy.optimize.brentq(slowest, low, high, xtol=1e-12))
        a, b = _parked(a, b, filter, conductance)
    c = np.array([0.0, 0.0, ratio, 1.0 - ratio])
    return a, b, c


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


def _crossing(propagator, state, inputs, f0, slope, remaining, h, iterations=60):
    """Time tau in (0, h] at which f0*tau + slope*(integral of v_eff - v0*tau) = remaining.

    Returns tau with the network state and the integral of v_eff at tau.
    """
    c = propagator.matrix[-1, :propagator.states] / propagator.area_scale
    v0 = float(c @ state)
    low, high = 0.0, h
    tau = min(h, remaining / f0) if f0 > 0 else h
    for _ in range(iterations):
        end, area = propagator.step(state, inputs, tau)
        error = f0 * tau + slope * (area - v0 * tau) - remaining
        if error >= 0:
            high = tau
        else:
            low = tau
        rate = f0 + slope * (float(c @ end) - v0)
        trial = tau - error / rate if rate > 0 else -1.0
        if abs(trial - tau) < 1e-19:
            return tau, end, area

        # Bisect where Newton would leave the bracket
        if not low < trial < high:
            trial = 0.5 * (low + high)
        tau = trial
    raise ModelError(f"feedback edge not found in {iterations} iterations")


PUMP_TOLERANCE = 0.02
PUMP_SHORTEST_STEP = 1e-12


class Core:
    """Event-driven loop: type-4 PFD with its flag samplers, pump, filter, oscillator and divider.

    Time runs from one event to the next: a reference edge, a feedback edge,
    the PFD's reset both_on after its second edge, a flag sample, the
    oscillator's start, or at most max_step. Between events the pump
    current is held at its value at the interval's start, the network is
    stepped exactly, and the oscillator is linearised about v_eff at the
    start, phase += f(v0) h + df/dv(v0) (integral of v_eff - v0 h), and
    the step is halved until the pump's current moves by at most 2% of its
    largest value over it. The
    oscillator phase is kept as whole cycles plus a fraction, and a
    feedback edge is given each time it passes a whole multiple of n_div.

    While a switch steers its current into vpump, its branch adds the
    capacitance conducting = (up, dn) to C2. The branch node moves with
    vpump, and its charge goes to the dump node when the switch opens, so
    a pulse that moves vpump by dv delivers its charge less c dv.

    Inputs are attributes that hold between calls of advance: en, cal,
    band, pfd_clear and reference (see set_inputs).
    """

    def __init__(self, filter, pump, tunings, n_div, f_ref, both_on, reference_edge,
                 dynamics=None, vpark=None, park_tau=None, start_delay=0.0,
                 sample_delays=(1e-9, 1e-9), state0=None, fb_phase0=0.0, max_step=1e-9,
                 conducting=(0.0, 0.0)):
        self.pump = pump
        self.tunings = list(tunings)
        self.n_div = int(n_div)
        self.period = 1.0 / _positive("f_ref", f_ref)
        self.both_on = float(both_on)
        self.reference_edge = reference_edge
        self.vpark = vpark
        self.start_delay = float(start_delay)
        self.sample_up, self.sample_dn = (float(delay) for delay in sample_delays)
        if max_step <= 0:
            raise ModelError("max_step must be positive")
        self.max_step = max_step

        # Network with and without the park switches, and with each conducting branch
        dynamics = dynamics or Dynamics()
        self.conducting = tuple(float(value) for value in conducting)
        if len(self.conducting) != 2 or not all(math.isfinite(value) and value >= 0 for value in self.conducting):
            raise ModelError("conducting holds the up and dn branches' capacitances, zero or positive")
        self._filter, self._dynamics, self._park_tau = filter, dynamics, park_tau
        self._propagators = {}
        self._propagator(False, False, False)
        if park_tau is not None:
            self._propagator(True, False, False)
        self._output = network(filter, dynamics)[2]

        # Set the network state, gates settled on vctrl
        state = np.asarray(state0, dtype=float)
        if state.shape == (3,):
            state = np.append(state, state[2])
        if state.shape != (4,):
            raise ModelError("state0 holds v(C1), vpump, vctrl and optionally v_gate")
        self.state = state

        # Set the oscillator phase as whole cycles and a fraction
        if fb_phase0 < 0:
            raise ModelError("fb_phase0 must not be negative")
        self.whole, self.fraction = _carry(0, fb_phase0 * self.n_div)
        self.target = (self.whole // self.n_div + 1) * self.n_div

        self.time = 0.0
        self.en = True
        self.cal = False
        self.band = 0
        self.pfd_clear = False
        self.reference = True
        self.started_at = -math.inf
        self.up = self.dn = False
        self.reset_at = math.inf
        self.up_late = self.dn_late = 0
        self._samples_up = []
        self._samples_dn = []
        self.ref_index = 0
        self.next_ref = reference_edge(0)
        self.ref_edges, self.fb_edges, self.vctrl_at_ref, self.freq_at_ref = [], [], [], []
        self.last_error = math.nan
        self._unpaired_fb = None

    def _propagator(self, parked, up_on, dn_on):
        """Network step for the park switches and the conducting branches, built on first use."""
        extra = (self.conducting[0] if up_on else 0.0) + (self.conducting[1] if dn_on else 0.0)
        key = (parked, extra)
        if key not in self._propagators:
            r1, c1, c2, r3, c3 = self._filter.values()
            loaded = Filter(r1, c1, c2 + extra, r3, c3) if extra else self._filter
            self._propagators[key] = _Propagator(*network(loaded, self._dynamics, self._park_tau if parked else None),
                                                 self.max_step)
        return self._propagators[key]

    @property
    def running(self):
        """Bias and oscillator up: en high for at least the start delay."""
        return self.en and self.time >= self.started_at + self.start_delay

    @property
    def v_eff(self):
        return float(self._output @ self.state)

    def frequency(self):
        """Oscillator frequency now, zero while it is not running."""
        if not self.running:
            return 0.0
        return self.tunings[self.band].frequency_and_slope(self.v_eff)[0]

    def set_inputs(self, en=None, cal=None, band=None, pfd_clear=None, reference=None):
        """Change inputs at the present time; None leaves one as it is."""
        if en is not None:
            en = bool(en)
            if en and not self.en:
                self.started_at = self.time
            self.en = en
        if cal is not None:
            cal = bool(cal)
            if cal and self._park_tau is None:
                raise ModelError("cal needs the park time constant")
            self.cal = cal
        if band is not None:
            if int(band) != band or not 0 <= band < len(self.tunings):
                raise ModelError(f"band {band} is not one of 0 to {len(self.tunings) - 1}")
            self.band = int(band)
        if pfd_clear is not None:
            self.pfd_clear = bool(pfd_clear)
            if self.pfd_clear:
                self.up = self.dn = False
                self.reset_at = math.inf
        if reference is not None:
            reference = bool(reference)
            if reference and not self.reference:
                while self.next_ref <= self.time:
                    self.ref_index += 1
                    self.next_ref = self.reference_edge(self.ref_index)
            self.reference = reference

    def _next_event(self):
        events = [self.reset_at]
        if self.reference:
            events.append(self.next_ref)
        if self._samples_up:
            events.append(self._samples_up[0])
        if self._samples_dn:
            events.append(self._samples_dn[0])
        if self.en and self.time < self.started_at + self.start_delay:
            events.append(self.started_at + self.start_delay)
        return min(events)

    def advance(self, t_end):
        """Run from self.time to t_end with the inputs held."""
        if t_end < self.time:
            raise ModelError(f"time runs forward only: {t_end} is before {self.time}")
        while self.time < t_end or (self.reference and self.next_ref == self.time == t_end):
            self._interval(t_end)

    def _interval(self, t_end):
        t = self.time
        h, t_next = self.max_step, t + self.max_step
        for event in (self._next_event(), t_end):
            if event - t <= h:
                h, t_next = event - t, event
        h = max(h, 0.0)

        # Pump current and park input for this interval
        running = self.running
        parked = running and self.cal
        pumping = running and not self.cal
        current = self.pump.output(self.state[1], self.up, self.dn) if pumping else 0.0
        inputs = (current, self.vpark if parked else 0.0)
        propagator = self._propagator(parked, pumping and self.up, pumping and self.dn)

        # Step the network, halving the step where vpump moves the pump's current by more than
        # its tolerance, so that a pump running into its rail stops there instead of passing it
        end, area = propagator.step(self.state, inputs, h)
        while current and h > PUMP_SHORTEST_STEP:
            moved = abs(self.pump.output(end[1], self.up, self.dn) - current)
            if moved <= PUMP_TOLERANCE * self.pump.full_scale:
                break
            h *= 0.5
            t_next = t + h
            end, area = propagator.step(self.state, inputs, h)
        fb_edge = False
        if running:
            v0 = self.v_eff
            f0, slope = self.tunings[self.band].frequency_and_slope(v0)
            advance = f0 * h + slope * (area - v0 * h)
            remaining = (self.target - self.whole) - self.fraction

            # Stop the interval at a feedback edge
            if advance >= remaining and h > 0:
                fb_edge = True
                h, end, area = _crossing(propagator, self.state, inputs, f0, slope, remaining, h)
                t_next = t + h
                advance = f0 * h + slope * (area - v0 * h)
                self.target += self.n_div

            # Carry the root finder's residual on, so that it never accumulates over edges
            self.whole, self.fraction = _carry(self.whole, self.fraction + advance)
        self.state = end
        self.time = t_next
        self._events(fb_edge)

    def _events(self, fb_edge):
        t = self.time

        # Clear the PFD before new edges are taken
        if t >= self.reset_at:
            self.up = self.dn = False
            self.reset_at = math.inf

        # Sample the flags
        while self._samples_up and self._samples_up[0] <= t:
            self._samples_up.pop(0)
            self.up_late = int(self.up)
        while self._samples_dn and self._samples_dn[0] <= t:
            self._samples_dn.pop(0)
            self.dn_late = int(self.dn)

        if fb_edge:
            self.fb_edges.append(t)
            if not self.pfd_clear:
                self.dn = True
            self._samples_dn.append(t + self.sample_dn)
            self._pair_feedback(t)
        if self.reference and t >= self.next_ref:
            self.ref_edges.append(t)
            self.vctrl_at_ref.append(float(self.state[2]))
            self.freq_at_ref.append(self.frequency())
            if not self.pfd_clear:
                self.up = True
            self._samples_up.append(t + self.sample_up)
            self._pair_reference(t)
            self.ref_index += 1
            self.next_ref = self.reference_edge(self.ref_index)
        if self.up and self.dn and self.reset_at == math.inf:
            self.reset_at = t + self.both_on

    def _pair_feedback(self, t):
        """Pair a feedback edge with the last reference edge if it lies within half a period."""
        if self._unpaired_fb is not None:
            self.last_error = math.nan
        if self.ref_edges and t - self.ref_edges[-1] <= 0.5 * self.period:
            self.last_error = t - self.ref_edges[-1]
            self._unpaired_fb = None
        else:
            self._unpaired_fb = t

    def _pair_reference(self, t):
        """Pair a reference edge with a feedback edge not yet paired that came within half a period."""
        if self._unpaired_fb is None:
            return
        if t - self._unpaired_fb <= 0.5 * self.period:
            self.last_error = self._unpaired_fb - t
        else:
            self.last_error = math.nan
        self._unpaired_fb = None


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
    """Event-driven run of the loop from t = 0 to t_stop, in lock mode (en high, cal low).

    The filter starts with every capacitor at vctrl0 (default the lock
    point), or at state0 = (v(C1), vpump, vctrl[, v_gate]). Reference rising
    edges fall at ref_first_edge + k / f_ref (default first edge one period
    in), and those due at or after step_at are delayed by step_s. The
    oscillator starts fb_phase0 feedback cycles into the divider. The
    detector acts on each reference edge the loop's skew after it; the
    trace holds the edges themselves.
    """
    period = 1.0 / loop.f_ref
    if t_stop <= 0:
        raise ModelError("t_stop must be positive")
    if abs(step_s) >= period / 2:
        raise ModelError("a reference step must stay within half a period")
    if ref_first_edge is None:
        ref_first_edge = period
    if state0 is not None and vctrl0 is not None:
        raise ModelError("give vctrl0 or state0, not both")
    if state0 is None:
        state0 = np.full(3, loop.lock_point() if vctrl0 is None else float(vctrl0))

    def reference_edge(index):
        nominal = ref_first_edge + index * period
        if step_at is not None and nominal >= step_at:
            return nominal + step_s + loop.skew
        return nominal + loop.skew

    core = Core(loop.time_filter, loop.pump, [loop.tuning], loop.n_div, loop.f_ref, loop.both_on,
                reference_edge, dynamics=loop.dynamics, state0=state0, fb_phase0=fb_phase0,
                max_step=max_step, conducting=loop.conducting)

    # Run half a period past t_stop to find the feedback edge of the last reference edge
    core.advance(t_stop + 0.5 * period + max(loop.skew, 0.0))
    ref_edges = np.asarray(core.ref_edges) - loop.skew
    fb_edges = np.asarray(core.fb_edges)
    errors = _pair_edges(ref_edges, fb_edges, period)
    keep = ref_edges <= t_stop
    return Trace(ref_edges=ref_edges[keep], fb_edges=fb_edges[fb_edges <= t_stop],
                 phase_error=errors[keep], vctrl=np.asarray(core.vctrl_at_ref)[keep],
                 osc_freq=np.asarray(core.freq_at_ref)[keep])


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


def slowest_time_constant(loop, v_lock):
    """Time constant of the slowest closed-loop pole, which the tail of a step response decays with."""
    rates = -np.real(control.poles(loop.closed_loop(v_lock)["error"]))
    if rates.size == 0 or not np.all(rates > 0):
        raise ModelError("the closed loop has a pole that does not decay")
    return float(1.0 / rates.min())


def settled_step(loop, v_lock, offset, share=0.02, fb_phase0=0.5, max_step=1e-9):
    """Settled error and settling time of the loop started as the loop bench starts its transistors.

    Every capacitor starts at v_lock and the reference's first edge comes
    offset after the first feedback edge. The run lasts 1 us and twelve
    time constants of the slowest pole, which leaves less than 1e-5 of the
    tail, and the mean of its last 20 cycles is the settled error. The
    settling time, counted from the first reference edge, is the last time
    the error lies more than share of the offset from that value. Returns
    (settled error, settling time, times from the first reference edge,
    errors).
    """
    first_feedback = (1.0 - fb_phase0) * loop.n_div / loop.tuning.frequency(v_lock)
    stop = 1e-6 + 12 * slowest_time_constant(loop, v_lock)
    trace = simulate(loop, stop, vctrl0=v_lock, ref_first_edge=first_feedback + offset, fb_phase0=fb_phase0,
                     max_step=max_step)
    paired = np.isfinite(trace.phase_error)
    if not paired[0] or np.count_nonzero(paired) < 40:
        raise ModelError("the model's step run lost its feedback edges")
    times, errors = trace.ref_edges[paired] - trace.ref_edges[0], trace.phase_error[paired]
    final = float(np.mean(errors[-20:]))
    outside = np.nonzero(np.abs(errors - final) > share * abs(offset))[0]
    settle = float(times[outside[-1]]) if outside.size else 0.0
    return final, settle, times, errors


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
