"""Linear loop model and noise budget"""

import math
import re

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from healq.measure import read_columns

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
JITTER_START_HZ = 10e3
JITTER_STOP_HZ = 100e6
GRID_POINTS = 4000


class ModelError(ValueError):
    pass


# argument checks

def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be finite and positive, got {value}")
    return value


def _grid(freqs, name="frequency grid"):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0:
        raise ModelError(f"{name} must be a non-empty 1-D array")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise ModelError(f"{name} must be finite and positive")
    return freqs


def _doublet(doublet):
    """(fraction, tau) checked, or None."""
    if doublet is None:
        return None
    try:
        fraction, tau = doublet
    except (TypeError, ValueError):
        raise ModelError(f"a doublet is a (fraction, time constant) pair, got {doublet!r}")
    fraction = _positive("doublet fraction", fraction)
    if fraction > 2:
        raise ModelError(f"doublet fraction must not exceed 2, got {fraction}")
    return fraction, _positive("doublet time constant", tau)


class Loop:
    """Charge-pump loop with R in series with C1, and C2 (with the vctrl parasitic) across both.

    A doublet (fraction, tau) gives the oscillator a gain of Kvco (1 + s fraction tau)/(1 + s tau),
    so that it answers a fast vctrl step with fraction of Kvco at once and reaches Kvco with tau.
    """

    def __init__(self, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz, delay_s=0.0, doublet=None):
        self.icp = _positive("pump current", icp_a)
        self.r = _positive("filter resistor", r_ohm)
        self.c1 = _positive("C1", c1_f)
        self.c2 = _positive("C2", c2_f)
        self.kvco = _positive("Kvco", kvco_hz_per_v)
        self.n = _positive("divide ratio", n)
        self.fref = _positive("reference frequency", fref_hz)
        self.delay = float(delay_s)
        if not (math.isfinite(self.delay) and 0 <= self.delay < 1 / self.fref):
            raise ModelError(f"loop delay must lie within one reference period, got {delay_s}")
        self.doublet = _doublet(doublet)

    def oscillator_gain(self, s):
        """Kvco's share at s that the doublet leaves, 1 without one."""
        s = np.asarray(s, dtype=complex)
        if self.doublet is None:
            return np.ones(s.shape, dtype=complex)
        fraction, tau = self.doublet
        return (1 + s * fraction * tau) / (1 + s * tau)

    def impedance(self, s):
        """Z(s) = (R + 1/sC1) || 1/sC2."""
        s = np.asarray(s, dtype=complex)
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, freqs):
        """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco D(s) / (s N), times exp(-s delay)."""
        s = 2j * math.pi * _grid(freqs)
        kvco = self.kvco * self.oscillator_gain(s)
        gain = self.icp / (2 * math.pi) * self.impedance(s) * 2 * math.pi * kvco / (s * self.n)
        return gain * np.exp(-s * self.delay)

    def closed_loop(self, freqs):
        """H = G/(1+G), the reference-to-output transfer over N."""
        gain = self.open_loop(freqs)
        return gain / (1 + gain)

    def error_transfer(self, freqs):
        """1 - H = 1/(1+G), the oscillator-to-output transfer."""
        return 1 / (1 + self.open_loop(freqs))


# loop figures

def _bisect(function, low, high, count=200):
    """Root of function between low and high, on a log scale."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ModelError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(loop):
    """Frequency where |G|, which falls monotonically for this filter, passes through 1."""
    def margin(f):
        return abs(loop.open_loop([f])[0]) - 1.0
    return _bisect(margin, 1.0, 1e12)


def phase_margin_deg(loop):
    """180 degrees plus the phase of G at crossover, the delay's lag added apart so that it cannot wrap."""
    crossover = crossover_hz(loop)
    gain = loop.open_loop([crossover])[0] * np.exp(2j * math.pi * crossover * loop.delay)
    return 180.0 + math.degrees(np.angle(gain)) - 360.0 * crossover * loop.delay


def bandwidth_hz(loop):
    """Highest frequency where |H| falls through 1/sqrt(2), above any peaking."""
    freqs = np.logspace(0, 12, 1201)
    magnitude = np.abs(loop.closed_loop(freqs))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if above.size == 0 or above[-1] == freqs.size - 1:
        raise ModelError("closed-loop response has no -3 dB point between 1 Hz and 1 THz")
    last = above[-1]

    def excess(f):
        return abs(loop.closed_loop([f])[0]) - 1 / math.sqrt(2)
    return _bisect(excess, freqs[last], freqs[last + 1])


