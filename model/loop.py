"""The sampled loop, one step per reference cycle, and its linear transfers."""

from math import pi

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

# Pump outputs stop this far from the rails: the node can't be pulled past a supply
RAIL_MARGIN = 0.0

# Band search: the last count window, clk periods (clk = fref/2)
NEIGHBOUR_WINDOW = 128
TAP_DIVIDE = 16

# Thevenin resistance of the preset divider with its switches (ks_lpf)
R_PRESET = 1.0e3


# FILTER

class Filter:
    """R + C1 and C2 on VCTRL, R3 to VTUNE and C3 there, driven by the pump current into VCTRL.

    The state is [VCTRL, C1 node, VTUNE]; each segment of constant current is advanced exactly by the
    matrix exponential of the state with its integral of VTUNE and the inputs appended.
    """

    def __init__(self, params):
        r, c1, c2, r3, c3 = params.r, params.c1, params.c2, params.r3, params.c3
        self.a = np.array([[-(1 / r + 1 / r3) / c2, 1 / (r * c2), 1 / (r3 * c2)],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        self.b = np.array([1 / c2, 0.0, 0.0])
        # preset: VCTRL and the C1 node each tied to the mid-supply divider
        self.a_preset = self.a.copy()
        self.a_preset[0, 0] -= 1 / (R_PRESET * c2)
        self.a_preset[1, 1] -= 1 / (R_PRESET * c1)
        self.b_mid = np.array([1 / (R_PRESET * c2), 1 / (R_PRESET * c1), 0.0])
        self.cache = {}

    def _matrix(self, duration, preset):
        key = (round(duration * 1e16), preset)
        if key not in self.cache:
            m = np.zeros((6, 6))
            m[:3, :3] = self.a_preset if preset else self.a
            m[:3, 4] = self.b
            if preset:
                m[:3, 5] = self.b_mid
            m[3, 2] = 1.0
            if len(self.cache) > 4096:
                self.cache.clear()
            self.cache[key] = expm(m * duration)
        return self.cache[key]

    def advance(self, state, duration, current, preset=False, v_mid=0.0):
        """State after DURATION of constant CURRENT, and the integral of VTUNE over it."""
        z = np.concatenate((state, [0.0, current, v_mid]))
        z = self._matrix(duration, preset) @ z
        return z[:3], z[3]


def segments(pulses, start, stop):
    """Split START..STOP at the pulses' edges: (begin, end, summed current) for each piece."""
    edges = {start, stop}
    for on, off, _ in pulses:
        edges.update(t for t in (on, off) if start < t < stop)
    edges = sorted(edges)
    pieces = []
    for begin, end in zip(edges, edges[1:]):
        middle = (begin + end) / 2
        pieces.append((begin, end, sum(current for on, off, current in pulses if on <= middle < off)))
    return pieces


# ONE REFERENCE CYCLE

class Loop:
    """State of the loop at a REFCK edge and the step to the next one.

    VCO cycles since the start: c(t) = N f_ref t + psi / 2 pi, so psi is the VCO's excess phase in
    radians. The tank's rising crossing lies at the sampling instant (REFCK + t_ap) when psi = 0 there,
    so the phase error is -wrap(psi) / (2 pi f_vco). DIVCK and TAP16 rise at c = c_div + m N and
    c = c_div + m 16.
    """

    def __init__(self, params, f_ref, vtune0, psi0=0.0, divider_offset_s=0.0, static=True):
        self.p = params
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.filter = Filter(params)
        self.state = np.full(3, float(vtune0))
        self.psi = float(psi0)
        self.cycle_index = 0
        self.static = static
        self.divider_offset_s = divider_offset_s
        self.dividers_running = True
        self.div_origin = self.cycles_at_start() + params.n * f_ref * divider_offset_s
        self.div_first = -np.inf   # no divider edge before this VCO cycle count
        self.div_seen = self.cycles_at_start()   # the PFD has had every DIVCK edge up to this count
        self.releasing = False
        self.up_on = False
        self.dn_on = False

    def cycles_at_start(self):
        return self.p.n * self.cycle_index + self.psi / (2 * pi)

    # PFD

    def pfd(self, f_start, zone):
        """UP and DN outputs in this cycle: UP set by REFCK at 0, DN by DIVCK, both cleared together.

        A DN left on at the cycle's end is cleared by the next REFCK, so its whole width is known here.
        A pulse within the selected zone is removed and a longer one passes, as wide as the PFD's
        measured output for that error.
        """
        if not self.dividers_running:
            return [], [], []
        edges = self.divider_edges(f_start, self.p.n)
        # An edge that the last cycle's start frequency put past its end, but that the pump's charge in it
        # brought before this REFCK, comes here with a time below zero: it reached the flops before REFCK.
        for _ in (edge for edge in edges if edge < 0):
            if self.up_on:
                self.up_on = False      # it cleared the carried UP just before the period's end
            else:
                self.dn_on = True       # DN set just before REFCK, which now clears both
        edges = [edge for edge in edges if edge >= 0]
        up, dn = [], []
        if self.releasing:
            up_start = None             # this REFCK edge comes while RST still clears the flops
            self.releasing = False
        elif self.up_on:
            up_start = -self.period     # carried from the last cycle, already passed
        elif self.dn_on:
            up_start = None             # REFCK meets the waiting DN: both clear
        else:
            up_start = 0.0
        dn_start = None
        for edge in edges:
            if up_start is not None:
                up.append((up_start, edge))
                up_start = None
            elif dn_start is None:
                dn_start = edge
        if dn_start is not None:
            dn.append((dn_start, self.period))
        self.up_on = up_start is not None
        self.dn_on = dn_start is not None
        if self.up_on:
            up.append((up_start, self.period))

        outputs = {"up": [], "dn": []}
        for side, pulses in (("up", up), ("dn", dn)):
            for on, off in pulses:
                if on < 0 or (side == "up" and off >= self.period):
                    outputs[side].append((max(on, 0.0), off))   # a running pulse: longer than any zone
                    continue
                width = self.p.pfd_output(zone, off - on if side == "up" else on - off)
                if width > 0:
                    outputs[side].append((on, min(on + width, self.period)))
        return outputs["up"], outputs["dn"], edges

    def divider_edges(self, f_start, divide):
        """DIVCK edges in this period from its REFCK edge, timed at the start frequency, each once: an edge
        that last period's prediction put past its end but that came before this REFCK is given here
        with its time below zero."""
        if not self.dividers_running:
            return []
        c0 = self.cycles_at_start()
        m = np.floor((c0 - self.div_origin) / divide)
        edges = []
        while True:
            c = self.div_origin + m * divide
            t = (c - c0) / f_start
            if t >= self.period:
                break
            if c > self.div_seen and c >= self.div_first + divide:
                edges.append(t)
                self.div_seen = c
            m += 1
        return edges

    # THE STEP

    def step(self, band, ssen=True, fllen=True, zone="wide", preset=False):
        """Advance one reference period with the PFD's ZONE ("narrow" or "wide"); return what it did."""
        p, period = self.p, self.period
        f_start = p.f_vco(band, self.state[2])
        c_start = self.cycles_at_start()

        up, dn, div_edges = self.pfd(f_start, zone)
        pulses = []
        if fllen:
            pulses += [(on, off, p.icp_up_a) for on, off in up]
            pulses += [(on, off, -p.icp_dn_a) for on, off in dn]

        # REFCK edge to the sampling instant
        self.run(band, pulses, 0.0, p.t_ap_s, preset)
        f_sample = p.f_vco(band, self.state[2])
        wrapped = (self.psi + pi) % (2 * pi) - pi
        error = -wrapped / (2 * pi * f_sample)

        # sine law on the held tank voltage, charge per cycle as measured at the fit's reference, held
        # to the pump's plateau on each side where the walks reached it
        if ssen:
            offset = p.static_offset_s if self.static else 0.0
            theta = -wrapped - 2 * pi * f_sample * offset
            charge = p.kss(self.state[2], band) / p.f_ref * np.sin(theta)
            current = charge / p.window_s
            if current > 0 and p.sscp_up_limit_a is not None:
                current = min(current, p.sscp_up_limit_a)
            if current < 0 and p.sscp_dn_limit_a is not None:
                current = max(current, -p.sscp_dn_limit_a)
            centre = p.t_ap_s + p.t_pump_s
            pulses.append((centre - p.window_s / 2, centre + p.window_s / 2, current))

        # sampling instant to the next REFCK edge
        self.run(band, pulses, p.t_ap_s, period, preset)
        self.cycle_index += 1
        c_end = self.cycles_at_start()

        tap_edges = self.tap_edges(c_start, c_end)
        return {
            "phase_error_s": error,
            "f_vco": (c_end - c_start) / period,
            "vtune": float(self.state[2]),
            "vctrl": float(self.state[0]),
            "tap16_edges": tap_edges,
            "divck_edge": div_edges[0] if div_edges else None,
            "up_width_s": sum(off - on for on, off in up),
            "dn_width_s": sum(off - on for on, off in dn),
        }

    def run(self, band, pulses, start, stop, preset):
        """Filter and VCO phase from START to STOP under the pulses."""
        v_mid = self.p.v_preset
        for begin, end, current in segments(pulses, start, stop):
            duration = end - begin
            if duration <= 0:
                continue
            vctrl = self.state[0]
            if (current > 0 and vctrl >= self.p.vdd - RAIL_MARGIN) or (current < 0 and vctrl <= RAIL_MARGIN):
                current = 0.0
            self.state, area = self.filter.advance(self.state, duration, current, preset, v_mid)
            self.state = np.clip(self.state, 0.0, self.p.vdd)
            f_mean = self.p.f_vco(band, area / duration)
            self.psi += 2 * pi * (f_mean - self.p.n * self.f_ref) * duration

    def tap_edges(self, c_start, c_end):
        if not self.dividers_running:
            return []
        m = np.floor((c_start - self.div_origin) / TAP_DIVIDE)
        edges = []
        while self.div_origin + m * TAP_DIVIDE < c_end:
            c = self.div_origin + m * TAP_DIVIDE
            if c >= c_start and c >= self.div_first + TAP_DIVIDE:
                edges.append((c - c_start) / (c_end - c_start) * self.period)
            m += 1
        return edges

    def hold_dividers(self):
        """Dividers held in reset and the PFD's flops cleared."""
        self.dividers_running = False
        self.up_on = False
        self.dn_on = False

    def release_dividers(self):
        """Dividers counting from this REFCK edge: DIVCK first rises N VCO cycles on, plus the offset."""
        self.dividers_running = True
        self.div_origin = self.cycles_at_start() + self.p.n * self.f_ref * self.divider_offset_s
        self.div_first = self.div_origin
        self.div_seen = self.div_origin
        self.releasing = True


# SETTLING

def settle(params, band, vtune0, phase0_s, cycles, static=True, f_ref=None, fll=True):
    """Phase error at each sampling instant (s) from lock at VTUNE0 with a preset error PHASE0_S.

    The loop starts as at hand-over: wide dead zone, SSEN and FLLEN high, the filter at rest at VTUNE0,
    DIVCK at the same phase error as the tank. F_REF defaults to the VCO at VTUNE0 over N.
    """
    f_ref = params.f_vco(band, vtune0) / params.n if f_ref is None else f_ref
    f_vco = params.f_vco(band, vtune0)
    loop = Loop(params, f_ref, vtune0, psi0=-2 * pi * f_vco * phase0_s, static=static)
    loop.div_origin = 0.0
    return np.array([loop.step(band, ssen=True, fllen=fll)["phase_error_s"] for _ in range(cycles)])


def settle_cycles(params, band, vtune, phase0, limit, most=20000):
    """Reference cycles after which the model's own transient (no static offset) stays below LIMIT,
    judged over the last 10 cycles of that run."""
    errors = np.abs(settle(params, band, vtune, phase0, most, static=False))
    above = np.flatnonzero(errors >= limit)
    if len(above) and above[-1] >= most - 10:
        raise ValueError(f"the transient is still above {limit} s after {most} cycles")
    return int(max(above[-1] + 1 if len(above) else 0, 0) + 10)


# BAND SEARCH

def count(params, band, vtune, f_ref, window=NEIGHBOUR_WINDOW):
    """TAP16 rising edges in WINDOW periods of clk (fref/2), at most one off by the window's phase."""
    return params.f_vco(band, vtune) / TAP_DIVIDE * window * 2 / f_ref


def search(params, f_ref, vtune=None):
    """The band whose count at the preset VTUNE lies nearest the target: where the binary search and the
    walk to the neighbour that crosses the target end."""
    vtune = params.v_preset if vtune is None else vtune
    target = 4 * NEIGHBOUR_WINDOW
    return min(sorted(params.bands), key=lambda band: abs(count(params, band, vtune, f_ref) - target))


def lock_state(params, f_ref):
    """The band the search picks for F_REF and the VTUNE at which that band runs at N F_REF."""
    band = search(params, f_ref)
    return band, float(params.vtune_of(band, params.n * f_ref))


def bands_in_use(params, f_low=3.84e9, f_high=4.00e9):
    """Each band the search can pick for outputs F_LOW..F_HIGH, with the lowest and highest VTUNE it
    can lock at: half a step to either neighbour plus one count of the last window from the preset.
    A VTUNE is None where the band's curve flattens out before that frequency."""
    preset = params.v_preset
    bands = sorted(params.bands)
    at_preset = {band: params.f_vco(band, preset) for band in bands}
    count_error = 8 * (f_low + f_high) / 2 / params.n / NEIGHBOUR_WINDOW
    result = []
    for band in bands:
        above = [at_preset[b] for b in bands if at_preset[b] > at_preset[band]]
        below = [at_preset[b] for b in bands if at_preset[b] < at_preset[band]]
        reach_up = (min(above) - at_preset[band]) / 2 if above else params.step_hz() / 2
        reach_down = (at_preset[band] - max(below)) / 2 if below else params.step_hz() / 2
        low = max(at_preset[band] - reach_down - count_error, f_low)
        high = min(at_preset[band] + reach_up + count_error, f_high)
        if low < high:
            result.append((band, reachable(params, band, low), reachable(params, band, high)))
    return result


def reachable(params, band, f_hz):
    """VTUNE of BAND at F_HZ, or None where its tuning curve has flattened out before it."""
    try:
        return params.vtune_of(band, f_hz)
    except ValueError:
        return None


# LINEAR LOOP

def state_model(params, band, vtune):
    """(A, B, C) of Z(s) Kvco / s: the filter's state [VCTRL, C1 node, VTUNE] and the VCO's phase psi in VCO
    radians, dpsi/dt = 2 pi Kvco VTUNE, from a current into VCTRL."""
    filt = Filter(params)
    a = np.zeros((4, 4))
    a[:3, :3] = filt.a
    a[3, 2] = 2 * pi * params.kvco(band, vtune)
    return a, np.append(filt.b, 0.0), np.array([0.0, 0.0, 0.0, 1.0])


def integral(a, duration):
    """int_0^duration exp(A u) du, from which exp(A T) - I = A int_0^T exp(A u) du without the subtraction."""
    size = len(a)
    m = np.zeros((2 * size, 2 * size))
    m[:size, :size] = a
    m[:size, size:] = np.eye(size)
    return expm(m * duration)[:size, size:]


class Sampled:
    """The loop from one sampling instant to the next, linearised at lock:

        x[k+1] = Phi x[k] + Gamma q[k],   psi[k] = C x[k],   q[k] = K_ss T_ref theta[k],   theta = -psi

    Phi = exp(A T_ref). The charge flows as a constant current over the window w centred t_pump after the
    sample, so Gamma = (1/w) int_(t_pump - w/2)^(t_pump + w/2) exp(A (T_ref - t)) B dt, which is
    exp(A (T_ref - t_pump)) B for a short window, and

        L(z) = K_ss T_ref C (zI - Phi)^-1 Gamma
    """

    def __init__(self, a, b, c, charge_per_rad, period, delay, window=0.0):
        if not (0 <= delay - window / 2 and delay + window / 2 <= period):
            raise ValueError("the pump window must lie between one sample and the next")
        self.a, self.b, self.c = np.asarray(a, float), np.asarray(b, float), np.asarray(c, float)
        self.charge_per_rad = charge_per_rad
        self.period = period
        self.phi_minus_one = self.a @ integral(self.a, period)
        if window > 0:
            late = integral(self.a, period - delay + window / 2)
            early = integral(self.a, period - delay - window / 2)
            self.gamma = (late - early) @ self.b / window
        else:
            self.gamma = expm(self.a * (period - delay)) @ self.b

    def __call__(self, freqs):
        """L(e^(j 2 pi f T_ref)) at FREQS (Hz)."""
        freqs = np.asarray(freqs, dtype=float)
        flat = np.atleast_1d(freqs)
        size = len(self.a)
        z_minus_one = np.expm1(2j * pi * flat * self.period)
        m = z_minus_one[:, None, None] * np.eye(size) - self.phi_minus_one
        x = np.linalg.solve(m, np.broadcast_to(self.gamma.astype(complex), (len(flat), size))[..., None])[..., 0]
        values = self.charge_per_rad * (x @ self.c)
        return values.reshape(freqs.shape) if freqs.ndim else complex(values[0])

    def system(self):
        """L as a discrete state model for control, one step a reference period."""
        return control.ss(np.eye(len(self.a)) + self.phi_minus_one, self.gamma[:, None],
                          self.charge_per_rad * self.c[None, :], 0.0, self.period)


def sampled_loop(params, band, vtune, f_ref=None):
    """The exact sampled loop at BAND and VTUNE for F_REF, as the cycle-by-cycle model steps it."""
    f_ref = params.f_ref if f_ref is None else f_ref
    if params.t_ap_s + params.t_pump_s + params.window_s / 2 > 1 / f_ref:
        raise ValueError("the pump window runs past the next REFCK edge")
    a, b, c = state_model(params, band, vtune)
    return Sampled(a, b, c, params.kss(vtune, band) / params.f_ref, 1 / f_ref, params.t_pump_s, params.window_s)


def step_errors(params, band, vtune, phase0_s, cycles, f_ref=None):
    """Phase error at each sampling instant (s) after a preset error PHASE0_S, from the sampled transfer:
    E(z) = PHASE0_S z / (z - 1) / (1 + L(z)). The linear counterpart of settle(static=False)."""
    f_ref = params.f_vco(band, vtune) / params.n if f_ref is None else f_ref
    rejection = control.feedback(1, sampled_loop(params, band, vtune, f_ref).system())
    steps = np.arange(cycles) / f_ref
    _, values = control.step_response(rejection, steps)
    return phase0_s * np.asarray(values).ravel()


def filter_impedance(params):
    """VTUNE over the pump current into VCTRL, a rational function of s."""
    s = control.tf("s")
    branch = params.r + 1 / (s * params.c1)
    admittance = s * params.c2 + 1 / branch + 1 / (params.r3 + 1 / (s * params.c3))
    return control.minreal(1 / admittance / (1 + s * params.r3 * params.c3), verbose=False)


def gains(params, band, vtune, f_ref=None):
    """K_ss (A/rad) scaled to F_REF at the fit's charge per cycle, Kvco (rad/s/V) and the s-domain lag."""
    f_ref = params.f_ref if f_ref is None else f_ref
    kss = params.kss(vtune, band) * f_ref / params.f_ref
    kvco = 2 * pi * params.kvco(band, vtune)
    lag = 1 / (2 * f_ref) + params.t_pump_s
    return kss, kvco, lag


def open_loop(params, band, vtune, f_ref=None):
    """L(e^(j 2 pi f T_ref)) of the sampled loop, phase in VCO radians; a function of f in Hz."""
    return sampled_loop(params, band, vtune, f_ref)


def open_loop_s_domain(params, band, vtune, f_ref=None):
    """Cross-check only: L(s) = K_ss Z(s) Kvco / s exp(-s (T_ref/2 + t_pump)), a function of f in Hz."""
    kss, kvco, lag = gains(params, band, vtune, f_ref)
    z = filter_impedance(params)

    def gain(freqs):
        s = 2j * pi * np.asarray(freqs, dtype=float)
        return kss * z(s) * kvco / s * np.exp(-s * lag)
    return gain


def _grid(f_ref, params):
    f_ref = params.f_ref if f_ref is None else f_ref
    return np.logspace(3, np.log10(f_ref / 2), 3000)


def closed_bandwidth(loop, freqs):
    """-3 dB frequency of L / (1 + L) on FREQS, Hz."""
    def excess(f):
        value = loop(f)
        return abs(value / (1 + value)) - 1 / np.sqrt(2)
    values = excess(freqs)
    below = np.flatnonzero(values < 0)
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below half the reference")
    i = below[0]
    return brentq(excess, freqs[i - 1], freqs[i])


def crossing(loop, freqs):
    """Where |L| falls through 1 on FREQS (Hz), and 180 deg plus the phase of L there."""
    values = loop(freqs)
    below = np.flatnonzero(abs(values) < 1)
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity below half the reference")
    i = below[0]
    crossover = brentq(lambda f: abs(loop(f)) - 1, freqs[i - 1], freqs[i])
    phase = np.unwrap(np.angle(np.append(values[:i], loop(crossover))))
    phase -= 2 * pi * np.round((phase[0] + pi) / (2 * pi))
    return crossover, float(np.degrees(phase[-1]) + 180)


def bandwidth_mhz(params, band, vtune, f_ref=None):
    """Closed-loop -3 dB bandwidth of the sampled phase transfer L(z) / (1 + L(z)) on the unit circle, MHz."""
    return closed_bandwidth(open_loop(params, band, vtune, f_ref), _grid(f_ref, params)) / 1e6


def phase_margin_deg(params, band, vtune, f_ref=None):
    """180 deg plus the phase of L(z) where |L(z)| falls through 1."""
    return crossing(open_loop(params, band, vtune, f_ref), _grid(f_ref, params))[1]


def crossover_mhz(params, band, vtune, f_ref=None):
    return crossing(open_loop(params, band, vtune, f_ref), _grid(f_ref, params))[0] / 1e6


def s_domain_check(params, band, vtune, f_ref=None):
    """Cross-check only: bw_mhz, pm_deg and the crossover (MHz) of the s-domain form."""
    loop = open_loop_s_domain(params, band, vtune, f_ref)
    freqs = _grid(f_ref, params)
    crossover, margin = crossing(loop, freqs)
    return {"bw_mhz": closed_bandwidth(loop, freqs) / 1e6, "pm_deg": margin, "crossover_mhz": crossover / 1e6}


# NOISE TRANSFERS

def noise_transfers(params, band, vtune, freqs, f_ref=None):
    """Transfers to the output phase (VCO radians) from each injection point, at FREQS (Hz) up to f_ref / 2,
    with the sampled L(z) on the unit circle.

    ref: input phase in VCO radians (reference jitter times 2 pi f_vco, and the SSPD's sampled noise)
    pump: current into VCTRL (A); vtune: voltage in series with VTUNE (V); vco: the VCO's own phase.
    """
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * pi * freqs
    _, kvco, _ = gains(params, band, vtune, f_ref)
    loop = open_loop(params, band, vtune, f_ref)(freqs)
    z = filter_impedance(params)(s)
    rejection = 1 / (1 + loop)
    return {
        "ref": loop * rejection,
        "pump": z * kvco / s * rejection,
        "vtune": kvco / s * rejection,
        "vco": rejection,
    }
