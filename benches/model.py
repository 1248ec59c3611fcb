#!/usr/bin/env python3
"""Block runs of the real-number model at one corner, its parameters and figures, and the chain that it is held to."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# this script's own folder is taken off the path, or its name would shadow the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))
from model import derive  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import ifmeasure  # noqa: E402

PARTS = ("spice/rx_frontend.sp", "spice/replica.sp")
LO_DRIVER = "benches/lo_driver.sp"
CHAIN_PARAMS = {"ripple_vpp": 0, "gain": 1, "lob1": 0, "lob0": 0}
PRINTED = ("cg_error_db", "iip3_dbm", "p1db_dbm", "gain_change_28_db", "cg_i_db", "cg_q_db", "cg_low_i_db", "cg_low_q_db",
           "iq_gain_db", "iq_phase_deg", "psrr_db", "psrr_cm_db", "mixer_change_28_db")
INCLUDE = re.compile(r"^\s*\.include\b", re.IGNORECASE)


class RunError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise RunError(f"{' '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def assemble(deck, folder, env, params=None, driver=False, name=None):
    """Writes deck into folder with the corner's header, the cells, the IP's own subcircuits and the bench's LO driver."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    text = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for part in PARTS + ((LO_DRIVER,) if driver else ()):
        text += [line for line in (ROOT / part).read_text().splitlines() if not INCLUDE.match(line)]
    body = [line for line in lines[1:] if not INCLUDE.match(line)]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise RunError(f"benches/{deck} has no .end line")

    # a .param after the body overrides the deck's own default
    overrides = [f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}" for name, value in (params or {}).items()]
    text += body[:ends[-1]] + overrides + body[ends[-1]:]
    path = Path(folder) / (name or deck)
    path.write_text("\n".join(text) + "\n")
    return path


def run_all(jobs, folder):
    """Runs the decks side by side, two at most by the callers, and returns the CPU seconds of each by deck name."""
    seconds = {}
    running = {}
    for deck in jobs:
        log = open(Path(folder) / (deck.stem + ".log"), "w")
        pid = os.fork()
        if pid == 0:
            os.chdir(folder)
            os.dup2(log.fileno(), 1)
            os.dup2(log.fileno(), 2)
            try:
                os.execvp("ngspice", ["ngspice", "-b", deck.name])
            finally:
                os._exit(127)
        log.close()
        running[pid] = deck
    failed = []
    while running:
        pid, status, usage = os.wait4(-1, 0)
        deck = running.pop(pid)
        seconds[deck.stem] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(f"{deck.name} exited with {os.waitstatus_to_exitcode(status)}")
        else:
            failed += finished(deck, folder)
    if failed:
        raise RunError("; ".join(failed))
    return seconds


def finished(deck, folder):
    """Problems in the log of a deck that exited normally."""
    log = (Path(folder) / (deck.stem + ".log")).read_text(errors="replace")
    problems = [line.strip() for line in log.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|no such vector", line, re.IGNORECASE)]
    if problems:
        return [f"{deck.name}: {problems[0]} (see {deck.stem}.log)"]
    return []


def gain_error(model, chain):
    """The larger of the I and Q gain differences between the model and the chain, in dB."""
    return max(abs(model[name] - chain[name]) for name in ("cg_i_db", "cg_q_db"))


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        cpu = {}

        # held-x ac runs and the supply run first, since the mixer run needs the LNA's current
        lna = assemble("model_lna.sp", folder, env, {"stage": 1})
        supply = assemble("model_supply.sp", folder, env)
        cpu |= run_all([lna, supply], folder)

        # mixer with -60 dBm worth of LNA current, beside the chain
        mixer = assemble("model_mixer.sp", folder, env, {"inject_amps": derive.injected_amps(folder)}, driver=True)
        chain = assemble("chain.sp", folder, env, CHAIN_PARAMS, driver=True)
        cpu |= run_all([mixer, chain], folder)

        # compression with x loaded as the running switches load it
        load_ohms = derive.x_load_ohms(folder)
        compression = assemble("model_lna.sp", folder, env, {"stage": 2, "x_ohms": load_ohms}, name="model_compression.sp")
        cpu |= run_all([compression], folder)

        params = derive.write_params(folder, env["SIGNOFF_CORNER"], vdd)
        _, mixer_ratio = derive.mixer_compression(folder)
        chain_figures = ifmeasure.chain(folder)
    except (RunError, derive.DeriveError, ifmeasure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # the model's own errors are its helper's, so any of them stops the run
    try:
        from model import measure
        figures = dict(measure.figures(str(params), str(folder)))
    except Exception as error:
        print(f"model failed in model.measure: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name in ("cg_i_db", "cg_q_db", "iq_gain_db", "iq_phase_deg"):
        figures["chain_" + name] = chain_figures[name]
    figures["cg_error_db"] = gain_error(figures, chain_figures)
    figures["mixer_change_28_db"] = 20 * math.log10(mixer_ratio)
    for deck, seconds in cpu.items():
        figures[f"{deck}_cpu_s"] = seconds
    figures["model_cpu_s"] = sum(cpu.values())

    names = [*PRINTED, *(f"chain_{name}" for name in ("cg_i_db", "cg_q_db", "iq_gain_db", "iq_phase_deg")),
             *(f"{deck}_cpu_s" for deck in cpu), "model_cpu_s"]
    if missing := [name for name in names if name not in figures or not math.isfinite(figures[name])]:
        print(f"model failed: no finite value for {' '.join(missing)}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