# phase-step response

def _error_state_space(loop):
    """State space of E(s)/e0 = 1/(s + K Z(s) D(s)), K = Icp Kvco / N."""
    gain = loop.icp * loop.kvco / loop.n
    total = loop.c1 + loop.c2
    tau_z = loop.r * loop.c1
    tau_p = loop.r * loop.c1 * loop.c2 / total

    # E(s)/e0 = s C (1 + s tau_p) P(s) / (s^2 C (1 + s tau_p) P(s) + K (1 + s tau_z) Q(s)), D = Q/P
    pole, zero = np.array([1.0]), np.array([1.0])
    if loop.doublet is not None:
        fraction, tau = loop.doublet
        pole, zero = np.array([tau, 1.0]), np.array([fraction * tau, 1.0])
    charge = np.polymul([total * tau_p, total, 0.0], pole)
    numerator = charge
    denominator = np.polyadd(np.polymul(charge, [1.0, 0.0]), np.polymul([gain * tau_z, gain], zero))
    numerator = numerator / denominator[0]
    denominator = denominator / denominator[0]
    order = denominator.size - 1
    a = np.zeros((order, order))
    a[0, :] = -denominator[1:]
    a[np.arange(1, order), np.arange(order - 1)] = 1.0
    b = np.zeros(order)
    b[0] = 1.0
    c = numerator[-order:]
    return a, b, c


