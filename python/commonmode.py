"""Input common-mode figures of the first integrator"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import benchdeck  # noqa: E402
import bitstream  # noqa: E402
import clocking  # noqa: E402

# The levels, input and cycle counts are those of benches/integrator1_cm.sp, and must change with it.
LEVELS = ("0.30", "0.32", "0.55", "0.78", "0.80")
INPUT_DIFFERENCE = 10e-3
FULL_SCALE = 0.5
COEFFICIENT = 0.25
CLOCK_PERIOD = benchdeck.CLOCK_PERIOD
SETTLE_CYCLES = 12
MEASURE_CYCLES = 8
SAMPLE_MARGIN = 0.2e-6
STEP_RANGE = (0.09, 0.16)
LEAST_OUTPUT_SPREAD = 0.05


class CommonModeError(ValueError):
    """A record or a set of samples from which a figure cannot be read."""


class RecordError(CommonModeError):
    """A record that is missing, garbled or too short."""


def record_name(level):
    """File that the deck writes for one input common mode (commonmode_0.30)."""
    return f"commonmode_{level}"


def figure_tag(level):
    """Figure prefix of one input common mode in millivolts (cm300 for 0.30 V)."""
    return f"cm{round(float(level) * 1000):d}"


def phase2_samples(waves):
    """Differential output, differential summing node and summing-node level at each phase-2 end.

    The instants are the ends of phase 2 from the last settling cycle on, SAMPLE_MARGIN early,
    so MEASURE_CYCLES + 1 samples span MEASURE_CYCLES cycles.
    """
    for name in ("time", "v1p", "v1n", "xint1.xp", "xint1.xn"):
        if name not in waves:
            raise RecordError(f"the record holds no vector {name}")
    instants = clocking.phase2_ends(MEASURE_CYCLES + 1, CLOCK_PERIOD, first=SETTLE_CYCLES - 1, margin=SAMPLE_MARGIN)
    try:
        taken = {name: bitstream.sample(waves["time"], waves[name], instants)
                 for name in ("v1p", "v1n", "xint1.xp", "xint1.xn")}
    except ValueError as error:
        raise RecordError(str(error)) from None
    output = taken["v1p"] - taken["v1n"]
    summing = taken["xint1.xp"] - taken["xint1.xn"]
    level = (taken["xint1.xp"] + taken["xint1.xn"]) / 2
    return output, summing, level


def dc_gain_db(output, summing):
    """OTA DC gain in dB from the settled virtual-ground error, summing = constant - output/A.

    A straight line is fitted to the summing-node difference against the output difference over
    the samples, so the OTA's offset drops out. The output must spread over LEAST_OUTPUT_SPREAD
    (the reference step does this), and a slope of the wrong sign is refused.
    """
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if output.ndim != 1 or output.size < 3 or summing.shape != output.shape:
        raise CommonModeError(f"the gain needs at least 3 paired samples, got {output.size} and {summing.size}")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(summing))):
        raise CommonModeError("the samples contain nan or inf")
    if np.ptp(output) < LEAST_OUTPUT_SPREAD:
        raise CommonModeError(f"the output spreads over {np.ptp(output):.4g} V only, so it sets no gain")
    slope = np.polyfit(output, summing, 1)[0]
    if not slope < 0:
        raise CommonModeError(f"the summing node follows the output with slope {slope:.4g}, not against it")
    return float(20 * math.log10(-1 / slope))


def charge_offset_fs(output, cycles, input_difference=INPUT_DIFFERENCE):
    """Charge offset referred to the input in full scale: drift per cycle less the applied input.

    One cycle adds COEFFICIENT of the input to the output, and the references toggled each cycle
    cancel over an even count of cycles. The first step must be the reference step.
    """
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or output.size != cycles + 1 or cycles < 2 or cycles % 2:
        raise CommonModeError(f"the offset needs an even count of cycles and one sample more, "
                              f"got {output.size} samples for {cycles} cycles")
    if not np.all(np.isfinite(output)):
        raise CommonModeError("the samples contain nan or inf")
    step = abs(output[1] - output[0])
    if not STEP_RANGE[0] < step < STEP_RANGE[1]:
        raise CommonModeError(f"the output steps {step:.4g} V in one cycle, not the reference step of 0.125 V")
    drift = (output[-1] - output[0]) / cycles
    return float(abs(drift / COEFFICIENT / FULL_SCALE - input_difference / FULL_SCALE))


def figures(waves):
    """Figures of one record and the reasons for any that it cannot give.

    The summing-node level at the last sample and its rise over the window are in V, the gain in
    dB and the charge offset in full scale. A gain or offset that the samples refuse (an
    integrator that no longer takes the reference step) is left out with its reason; a record
    that cannot be read raises RecordError.
    """
    output, summing, level = phase2_samples(waves)
    values = {"summing_v": float(level[-1]), "summing_rise_v": float(level[-1] - level[0])}
    reasons = []
    for name, measure in (("gain_db", lambda: dc_gain_db(output, summing)),
                          ("offset_fs", lambda: charge_offset_fs(output, MEASURE_CYCLES))):
        try:
            values[name] = measure()
        except CommonModeError as error:
            reasons.append(f"{name}: {error}")
    return values, reasons


def worst_gain(gains):
    """(level, gain) of the lowest gain of {level: gain in dB}."""
    if not gains:
        raise CommonModeError("no gains to choose from")
    for level, gain in gains.items():
        if not math.isfinite(gain):
            raise CommonModeError(f"the gain at {level} V is {gain}")
    level = min(gains, key=gains.get)
    return level, gains[level]


def record_figures(folder):
    """Figures of every input common mode that the deck wrote into folder.

    Returns {level: figures} and the levels whose record is missing or cannot be read. A figure
    that its record refuses is left out and its reason printed on stderr.
    """
    found, unreadable = {}, []
    for level in LEVELS:
        path = pathlib.Path(folder) / record_name(level)
        try:
            if not path.is_file():
                raise RecordError(f"the deck wrote no {path.name}")
            values, reasons = figures(benchdeck.vectors(path, prefix=""))
        except (RecordError, ValueError) as error:
            print(f"commonmode: input common mode {level} V: {error}", file=sys.stderr, flush=True)
            unreadable.append(level)
            continue
        for reason in reasons:
            print(f"commonmode: input common mode {level} V, no {reason}", file=sys.stderr, flush=True)
        found[level] = values
    return found, unreadable
