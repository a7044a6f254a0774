"""In-band noise estimate of the first integrator"""

import re

import numpy as np

BOLTZMANN = 1.380649e-23
OTA_GROUPS = {"input_pair": ("xinp", "xinn"), "pmos_loads": ("xldp", "xldn"), "pmos_sources": ("xsrp", "xsrn"),
              "nmos_sinks": ("xskp", "xskn", "xcsp", "xcsn"), "tail": ("xtail", "xbd")}
_DEVICE = re.compile(r"n\.(xota|xbias)\.(\w+)\.(nsg13_lv_[np]mos|nr1)")


def _positive(value, name):
    """Return value as a float, refusing zero, a negative or a non-finite one."""
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value} must be positive")
    return value


def _table(freq, values, name):
    """Check a frequency table and return it as arrays."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError(f"the {name} table needs at least 2 frequencies")
    if values.shape != freq.shape:
        raise ValueError(f"the {name} table has {values.size} values for {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"the {name} table contains nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"the frequencies of the {name} table must be positive and rising")
    return freq, values


def ktc_power(capacitance, kelvin, oversampling):
    """Return the in-band power in V^2 of the kT/C noise of both sides, 4kT/(C OSR)."""
    capacitance = _positive(capacitance, "sampling capacitance")
    kelvin = _positive(kelvin, "temperature in kelvin")
    oversampling = _positive(oversampling, "oversampling ratio")
    return 4 * BOLTZMANN * kelvin / (capacitance * oversampling)


def band_power(freq, density, low, high):
    """Return the trapezoid integral of density^2 (density in V/sqrt(Hz)) over a table that spans the band."""
    freq, density = _table(freq, density, "density")
    if not 0 < low < high:
        raise ValueError(f"band {low} to {high} Hz is not a band")

    # A log sweep stops at its last grid point below the end, so allow one step of the grid.
    step = freq[-1] / freq[-2]
    if not np.isclose(freq[0], low, rtol=1e-6) or freq[-1] * step < high * (1 - 1e-6):
        raise ValueError(
            f"the density table covers {freq[0]:g} to {freq[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    return float(np.trapezoid(density ** 2, freq))


def white_level(density):
    """Return the median of density^2 in V^2/Hz over a white part of the spectrum."""
    density = np.asarray(density, dtype=float)
    if density.ndim != 1 or density.size == 0:
        raise ValueError("the white density must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(density)):
        raise ValueError("the white density contains nan or inf")
    return float(np.median(density ** 2))


def folded_white(level, feedback_factor, unity, oversampling):
    """Return the in-band power of a white level folded from the closed-loop bandwidth."""
    level = float(level)
    if not np.isfinite(level) or level < 0:
        raise ValueError(f"white level {level} must be zero or positive")
    feedback_factor = _positive(feedback_factor, "feedback factor")
    unity = _positive(unity, "unity-gain frequency")
    oversampling = _positive(oversampling, "oversampling ratio")
    return level * np.pi / 2 * feedback_factor * unity / oversampling


def unity_frequency(freq, gain, bounded=False):
    """Return the frequency where the open-loop gain magnitude first falls below 1, interpolated in log-log.

    A gain already below 1 at the first frequency fails, or with bounded returns that frequency,
    which is then an upper bound of the unity-gain frequency.
    """
    freq, gain = _table(freq, gain, "gain")
    if np.any(gain <= 0):
        raise ValueError("the gain table must hold magnitudes above zero")
    below = np.nonzero(gain < 1)[0]
    if below.size == 0:
        raise ValueError(f"the gain never falls below 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    if below[0] == 0:
        if bounded:
            return float(freq[0])
        raise ValueError(f"the gain is already below 1 at {freq[0]:g} Hz")

    # interpolate between the last point above 1 and the first below
    pair = slice(below[0] - 1, below[0] + 1)
    return float(np.exp(np.interp(0, -np.log(gain[pair]), np.log(freq[pair]))))


def device_totals(log, prefix="inoise"):
    """Return {device path: integrated noise in V rms} from 'print all' of a noise plot."""
    found = {}
    for name, value in re.findall(rf"(?m)^{prefix}_total_(\S+) = (\S+)$", log):
        found[name] = float(value)
    if not found:
        raise ValueError(f"the log holds no {prefix}_total_ lines of single devices")
    return found


def group_totals(totals):
    """Add the squares of the OTA devices' integrated noise (V rms) into their groups and the bias cell's into 'bias'."""
    groups = dict.fromkeys([*OTA_GROUPS, "bias"], 0.0)
    for name, noise in totals.items():
        match = _DEVICE.fullmatch(name)
        if not match:
            continue
        if not np.isfinite(noise) or noise < 0:
            raise ValueError(f"integrated noise {noise} of {name} must be zero or positive")
        if match[1] == "xbias":
            groups["bias"] += noise ** 2
            continue
        group = next((key for key, members in OTA_GROUPS.items() if match[2] in members), None)
        if group is None:
            raise ValueError(f"OTA device {match[2]} belongs to no noise group")
        groups[group] += noise ** 2
    return groups


def shares(groups):
    """Return each group's share of the sum of all groups in percent."""
    summed = sum(groups.values())
    if not np.isfinite(summed) or summed <= 0:
        raise ValueError(f"the groups sum to {summed}, so they have no shares")
    return {name: 100 * value / summed for name, value in groups.items()}


def rms_total(*powers):
    """Return the rms value in V of uncorrelated parts given as powers in V^2."""
    if not powers:
        raise ValueError("no noise powers to add")
    for power in powers:
        if not np.isfinite(power) or power < 0:
            raise ValueError(f"noise power {power} is not a power")
    return float(np.sqrt(sum(powers)))


def white_sample(power, oversampling):
    """Return the rms per sample in V of white noise that puts power (V^2) into the band.

    White noise of variance sigma^2 a sample spreads evenly up to fs/2, so the band of
    fs/(2 OSR) takes sigma^2/OSR of it.
    """
    power = float(power)
    if not np.isfinite(power) or power < 0:
        raise ValueError(f"noise power {power} is not a power")
    oversampling = _positive(oversampling, "oversampling ratio")
    return float(np.sqrt(power * oversampling))