def phase_error_response(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz, times_s, initial_error_s,
                         doublet=None):
    """Detector phase error in seconds (positive: feedback edge late) after the loop closes.

    The loop starts settled in frequency, with the feedback edge initial_error_s behind the
    reference. c2_f includes every capacitance on vctrl. The pump is averaged over each
    reference period, which holds while the bandwidth is far below fref.
    """
    loop = Loop(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, fref_hz, doublet=doublet)
    times = np.asarray(times_s, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ModelError("times must be a non-empty 1-D array")
    if not (np.all(np.isfinite(times)) and np.all(times >= 0)):
        raise ModelError("times must be finite and not negative")
    initial = float(initial_error_s)
    if not math.isfinite(initial):
        raise ModelError(f"initial error must be finite, got {initial}")

    # Take the impulse response of E(s) through eigenvectors, and fall back to expm for repeated poles.
    a, b, c = _error_state_space(loop)
    values, vectors = np.linalg.eig(a)
    if np.linalg.cond(vectors) < 1e8:
        weights = np.linalg.solve(vectors, b)
        modes = (c @ vectors) * weights
        response = np.real(np.exp(np.outer(times, values)) @ modes)
    else:
        response = np.array([c @ expm(a * t) @ b for t in times])
    return initial * response


# phase noise and jitter

def jitter_grid(start_hz=JITTER_START_HZ, stop_hz=JITTER_STOP_HZ, points=GRID_POINTS):
    if not 0 < start_hz < stop_hz:
        raise ModelError("jitter band must have 0 < start < stop")
    return np.logspace(math.log10(start_hz), math.log10(stop_hz), points)


def dbc_to_rad2(level_dbc):
    """Single-sided phase density in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def rad2_to_dbc(density):
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise ModelError("phase density must be positive to express in dBc/Hz")
    return 10 * np.log10(density / 2)


def integrated_jitter_s(freqs, density_rad2, carrier_hz):
    """rms jitter in seconds of a single-sided phase density in rad^2/Hz over the grid."""
    freqs = _grid(freqs)
    density = np.asarray(density_rad2, dtype=float)
    carrier = _positive("carrier", carrier_hz)
    if density.shape != freqs.shape:
        raise ModelError("density and frequency grid differ in shape")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ModelError("phase density must be finite and not negative")
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ModelError("frequency grid must rise and hold two points or more")
    variance = np.trapezoid(density, freqs)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def to_output(density_rad2, divide=2):
    """Phase density after a divide-by-`divide`, which lowers it by 20 log(divide) dB."""
    return np.asarray(density_rad2, dtype=float) / divide ** 2


# noise sources, each as the phase density at the oscillator in rad^2/Hz

def edge_jitter_density(jitter_s, rate_hz, freqs):
    """Phase density at the detector of white jitter of jitter_s rms on each edge at rate_hz.

    A sampled white sequence spreads its variance over 0 to rate/2, so the single-sided
    density is 2 sigma^2 / rate in s^2/Hz, times (2 pi rate)^2 to express it as phase.
    """
    freqs = _grid(freqs)
    sigma = float(jitter_s)
    rate = _positive("edge rate", rate_hz)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"edge jitter must be finite and not negative, got {sigma}")
    return np.full(freqs.shape, 2 * sigma ** 2 / rate * (2 * math.pi * rate) ** 2)


def reference_source(loop, freqs, density_at_detector):
    """Detector-referred phase density to the oscillator: N^2 |H|^2."""
    density = np.asarray(density_at_detector, dtype=float)
    return density * loop.n ** 2 * np.abs(loop.closed_loop(freqs)) ** 2


def pump_source(loop, freqs, current_density_a2, duty):
    """Pump current noise (A^2/Hz while on) on for `duty` of each period, referred as phase."""
    current = np.asarray(current_density_a2, dtype=float)
    if not 0 < duty <= 1:
        raise ModelError(f"pump duty must lie in (0, 1], got {duty}")
    if np.any(current < 0) or not np.all(np.isfinite(current)):
        raise ModelError("pump current density must be finite and not negative")
    detector = current * duty * (2 * math.pi / loop.icp) ** 2
    return reference_source(loop, freqs, detector)


def oscillator_source(loop, freqs, free_running_rad2):
    """Free-running oscillator density through 1 - H."""
    density = np.asarray(free_running_rad2, dtype=float)
    return density * np.abs(loop.error_transfer(freqs)) ** 2


def resistor_source(loop, freqs, temp_c):
    """Thermal noise of the filter resistor, in series with C1, to the oscillator phase.

    The source reaches vctrl through C1 / (C1 + C2 + s R C1 C2), the oscillator through Kvco D(s),
    and the loop divides it by 1 + G.
    """
    freqs = _grid(freqs)
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    s = 2j * math.pi * freqs
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    voltage = 4 * BOLTZMANN * kelvin * loop.r * np.abs(divider) ** 2
    kvco = loop.kvco * np.abs(loop.oscillator_gain(s))
    return voltage * (kvco / freqs) ** 2 * np.abs(loop.error_transfer(freqs)) ** 2


def oscillator_density(freqs, white_1mhz_dbc, flicker_1mhz_dbc=None):
    """Free-running density: a part falling 20 dB a decade and an upconverted flicker part falling 30.

    Each part is given by its own L(1 MHz) in dBc/Hz.
    """
    freqs = _grid(freqs)
    if not math.isfinite(white_1mhz_dbc):
        raise ModelError("oscillator phase noise must be finite")
    density = dbc_to_rad2(white_1mhz_dbc) * (1e6 / freqs) ** 2
    if flicker_1mhz_dbc is not None:
        if not math.isfinite(flicker_1mhz_dbc):
            raise ModelError("oscillator flicker noise must be finite")
        density = density + dbc_to_rad2(flicker_1mhz_dbc) * (1e6 / freqs) ** 3
    return density


# The smallest switching node of a kit cell, about 1 fF, is taken for every node, because
# jitter grows as the node shrinks.
NODE_F = 1e-15

# Switching nodes on each edge path: the receiver's two inverters, the detector's flip-flop, gate and
# output driver, and the latch, converter, TSPC and flip-flop nodes from the 8 GHz buffer to fb.
EDGE_NODES = {"reference": 2, "detector": 6, "divider": 10}

# An assumed floor of the reference source at the detector
REFERENCE_FLOOR_DBC = -150.0


def budget_sources(loop, freqs, temp_c, oscillator_dbc, pump_freqs, pump_density, overlap_s, slews):
    """Phase density at the oscillator of every source, each through its own transfer.

    oscillator_dbc holds the free-running white and flicker parts at 1 MHz, pump_density the
    pump's output current density in A^2/Hz with both sources on, and slews the edge rates in V/s
    of the reference, detector and divider outputs.
    """
    freqs = _grid(freqs)
    pump_freqs = _grid(pump_freqs, "pump noise frequencies")
    pump_density = np.asarray(pump_density, dtype=float)
    if pump_density.shape != pump_freqs.shape or not np.all(pump_density > 0):
        raise ModelError("pump density needs one positive value a frequency")
    if pump_freqs[0] > freqs[0] * 1.001 or pump_freqs[-1] < freqs[-1] * 0.999:
        raise ModelError("pump noise does not span the jitter band")
    missing = set(EDGE_NODES) - set(slews)
    if missing:
        raise ModelError(f"no edge rate for {', '.join(sorted(missing))}")

    # edges, each white at the detector
    edges = {name: edge_jitter_density(edge_jitter_s(slews[name], NODE_F, temp_c, nodes), loop.fref, freqs)
             for name, nodes in EDGE_NODES.items()}
    edges["reference"] = edges["reference"] + dbc_to_rad2(REFERENCE_FLOOR_DBC)

    # pump density on the grid, straight on log scales
    pump = np.exp(np.interp(np.log(freqs), np.log(pump_freqs), np.log(pump_density)))
    white, flicker = oscillator_dbc
    sources = {
        "oscillator": oscillator_source(loop, freqs, oscillator_density(freqs, white, flicker)),
        "pump": pump_source(loop, freqs, pump, _positive("overlap", overlap_s) * loop.fref),
        "resistor": resistor_source(loop, freqs, temp_c),
    }
    for name, density in edges.items():
        sources[name] = reference_source(loop, freqs, density)
    return sources


def jitter_budget(sources, freqs, carrier_hz, divide=2):
    """rms jitter in seconds of each source at the divided output, and their total."""
    if not sources:
        raise ModelError("no noise sources")
    result = {}
    total = np.zeros(len(freqs))
    for name, density in sources.items():
        output = to_output(density, divide)
        result[name] = integrated_jitter_s(freqs, output, carrier_hz / divide)
        total = total + output
    result["total"] = integrated_jitter_s(freqs, total, carrier_hz / divide)
    return result


# gain calibration

TAP_NOMINAL_V = 0.12
GAIN_WINDOW_CYCLES = 4096
# The logic's pump table in uA, code 0 first, and its target of count times uA: 150 uA at
# 780 MHz/V gives 47.9 counts over 4096 cycles at N = 32, 250 MHz and a 0.12 V tap.
CODE_CURRENTS_UA = (110, 124, 139, 156, 176, 198, 223, 251)
GAIN_TARGET = 7188


class CalibrationError(ModelError):
    pass


def gain_tap(vdd, side):
    """Gain tap on the lock point's side of vmid: vmid -/+ 0.12 V scaled with vdd."""
    if side not in (-1, 1):
        raise ModelError(f"tap side must be -1 or +1, got {side}")
    vdd = _positive("supply", vdd)
    return vdd / 2 + side * TAP_NOMINAL_V * vdd / 1.2


def gain_side(f_vmid_hz, target_hz):
    """+1 when the oscillator at vmid is slow, so the loop locks above vmid and the upper tap is used."""
    return 1 if _positive("vmid frequency", f_vmid_hz) < _positive("target", target_hz) else -1


def gain_count(f_vmid_hz, f_tap_hz, side, n, fref_hz, window=GAIN_WINDOW_CYCLES, count_error=0):
    """Counts gained from vmid to the tap, in the tap's direction, over `window` clk_ref4 cycles.

    Each count is W f_vco / (N fref). The difference of two whole counts is the floor of the
    exact difference or one more, so count_error is 0 or 1.
    """
    f_vmid = _positive("vmid frequency", f_vmid_hz)
    f_tap = _positive("tap frequency", f_tap_hz)
    if side not in (-1, 1):
        raise ModelError(f"tap side must be -1 or +1, got {side}")
    if count_error not in (0, 1):
        raise ModelError(f"count error must be 0 or 1, got {count_error}")
    exact = window * side * (f_tap - f_vmid) / (_positive("divide ratio", n) * _positive("reference", fref_hz))
    return int(math.floor(exact)) + count_error


def pick_code(count, currents_ua=CODE_CURRENTS_UA, target=GAIN_TARGET):
    """Pump code whose count times current lies nearest the target, as the logic picks it.

    The lowest code wins a tie. A count that is not positive, or a best product more than a
    quarter of the target away, is a failed calibration.
    """
    if int(count) != count:
        raise ModelError(f"gain count must be whole, got {count}")
    if not currents_ua:
        raise ModelError("no pump codes")
    if count <= 0:
        raise CalibrationError(f"gain count {count} shows no oscillator gain")
    differences = [abs(count * current - target) for current in currents_ua]
    code = int(np.argmin(differences))
    if differences[code] > target // 4:
        raise CalibrationError(f"gain count {count} lies outside what the pump codes can correct")
    return code


# worst cases

def worst_bandwidth(values_hz, low_hz, high_hz):
    """Bandwidth nearest to leaving low..high, judged in ratio from their geometric middle."""
    values = [_positive("bandwidth", value) for value in values_hz]
    if not values:
        raise ModelError("no bandwidths to pick from")
    middle = math.sqrt(_positive("low bound", low_hz) * _positive("high bound", high_hz))
    return max(values, key=lambda value: abs(math.log(value / middle)))


def worst_case(cases, figure, largest):
    """The case whose figure is largest (or smallest); a missing or non-finite figure raises."""
    if not cases:
        raise ModelError("no cases to pick from")
    values = []
    for case in cases:
        value = figure(case)
        if value is None or not math.isfinite(value):
            raise ModelError(f"case {case!r} has no finite figure")
        values.append(value)
    pick = max if largest else min
    return cases[values.index(pick(values))]


# netlist ports

def subckt_ports(text, cell):
    """Port names of `.subckt cell` in a netlist's text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ModelError(f"no .subckt {cell} in the netlist")
    ports = [word for word in found.group(1).split() if "=" not in word]
    if not ports:
        raise ModelError(f".subckt {cell} has no ports")
    return ports


def instance(name, cell, ports, nets, spare=None):
    """Instance line connecting each port to nets[port], or to spare(port) where given."""
    line = []
    for port in ports:
        if port in nets:
            line.append(nets[port])
        elif spare is not None:
            line.append(spare(port))
        else:
            raise ModelError(f"port {port} of {cell} has no net")
    return f"{name} {' '.join(line)} {cell}"


def pump_code_ports(ports):
    """The pump's code inputs icp0, icp1, ... in bit order."""
    codes = sorted((p for p in ports if re.fullmatch(r"icp\d+", p)), key=lambda p: int(p[3:]))
    if not codes or [int(p[3:]) for p in codes] != list(range(len(codes))):
        raise ModelError(f"pump code ports {codes} are not icp0 upwards")
    return codes


# spectra

def read_spectrum(path, names):
    """Columns of a wrdata file over frequency, each checked to be a finite number."""
    header, data = read_columns(path, "frequency", ModelError)
    if len(data) < 3:
        raise ModelError(f"{path}: fewer than three frequencies")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    result = {"frequency": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path}: no column {name}")
        result[name] = data[:, header.index(name.lower())]
    return result


# filter

def fit_filter(freqs, admittance):
    """R, C1 and C2 of (R + 1/sC1) beside C2, fitted to its admittance over frequency.

    The start comes from the asymptotes (C1 + C2 at the lowest frequency, R and C2 at the
    highest), and every point must agree with the fitted filter within 1 %.
    """
    freqs = _grid(freqs)
    y = np.asarray(admittance, dtype=complex)
    if y.shape != freqs.shape or freqs.size < 3:
        raise ModelError("admittance needs one value a frequency and three frequencies or more")
    if not np.all(np.isfinite(y)):
        raise ModelError("admittance has non-finite values")
    omega = 2 * math.pi * freqs
    low, high = np.argmin(freqs), np.argmax(freqs)

    # start from the asymptotes
    total = y[low].imag / omega[low]
    c2 = y[high].imag / omega[high]
    r = 1 / y[high].real if y[high].real > 0 else -1.0
    if not (total > c2 > 0 and r > 0):
        raise ModelError("admittance does not look like a series RC beside a capacitor")
    start = np.log([r, total - c2, c2])

    def model_y(logs):
        r, c1, c2 = np.exp(logs)
        return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))

    def residual(logs):
        error = (model_y(logs) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if np.max(np.abs(model_y(fit.x) - y) / np.abs(y)) > 0.01:
        raise ModelError("admittance departs from R + C1 beside C2 by more than 1 %")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


def node_capacitance(freqs, node_admittance, filter_admittance):
    """Capacitance that the other blocks add to vctrl: the median of Im(Y_node - Y_filter)/w.

    Every frequency must agree with the median within a factor of 1.5, so that a resistive or
    resonant load is not taken for a capacitor.
    """
    freqs = _grid(freqs)
    node = np.asarray(node_admittance, dtype=complex)
    alone = np.asarray(filter_admittance, dtype=complex)
    if node.shape != freqs.shape or alone.shape != freqs.shape:
        raise ModelError("admittances need one value a frequency")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(alone))):
        raise ModelError("admittance has non-finite values")
    added = (node - alone).imag / (2 * math.pi * freqs)
    middle = float(np.median(added))
    if not middle > 0 or np.any(added < middle / 1.5) or np.any(added > middle * 1.5):
        raise ModelError("the added load on vctrl is not a capacitance")
    return middle


