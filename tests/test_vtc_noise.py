import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from krail import kit
from krail.cells import vtc

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "vtc_noise.sp"
CHARGE = 1.602e-19
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def deck(extra_control="", source=None, control=None):
    """The bench at tt on the schematic comparator, as signoff would feed it."""
    title, body = BENCH.read_text().split("\n", 1)
    head = "\n".join([f".lib {kit.model_file('cornerMOSlv.lib')} mos_tt", ".temp 27", ".param vdd=1.2",
                      *vtc.comparator(vtc.SIZES).lines()])
    if source:
        body = re.sub(r"^vramp .*$", source, body, flags=re.MULTILINE)
    if control:
        body = body[:body.index(".control")] + control
    body = body.replace("\n.endc", f"\n{extra_control}\n.endc")
    return f"{title}\n{head}\n{body}"


def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    done = subprocess.run([str(kit.ngspice()), "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"\berror\b|failed", log, re.IGNORECASE), log
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vtc_noise")
    # op values of one device of each group, and the spectra for the integrals below
    devices = "\n".join(f"let {name}_{part} = @n.xdut.{name}.nsg13_lv_{kind}[{part}]\necho \"{name}_{part} = $&{name}_{part}\""
                        for name, kind in (("xinr", "nmos"), ("xsr0", "pmos"), ("xmr0", "nmos"))
                        for part in ("gm", "ids"))
    text = deck("setplot noise1\nwrdata spectra.txt onoise_spectrum inoise_spectrum")
    text = text.replace("\nop\n", f"\nop\n{devices}\n", 1)
    figures = run(text, folder)
    spectra = np.loadtxt(folder / "spectra.txt")
    return figures, spectra[:, 0], spectra[:, 1], spectra[:, 3]


def test_white_floor_against_shot_noise_of_the_first_stage(noise_run):
    """The pair, fold sources and mirror run in weak inversion, so each carries 2 q I_D; referred by the pair's g_m."""
    figures, frequency, _, inoise = noise_run
    currents = (2 * abs(figures["xinr_ids"]) + vtc.SIZES["fold_units"] * 2 * abs(figures["xsr0_ids"])
                + vtc.SIZES["mirror_units"] * 2 * abs(figures["xmr0_ids"]))
    hand = math.sqrt(2 * CHARGE * currents) / figures["xinr_gm"]
    floor = np.interp(20e6, frequency, inoise)
    assert 30e-9 < hand < 60e-9
    assert floor == pytest.approx(hand, rel=0.2)


def test_total_is_the_output_integral_over_the_gain(noise_run):
    figures, frequency, onoise, _ = noise_run
    total = math.sqrt(np.trapezoid(onoise**2, frequency)) / figures["gain"]
    assert figures["vn_in"] == pytest.approx(total, rel=0.03)
    assert figures["sigma_period"] == pytest.approx(math.sqrt(2) * figures["vn_in"], rel=1e-4)
    assert 20e-6 < figures["vn_in"] < 1e-3


def test_transient_with_white_noise_at_the_input(noise_run, tmp_path):
    """trrandom steps at RAMP with the .noise white floor give the output spread that the .noise transfer predicts."""
    figures, frequency, onoise, inoise = noise_run
    floor = np.interp(20e6, frequency, inoise)

    # a step held for ts has the one-sided density 2 sigma^2 ts sinc^2(f ts)
    step = 5e-9
    sigma = floor / math.sqrt(2 * step)
    shape = onoise / inoise / figures["gain"] * np.sinc(frequency * step)
    predicted = floor * math.sqrt(np.trapezoid(shape**2, frequency))
    control = f""".control
set num_threads=1
set rndseed=7
tran {step:g} 10u
meas tran mean avg v(xdut.second) from=1u to=10u
meas tran total rms v(xdut.second) from=1u to=10u
.endc
.end
"""
    measured = run(deck(source=f"vramp drive 0 dc 0 trrandom(2 {step:g} 0 {sigma:.6g} 0)", control=control), tmp_path)
    spread = math.sqrt(measured["total"]**2 - measured["mean"]**2) / figures["gain"]
    print(f"white part: transient {spread * 1e6:.1f} uV, .noise transfer {predicted * 1e6:.1f} uV, "
          f"vn_in {figures['vn_in'] * 1e6:.1f} uV")
    assert spread == pytest.approx(predicted, rel=0.2)
    assert predicted < figures["vn_in"]
