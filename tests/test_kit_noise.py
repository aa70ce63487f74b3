import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import kit  # noqa: E402
from measure import spicedata  # noqa: E402

BOLTZMANN = 1.380649e-23
CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 1meg 10meg
wrdata z.txt v(a)
noise v(a) iin lin 3 1meg 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def thermal_ratio(folder, body, celsius):
    """Output noise power of a one-port fed by a current source over 4 k T Re(Z)."""
    deck = f"* thermal noise of one resistor\n{body}\n.temp {celsius}\niin 0 a dc 0 ac 1\n{CONTROL}"
    kit.run(deck, folder, name="thermal")
    impedance = spicedata.read(folder / "z.txt", ["v(a)"])["v(a)"]
    spectrum = spicedata.read(folder / "noise.txt", ["onoise_spectrum"])["onoise_spectrum"]
    kelvin = celsius + 273.15
    return spectrum ** 2 / (4 * BOLTZMANN * kelvin * impedance.real)


def test_noisy_zero_silences_a_resistor(tmp_path):
    loud = thermal_ratio(tmp_path / "loud", "r1 a 0 1k\nr2 a 0 1k", 27)
    assert loud == pytest.approx([1, 1, 1], rel=1e-3)
    quiet = thermal_ratio(tmp_path / "quiet", "r1 a 0 1k noisy=0\nr2 a 0 1k", 27)
    assert quiet == pytest.approx([0.5, 0.5, 0.5], rel=1e-3)
    silent = thermal_ratio(tmp_path / "silent", "r1 a 0 1k noisy=0\nr2 a 0 1k noisy=0", 27)
    assert max(silent) < 1e-6


@pytest.mark.parametrize("device", ["rppd", "rhigh"])
@pytest.mark.parametrize("celsius", [16.85, 85])
def test_kit_poly_resistor_makes_thermal_noise(tmp_path, device, celsius):
    if not (kit.MODELS / "cornerRES.lib").is_file() or not list(kit.OSDI.glob("r3_cmc*.osdi")):
        raise FileNotFoundError(f"kit resistor models or r3_cmc OSDI are missing under {kit.PDK_ROOT}")
    # the kit's poly resistors have a third (body) terminal
    body = f".lib {kit.MODELS}/cornerRES.lib res_typ\nxr a 0 0 {device} w=1e-6 l=2e-6"
    ratio = thermal_ratio(tmp_path, body, celsius)
    assert ratio == pytest.approx([1, 1, 1], rel=0.03)
    assert not any(math.isnan(value) for value in ratio)