# oscillator

def band_targets(f_mid, band, count_hz, low_hz, high_hz):
    """Ends of the oscillator targets for which the search picks `band`, within low..high.

    The search picks the band whose vmid frequency lies nearest the target, to within one
    fine count, so a band serves from halfway to its lower neighbour less a count up to
    halfway to its upper neighbour plus a count. Returns None when that misses low..high.
    """
    mids = np.asarray(f_mid, dtype=float)
    if mids.ndim != 1 or mids.size < 2 or not np.all(np.isfinite(mids)) or np.any(mids <= 0):
        raise ModelError("band frequencies must be finite, positive and two or more")
    if np.any(np.diff(mids) <= 0):
        raise ModelError("bands must rise in frequency with their number")
    if not 0 <= band < mids.size:
        raise ModelError(f"no band {band}")
    count = float(count_hz)
    if not (math.isfinite(count) and count >= 0):
        raise ModelError("count must be finite and not negative")
    bottom = (mids[band - 1] + mids[band]) / 2 - count if band > 0 else -math.inf
    top = (mids[band] + mids[band + 1]) / 2 + count if band < mids.size - 1 else math.inf
    bottom, top = max(bottom, low_hz), min(top, high_hz)
    if bottom >= top:
        return None
    return bottom, top


def next_walk_band(f_mid, count_hz, low_hz, high_hz, bands):
    """Next band whose vmid frequency the band walk needs, or None once every band that serves
    low..high is known with the neighbours that set its targets.

    f_mid maps adjacent band numbers to their vmid frequency. Bands rise with their number, so a
    band whose vmid lies a count or more above high_hz already serves up to high_hz whatever the next
    band does, and that next band cannot serve. The walk therefore stops upwards at such a band and,
    in the same way, downwards at a band a count or more below low_hz.
    """
    if len(f_mid) < 2:
        raise ModelError("the walk starts from two adjacent bands")
    order = sorted(f_mid)
    if order != list(range(order[0], order[-1] + 1)) or order[0] < 0 or order[-1] >= bands:
        raise ModelError(f"bands {order} are not adjacent bands within 0..{bands - 1}")
    mids = [f_mid[band] for band in order]
    if not all(math.isfinite(f) and f > 0 for f in mids) or any(b <= a for a, b in zip(mids, mids[1:])):
        raise ModelError("band frequencies must be positive and rise with the band")
    count = float(count_hz)
    if order[-1] < bands - 1 and mids[-1] - count < high_hz:
        return order[-1] + 1
    if order[0] > 0 and mids[0] + count > low_hz:
        return order[0] - 1
    return None


