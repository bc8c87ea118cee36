# ----------------------------------------------------------------------------
# test_bolometer.py   bench bolometer resistance over temperature and noise
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

ENVIRONMENT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "environment.spice"

DECK = """bolometer check
.include {environment}
Vtop   top 0 1
Vact   act 0 0
Vblind blind 0 0
Xbol   top act blind felsa_bolometers ratio={ratio} noisy={noisy}
Xfree  top free ground felsa_bolometers ratio={ratio} noisy={noisy}
Vground ground 0 0
Inoise 0 free dc 0 ac 1
.control
foreach temperature -20 27 80
  option temp=$temperature
  op
  let active = 1 / i(v.xbol.vactive)
  let blind = 1 / i(v.xbol.vblind)
  echo "resistance $temperature $&active $&blind"
end
option temp=27
noise v(free) Inoise dec 2 100 10k
echo "noise $&inoise_total"
.endc
.end
"""


def run(tmp_path, ratio=1.0, noisy=1):
    deck = tmp_path / "bolometer.sp"
    deck.write_text(DECK.format(environment=ENVIRONMENT, ratio=ratio, noisy=noisy))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    resistance = {int(float(t)): (float(a), float(b))
                  for t, a, b in re.findall(r"^resistance (\S+) (\S+) (\S+)", result.stdout, re.M)}
    noise = re.findall(r"^noise (\S+)", result.stdout, re.M)
    assert len(resistance) == 3 and len(noise) == 1, result.stdout
    return resistance, float(noise[0])


def test_resistance_over_temperature(tmp_path):
    resistance, _ = run(tmp_path)
    # the architecture's figures, section 4
    assert resistance[-20][1] == pytest.approx(855e3, rel=2e-3)
    assert resistance[27][1] == pytest.approx(290e3, rel=1e-5)
    assert resistance[80][1] == pytest.approx(85.7e3, rel=2e-3)
    assert resistance[-20][0] == pytest.approx(resistance[-20][1], rel=1e-9)


def test_ratio_scales_the_active_bolometer(tmp_path):
    resistance, _ = run(tmp_path, ratio=1 / 1.03)
    assert resistance[27][0] == pytest.approx(290e3 / 1.03, rel=1e-5)
    assert resistance[27][1] == pytest.approx(290e3, rel=1e-5)


def test_bolometers_make_noise(tmp_path):
    # the active bolometer alone loads its node: sqrt(4 k T / R) over the band
    _, noise = run(tmp_path)
    expected = (4 * 1.380649e-23 * 300.15 / 290e3 * (10e3 - 100)) ** 0.5
    assert noise == pytest.approx(expected, rel=0.05)
    _, silent = run(tmp_path, noisy=0)
    assert silent < 1e-3 * noise
