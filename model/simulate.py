"""Runs of the real-number model in Icarus Verilog."""

import hashlib
import math
import re
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "rx_frontend.sv", MODEL / "tb_rx_frontend.sv")
PARAMETERS = ("T_STEP", "VDD_DC", "VIF_HI", "VIF_LO", "G_RE", "G_IM", "K3", "K5", "A2_MAX",
              "B_I_RE", "B_I_IM", "B_Q_RE", "B_Q_IM", "RL_HI", "FP_HI", "RL_LO", "FP_LO",
              "HCM_K0", "HCM_K1", "HCM_F1", "HDI_K0", "HDI_K1", "HDI_F1", "HDQ_K0", "HDQ_K1", "HDQ_F1")
STIMULUS = ("a1", "f1", "a2", "f2", "gain", "vdd", "ripple", "fripple", "tstart", "tstop")
COLUMNS = ("time", "if_ip", "if_in", "if_qp", "if_qn")

# plain decimal numbers only, so that x, z, nan and inf never pass as floats
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PARAMETER_LINE = re.compile(r"localparam\s+real\s+(\w+)\s*=\s*(\S+?)\s*;")


class SimulationError(Exception):
    pass


def read_params(params_file):
    """The parameters of a params.svh, by name."""
    path = Path(params_file)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = PARAMETER_LINE.fullmatch(text)
        if not match or not NUMBER.fullmatch(match[2]):
            raise SimulationError(f"{path}:{number}: cannot read {text!r}")
        if match[1] in params:
            raise SimulationError(f"{path}:{number}: {match[1]} is given twice")
        params[match[1]] = float(match[2])
    if missing := [name for name in PARAMETERS if name not in params]:
        raise SimulationError(f"{path} lacks {' '.join(missing)}")
    if unknown := [name for name in params if name not in PARAMETERS]:
        raise SimulationError(f"{path} holds unknown parameters {' '.join(unknown)}")
    return params


def compile_model(params_file, folder):
    """The compiled testbench for one params.svh, kept in the folder and reused while nothing changes."""
    params = Path(params_file)
    if not params.is_file():
        raise SimulationError(f"{params} is missing")
    build = Path(folder) / "model"
    build.mkdir(parents=True, exist_ok=True)
    text = params.read_bytes()
    digest = hashlib.sha256(text + b"".join(source.read_bytes() for source in SOURCES)).hexdigest()[:16]
    program = build / f"tb_rx_frontend_{digest}.vvp"
    if program.is_file():
        return program

    # the preprocessor looks in the working directory before any -I path, so it must be the build folder
    (build / "params.svh").write_bytes(text)
    command = ["iverilog", "-g2012", "-Wall", "-I", str(build.resolve()), "-s", "tb_rx_frontend",
               "-o", str(program.resolve()), *map(str, SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=build)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on PATH") from None
    # a warning fails the compile too, because the model must compile clean
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        program.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed on {params}:\n{result.stdout}{result.stderr}")
    return program


def plusarg(name, value):
    if name == "fripple":
        tones = [value] if np.isscalar(value) else list(value)
        if not tones:
            raise SimulationError("fripple holds no tone")
        return "+fripple=" + ",".join(number(name, tone) for tone in tones)
    if name == "gain":
        if value not in (0, 1):
            raise SimulationError(f"gain must be 0 or 1, not {value!r}")
        return f"+gain={int(value)}"
    return f"+{name}={number(name, value)}"


def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SimulationError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {value!r} is not finite")
    return repr(value)


def run(params_file, stimulus, folder):
    """Columns of one model run (time, if_ip, if_in, if_qp, if_qn) as numpy arrays."""
    if unknown := [name for name in stimulus if name not in STIMULUS]:
        raise SimulationError(f"unknown stimulus {' '.join(unknown)}")
    if "tstop" not in stimulus:
        raise SimulationError("the stimulus has no tstop")
    program = compile_model(params_file, folder)
    table = program.parent / "table.dat"
    table.unlink(missing_ok=True)

    command = ["vvp", "-n", str(program), *(plusarg(name, value) for name, value in stimulus.items()),
               f"+out={table}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("vvp is not on PATH") from None
    if result.returncode != 0 or result.stderr.strip() or result.stdout.strip():
        raise SimulationError(f"vvp failed ({result.returncode}) with {' '.join(command[3:])}:\n"
                              f"{result.stdout}{result.stderr}")
    return read_table(table)


def read_table(path):
    """The testbench's table by column, after checking every line and the closing "end"."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[-1] != "end":
        raise SimulationError(f"{path} does not close with an end line, so the run stopped early")
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        words = line.split()
        if len(words) != len(COLUMNS) or not all(NUMBER.fullmatch(word) for word in words):
            raise SimulationError(f"{path}:{number}: cannot read {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path} holds no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value out of range")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not rise")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}
