import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TS = 1 / 4.096e6
RATE = 1 / (50 * TS)  # int1's decay, as the replicas give it
SLOPE_ERROR = 0.004  # of the input, in the computed start

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def shot_section():
    text = (ROOT / "bench" / "loop_start.spice").read_text()
    start = text.index("* SHOT TO INT1'S PERIODIC STATE")
    end = re.compile(r"(?m)^end\s*$").search(text, start).end()
    return text[start:end]


def run_shot(tmp_path, start_mv, rate=RATE, kick_mv=0.0, kick_follows_input=False):
    """The shot on an RC integrator that settles to vdiff, started start_mv and SLOPE_ERROR*vdiff off.

    kick_mv is a step of the input in the first clock pair, which the skipped clocks must hide.
    With kick_follows_input it takes the sign of vdiff, so that the two drift runs disagree.
    """
    kick = f"{kick_mv * 1e-3!r}*vdiff/1e-3" if kick_follows_input else repr(kick_mv * 1e-3)
    rate_line = f"set rate = {rate!r}" if rate is not None else ""
    deck = f"""* shot
.param vdiff=-1m nshot=16 nsettle=32 fixzero=0 fixslope=0 kick={{{kick}}}
.param v1start={{vdiff*{1 + SLOPE_ERROR!r}+{start_mv * 1e-3!r}-fixzero-fixslope*vdiff}}
.csparam tsc={TS!r} vdiffc={{vdiff}} nshotc={{nshot}} nsettlec={{nsettle}}
vinp inp 0 pwl(0 {{vdiff/2+kick/2}} {2 * TS!r} {{vdiff/2+kick/2}} {2 * TS + 1e-9!r} {{vdiff/2}})
vinn inn 0 pwl(0 {{-vdiff/2-kick/2}} {2 * TS!r} {{-vdiff/2-kick/2}} {2 * TS + 1e-9!r} {{-vdiff/2}})
rinp inp int1p {1 / (2 * RATE * 1e-9)!r}
rinn inn int1n {1 / (2 * RATE * 1e-9)!r}
cint int1p int1n 1n
rcmp int1p 0 1g
rcmn int1n 0 1g
.ic v(int1p)={{v1start/2}} v(int1n)={{-v1start/2}}
.control
{rate_line}
{shot_section()}
echo "fixzero = $fixzero"
echo "fixslope = $fixslope"
echo "meanlow = $meanlow"
echo "meanhigh = $meanhigh"
echo "settle = $settle"
.endc
.end
"""
    path = tmp_path / "shot.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"^(fixzero|fixslope|meanlow|meanhigh|settle) = (\S+)$", log, re.M)}
    return values, log


@pytest.mark.parametrize("start_mv", [0.3, -0.2])
def test_shot_finds_the_periodic_state(tmp_path, start_mv):
    values, log = run_shot(tmp_path, start_mv)
    assert values["meanlow"] == pytest.approx(-1e-3, abs=2e-7), log
    assert values["meanhigh"] == pytest.approx(1e-3, abs=2e-7), log
    assert values["fixzero"] == pytest.approx(start_mv * 1e-3, abs=1e-6)
    assert values["fixslope"] == pytest.approx(SLOPE_ERROR, abs=5e-4)
    assert values["settle"] == 32


def test_disagreeing_drift_runs_leave_the_start_and_settle_long(tmp_path):
    # Opposite kicks at the two inputs look like a solver glitch; the start must stay as computed.
    values, log = run_shot(tmp_path, 0.0, kick_mv=1.0, kick_follows_input=True)
    assert values["settle"] == 256, log
    assert "uncorrected" in log


def test_shot_skips_the_first_clocks(tmp_path):
    # A kick in the first clock pair leaves a state error, which the shot must take as such.
    values, log = run_shot(tmp_path, 0.0, kick_mv=5.0)
    kick = 5e-3 * (math.exp(RATE * 2 * TS) - 1)
    assert values["fixzero"] == pytest.approx(kick, rel=0.02), log


def test_shot_with_a_wrong_rate_is_off(tmp_path):
    # A rate twice the true one must leave a clear error, so the test above can see one.
    values, _ = run_shot(tmp_path, 0.3, rate=2 * RATE)
    assert abs(values["fixzero"] - 0.3e-3) > 2e-5


def test_shot_without_a_rate_fails(tmp_path):
    _, log = run_shot(tmp_path, 0.3, rate=None)
    assert re.search(r"(?i)no such variable", log)


# PREAMP INPUT CAPACITANCE

def preamp_read_line():
    text = (ROOT / "bench" / "loop_start.spice").read_text()
    return re.search(r"(?m)^let cpre = .*$", text)[0]


def run_preamp_read(tmp_path, source_ohms):
    # 4.7 pF across the inputs and 1 pF from each to ground read as 5.2 pF, whatever drives int2.
    deck = f"""* preamp read
vsensep int2p prep dc 0 ac 0.5
vsensen int2n pren dc 0 ac -0.5
rdrivep int2p 0 {source_ohms}
rdriven int2n 0 {source_ohms}
cint2 int2p int2n 30p
cacross prep pren 4.7p
cgroundp prep 0 1p
cgroundn pren 0 1p
.control
ac lin 1 1meg 1meg
{preamp_read_line()}
echo "cpre = $&cpre"
.endc
.end
"""
    path = tmp_path / "preamp.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    found = re.search(r"^cpre = (\S+)$", log, re.M)
    assert found, log
    return float(found[1])


@pytest.mark.parametrize("source_ohms", ["10k", "1meg"])
def test_preamp_capacitance_read(tmp_path, source_ohms):
    assert run_preamp_read(tmp_path, source_ohms) == pytest.approx(5.2e-12, rel=1e-3)
