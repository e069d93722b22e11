import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 2


def figure(path, name):
    values = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.M)
    assert len(values) == 1, f"{path} gives {len(values)} values of {name}"
    return float(values[0])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("draw")
    command = ["signoff", "sim", "signoff/cmult.toml", "zs", "trim", "--corner", "tt",
               "--samples", str(SAMPLES), "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)

    # Rows missed by two samples (pin_offset_sigma) make the exit status 1, which is no failure here.
    assert result.returncode in (0, 1) and "Not a sign-off." in result.stdout, result.stdout + result.stderr
    return out / "spec"


# SAME PART IN BOTH BENCHES
# The trim bench starts its own ngspice. Unless that reads the sign-off's initialisation, the
# seed draws another part and the trim rows judge other parts than the zs rows.
@pytest.mark.parametrize("sample", range(1, SAMPLES + 1))
def test_untrimmed_offset_is_the_same_in_zs_and_trim(runs, sample):
    zs = figure(runs / "zs" / f"tt_sample_{sample}" / "post.log", "pin_offset_na")
    trim = figure(runs / "trim" / f"tt_sample_{sample}" / "command.log", "offset_untrimmed_na")
    assert trim == pytest.approx(zs, abs=0.5)
