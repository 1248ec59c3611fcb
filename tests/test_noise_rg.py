import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ifmeasure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# one held state keeps the two runs to a few CPU seconds
STATE = "ip"
HOT_OHMS = 10e3
HOT_KELVIN_ABOVE = 2700.0
HOT = "r.xdut.xcore.xlna.rrg_hot"
GATE_RESISTOR = "xdut.xcore.xlna.xrg."


def kit_files():
    files = [KIT / "models" / name for name, _ in LIBRARIES] + [KIT / "models" / "sg13g2_bondpad.lib"]
    files += [KIT / "osdi" / f"{name}.osdi" for name in OSDI]
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if missing := [str(path) for path in files if not path.is_file()]:
        pytest.fail(f"the kit is missing {' '.join(missing)}")


def header(temperature=27, vdd=1.2):
    lines = [f".lib {KIT / 'models' / name} {section}" for name, section in LIBRARIES]
    lines += [f".include {KIT / 'models' / 'sg13g2_bondpad.lib'}", ".option seed=1 method=gear reltol=1e-4",
              f".temp {temperature}", f".param vdd={vdd}"]
    return lines


def ngspice(folder, deck):
    """Runs one deck in folder with the kit's device models and returns its CPU seconds."""
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {KIT / 'osdi' / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / (Path(deck).stem + ".log")).write_text(done.stdout + done.stderr)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error|unknown model|no such vector", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed on {deck} in {folder} (exit {done.returncode})")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def noise_run(folder, patch=None, lo_vpp=None):
    """The noise deck itself at tt on the schematic core, in one held state, with the patch applied to a copy of spice/.

    lo_vpp pins the held LO levels to another run's, because the 20 ns running pre-run that measures
    the gate swing takes other time steps in another circuit and moves the swing by about 1e-5.
    """
    shutil.copytree(ROOT / "spice", folder / "spice")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}")
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    loop = [index for index, line in enumerate(lines) if line.strip() == "foreach state ip qp in qn"]
    assert len(loop) == 1, "the noise deck's loop over the held states has changed"
    lines[loop[0]] = f"foreach state {STATE}"
    if lo_vpp is not None:
        swing = [index for index, line in enumerate(lines) if line.strip() == 'set lo_vpp = "$&lo_pp"']
        assert len(swing) == 1, "the noise deck's held LO swing has changed"
        lines[swing[0]] = f'set lo_vpp = "{lo_vpp}"'
    # the deck includes the bench's lo driver and held levels beside it
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "benches" / "noise.sp").write_text("\n".join([lines[0], *header(), *lines[1:]]) + "\n")
    seconds = ngspice(folder / "benches", "noise.sp")
    return folder / "benches", seconds


def gate_resistance(folder, frequency):
    """Real part of R_g's impedance seen from the LNA gate at frequency, with its far end grounded, at tt and 27 C.

    At 2.44 GHz the body capacitance of the long rsil shunts most of its own noise to vss before it reaches
    the gate, so its noise at the gate is that of this real part, far below its DC resistance.
    """
    found = re.search(r"^xrg\s+\S+\s+\S+\s+\S+\s+rsil\s+([^$\n]*)", (ROOT / "spice" / "lna.sp").read_text(), re.MULTILINE)
    assert found, "spice/lna.sp has no rsil line xrg"
    folder.mkdir()
    (folder / "rsil.sp").write_text("\n".join([
        "impedance of the lna's r_g from its gate end", *header(), "itest 0 gate dc 0 ac 1", f"xrg 0 gate 0 rsil {found.group(1).strip()}",
        ".control", f"ac lin 1 {frequency:.12g} {frequency:.12g}", "let ohms = real(v(gate))", "set numdgt=12",
        "print ohms > rsil_run.txt", "quit", ".endc", ".end"]) + "\n")
    ngspice(folder, "rsil.sp")
    return ifmeasure.read_run(folder / "rsil_run.txt", ("ohms",))["ohms"]


def test_noisy_gate_resistor_moves_only_the_rf_part(tmp_path):
    kit_files()
    patch = CASES / "noisy_rg.patch"
    assert f"rrg_hot rg_hot rg_cancel {HOT_OHMS / 1e3:g}k dtemp={HOT_KELVIN_ABOVE:g}" in patch.read_text()
    (tmp_path / "quiet").mkdir()
    (tmp_path / "noisy").mkdir()
    quiet_folder, quiet_seconds = noise_run(tmp_path / "quiet")
    held = re.search(r"^lo_vpp_v = (\S+)$", (quiet_folder / "noise.log").read_text(), re.MULTILINE)
    assert held, "the noise deck printed no lo_vpp_v"
    noisy_folder, noisy_seconds = noise_run(tmp_path / "noisy", patch, held.group(1))
    print(f"noise deck in state {STATE}: {quiet_seconds:.1f} CPU s as designed, {noisy_seconds:.1f} CPU s with the noisy R_g")

    quiet = ifmeasure.noise_parts(quiet_folder, (STATE,))[STATE]
    noisy = ifmeasure.noise_parts(noisy_folder, (STATE,))[STATE]
    run = ifmeasure.read_run(noisy_folder / "noise_run.txt", ("frf", "flo"))
    frf, fif = run["frf"], ifmeasure.intermediate(run)
    source, kelvin, _ = ifmeasure.read_parts(noisy_folder / "noise_parts.txt")
    at_rf = {name: ifmeasure.device_noise(folder / f"noise_{STATE}_rf.dat", frf) for name, folder in
             (("quiet", quiet_folder), ("noisy", noisy_folder))}
    source_at_290 = at_rf["quiet"][source] * ifmeasure.T0 / kelvin

    # the hot resistor is louder at the IF output than every device after x together, and must not count there
    _, _, if_part = ifmeasure.read_parts(noisy_folder / "noise_parts.txt")
    at_if = ifmeasure.device_noise(noisy_folder / f"noise_{STATE}_if_{STATE[0]}.dat", fif)
    after_x = sum(power for device, power in at_if.items() if ifmeasure.instance_path(device).startswith(tuple(if_part)))
    assert HOT in at_rf["noisy"] and at_if[HOT] > after_x
    assert noisy["if"] == pytest.approx(quiet["if"], rel=1e-6)

    # the RF part grows by the hot resistor's own share and by nothing else
    grown = noisy["rf"] - quiet["rf"]
    assert grown > 0.1
    assert grown == pytest.approx(at_rf["noisy"][HOT] / source_at_290, rel=1e-3)

    # and by R_g's own noise scaled from 4kT Re(Z) at the gate to the hot resistor's 4kT R, both at the gate end
    gate = sum(power for device, power in at_rf["quiet"].items() if ifmeasure.instance_path(device).startswith(GATE_RESISTOR))
    assert gate > 0
    ohms = gate_resistance(tmp_path / "rsil", frf)
    expected = gate * (kelvin + HOT_KELVIN_ABOVE) * HOT_OHMS / (kelvin * ohms) / source_at_290
    print(f"R_g {ohms:.1f} ohm at the gate, rf part {quiet['rf']:.4f} to {noisy['rf']:.4f}, grown {grown:.4f} against {expected:.4f}, "
          f"if part {quiet['if']:.6f} to {noisy['if']:.6f}")
    assert grown == pytest.approx(expected, rel=0.02)