def walk_targets(f_mid, count_hz, low_hz, high_hz):
    """band_targets of every band in a finished walk, keyed by band, for the bands that serve."""
    order = sorted(f_mid)
    mids = [f_mid[band] for band in order]
    targets = {}
    for index, band in enumerate(order):
        found = band_targets(mids, index, count_hz, low_hz, high_hz)
        if found:
            targets[band] = found
    return targets


def interpolated_tap(band, f_mid_hz, tapped):
    """Tap frequency of a band between two measured bands.

    tapped maps the two measured bands to (vmid frequency, tap frequency). Tuning moves 1/f^2 by the
    varactor's share of the tank, which changes little and smoothly from band to band, so that
    change is interpolated linearly in the band number.
    """
    if len(tapped) != 2:
        raise ModelError("a tap is interpolated between exactly two measured bands")
    (low, (mid_low, tap_low)), (high, (mid_high, tap_high)) = sorted(tapped.items())
    for value in (f_mid_hz, mid_low, tap_low, mid_high, tap_high):
        _positive("frequency", value)
    if not low < band < high:
        raise ModelError(f"band {band} does not lie between the measured bands {low} and {high}")
    share = (band - low) / (high - low)
    shift_low = 1 / tap_low ** 2 - 1 / mid_low ** 2
    shift_high = 1 / tap_high ** 2 - 1 / mid_high ** 2
    inverse = 1 / f_mid_hz ** 2 + shift_low + share * (shift_high - shift_low)
    if not inverse > 0:
        raise ModelError("the interpolated tap has no frequency")
    return float(inverse ** -0.5)


