"""Real-number model of the dumsd2 loop, run in Icarus"""

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/dumsd2_model.sv", ROOT / "model/dumsd2_model_run.sv"]
DENSITY_CYCLES = 256


class ModelError(RuntimeError):
    """The model could not be built or run, or its bitstream is unreadable."""


def _number(name, value):
    """Format one plusarg value, refusing anything that is not a finite number."""
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"model parameter {name} is {value}")
    return repr(value)


def compile_model(folder):
    """Compile the model and its run top into folder; return the vvp image."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp (Icarus Verilog) are needed for the model and are not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"model source {source} is missing")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "dumsd2_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return image


def read_bits(path, cycles):
    """Read a model bit file of exactly cycles lines of 0 or 1 into +1/-1 ints."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no bit file {path}")
    lines = path.read_text().splitlines()
    if len(lines) != cycles:
        raise ModelError(f"{path} holds {len(lines)} bits, {cycles} were run")
    bad = next((number for number, line in enumerate(lines, 1) if line not in ("0", "1")), None)
    if bad is not None:
        raise ModelError(f"{path} line {bad} reads {lines[bad - 1]!r}, not 0 or 1")
    return np.where(np.array(lines) == "1", 1, -1)


def run(folder, cycles, *, amplitude=0.0, frequency=0.0, dc=0.0, seed=1, gain1_db=None, gain2_db=None,
        ktc_uv=0.0, offset_mv=0.0, v1_start=0.0, v2_start=0.0, parasitic1=0.0, parasitic2=0.0, ota_uv=0.0):
    """Run the model for cycles clock cycles and return its bitstream as +1/-1 ints.

    amplitude and dc are fractions of full scale, v1_start and v2_start differential volts,
    gain1_db and gain2_db the OTAs' DC gains (None for an ideal OTA), parasitic1 and
    parasitic2 each summing node's parasitic over its Ci, ktc_uv and ota_uv rms input-referred
    noise per sample, offset_mv the comparator's trip point. folder/bits.txt keeps the bits.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ModelError(f"cycles must be at least 1, got {cycles}")
    if isinstance(seed, bool) or int(seed) != seed:
        raise ModelError(f"seed must be a whole number, got {seed}")
    folder = pathlib.Path(folder)
    image = compile_model(folder)
    bits_path = folder / "bits.txt"
    bits_path.unlink(missing_ok=True)

    # pass every setting as a plusarg
    settings = {"amplitude": amplitude, "frequency": frequency, "dc": dc, "ktc_uv": ktc_uv, "ota_uv": ota_uv,
                "offset_mv": offset_mv, "v1_start": v1_start, "v2_start": v2_start,
                "parasitic1": parasitic1, "parasitic2": parasitic2}
    if gain1_db is not None:
        settings["gain1_db"] = gain1_db
    if gain2_db is not None:
        settings["gain2_db"] = gain2_db
    plusargs = [f"+{name}={_number(name, value)}" for name, value in settings.items()]
    command = ["vvp", "-n", str(image), f"+bits={bits_path}", f"+cycles={cycles}", f"+seed={int(seed)}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|Error|WARNING)", log):
        raise ModelError(f"the model run failed (exit {done.returncode}):\n{log}")
    return read_bits(bits_path, cycles)


def density_difference(folder, transistor_density, dc, v1_start, v2_start, *, gain1_db=None, gain2_db=None,
                       ktc_uv=0.0, offset_mv=0.0, parasitic1=0.0, parasitic2=0.0, seed=1,
                       cycles=DENSITY_CYCLES):
    """Run the model over the transistors' density window; return (model density, |difference|).

    v1_start and v2_start are the differential integrator outputs at the rise of phi1 of the
    window's first cycle, dc the input in fractions of full scale.
    """
    transistor_density = float(transistor_density)
    if not math.isfinite(transistor_density) or abs(transistor_density) > 1:
        raise ModelError(f"transistor density {transistor_density} must lie between -1 and +1")
    bits = run(folder, cycles, dc=dc, seed=seed, gain1_db=gain1_db, gain2_db=gain2_db, ktc_uv=ktc_uv,
               offset_mv=offset_mv, v1_start=v1_start, v2_start=v2_start, parasitic1=parasitic1,
               parasitic2=parasitic2)
    density = float(bits.mean())
    return density, abs(density - transistor_density)