def predict_hold(points, band, vctrl):
    """amp_ctrl's rest voltage at (band, vctrl) from a plane through earlier (band, vctrl, hold)
    points, or None with no points. A direction in which the points do not vary is left out."""
    if not points:
        return None
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ModelError("hold points must be finite (band, vctrl, hold) triples")
    columns = [np.ones(len(rows))]
    query = [1.0]
    for index, value in ((0, band), (1, vctrl)):
        if np.ptp(rows[:, index]) > 0:
            columns.append(rows[:, index])
            query.append(float(value))
    design = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(design, rows[:, 2], rcond=None)
    return float(np.dot(fit, query))


def local_gain(volts, freqs, vctrl):
    """Slope in Hz/V at vctrl of the polynomial through every measured point of a band."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 3:
        raise ModelError("a tuning curve needs three points or more, one frequency a voltage")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise ModelError("tuning points must be finite, with positive frequencies")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise ModelError("two tuning points share a voltage")
    if not volts[0] <= vctrl <= volts[-1]:
        raise ModelError(f"{vctrl:.4f} V lies outside the measured {volts[0]:.4f} to {volts[-1]:.4f} V")
    middle = volts.mean()
    fit = np.polyfit(volts - middle, freqs, volts.size - 1)
    return float(np.polyval(np.polyder(fit), vctrl - middle))


def sweep_indices(volts, step):
    """Indices of volts in a DC sweep from volts[0] by step, which must land on each within 1e-6 of a step."""
    volts = np.asarray(volts, dtype=float)
    step = _positive("sweep step", step)
    if volts.ndim != 1 or volts.size < 2 or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise ModelError("sweep voltages must be finite and rise")
    positions = (volts - volts[0]) / step
    indices = np.round(positions)
    if np.any(np.abs(positions - indices) > 1e-6):
        raise ModelError(f"a {step:g} V sweep misses some of {volts.tolist()}")
    return step, [int(k) for k in indices]


def pump_current_at(volts, up_a, down_a, vctrl):
    """Mean of up and down current at vctrl, linear between measured voltages."""
    volts = np.asarray(volts, dtype=float)
    up = np.asarray(up_a, dtype=float)
    down = np.asarray(down_a, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or up.shape != volts.shape or down.shape != volts.shape:
        raise ModelError("pump currents need one up and one down value a voltage, two voltages or more")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("pump voltages must rise")
    if not (np.all(up > 0) and np.all(down > 0)):
        raise ModelError("pump currents must be positive")
    if not volts[0] <= vctrl <= volts[-1]:
        raise ModelError(f"vctrl {vctrl:.4f} V lies outside the measured {volts[0]:.4f} to {volts[-1]:.4f} V")
    return float(np.interp(vctrl, volts, (up + down) / 2))


# edges

def stage_delay(in_edges, out_edges):
    """Mean time from each input edge to the next output edge."""
    in_edges = np.asarray(in_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if in_edges.size == 0 or out_edges.size == 0:
        raise ModelError("no edges to time")
    delays = []
    for edge in out_edges:
        before = in_edges[in_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ModelError("no output edge follows an input edge")
    return float(np.mean(delays))


def edge_slew(t, v, level):
    """Smallest |dv/dt| over the crossings of level, from the samples either side."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ModelError("time and voltage must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelError("non-finite samples")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise ModelError(f"the waveform never crosses {level:g} V")
    dt = t[index + 1] - t[index]
    if np.any(dt <= 0):
        raise ModelError("time does not advance at a crossing")
    return float(np.min(np.abs(v[index + 1] - v[index]) / dt))


def edge_jitter_s(slew_v_per_s, node_farad, temp_c, nodes):
    """Thermal jitter estimate of a chain of `nodes` switching nodes: sqrt(kT/C) over the slew."""
    slew = _positive("slew", slew_v_per_s)
    node = _positive("node capacitance", node_farad)
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    if int(nodes) != nodes or nodes < 1:
        raise ModelError(f"node count must be a positive whole number, got {nodes}")
    return math.sqrt(nodes * BOLTZMANN * kelvin / node) / slew
