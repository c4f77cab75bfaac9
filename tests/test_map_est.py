"""map_est's covariance over idle, in Icarus, against the random walk's closed form."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests/benches"
SOURCES = [ROOT / "tests/benches/map_est_idle_tb.sv", ROOT / "rtl/recip_table.sv", ROOT / "rtl/probit_table.sv",
           ROOT / "rtl/map_est.sv"]

# the covariance the bench forces before idle, as the 10-bit mantissas hold it
HELD = (0.2998046875, 0.029998779296875, 0.00499725341796875)
SIGMA_SQUARED = 1e-10
CODES_PER_UI = 32
WORD_UI = 16
WAKE_SLOPE_SPREAD = 1.0  # (codes/word)^2 added to the slope's prior on wake


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("map_est") / "idle.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(image), *map(str, SOURCES)], check=True, capture_output=True)
    return image


def run(bench, words):
    done = subprocess.run(["vvp", "-n", str(bench), f"+idle={words}"], capture_output=True, text=True, check=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def spread(words):
    """A^n P A^n' + K_v(16 n UI) in codes and words."""
    p11, p12, p22 = HELD
    t = WORD_UI * words
    slope_scale = CODES_PER_UI * WORD_UI
    k11 = CODES_PER_UI ** 2 * SIGMA_SQUARED * (t + t ** 3 / 3)
    k12 = CODES_PER_UI * slope_scale * SIGMA_SQUARED * t ** 2 / 2
    k22 = slope_scale ** 2 * SIGMA_SQUARED * t
    return (p11 + 2 * words * p12 + words ** 2 * p22 + k11, p12 + words * p22 + k12, p22 + k22)


# P goes on a word at a time over idle in the 10-bit format, whose additions truncate, so the small
# per-word K_v terms lose up to 6 % of P11 over 60 words. P22's walk is summed exactly and taken on wake.
@pytest.mark.parametrize("words", [1, 20, 60])
def test_short_idle_adds_the_walk(bench, words):
    figures = run(bench, words)
    assert figures["idle_counted"] == words
    expected = spread(words)
    for index, name in enumerate(("spread11", "spread12", "spread22")):
        assert expected[index] * 0.92 <= figures[name] <= expected[index] * 1.01
    assert figures["carried11"] == figures["spread11"]
    assert figures["carried12"] == figures["spread12"]
    assert figures["carried22"] == pytest.approx(expected[2] + WAKE_SLOPE_SPREAD, rel=0.01)


def test_long_idle_clips_p11_and_clears_p12(bench):
    figures = run(bench, 1000)
    expected = spread(1000)
    # about [[1.45e5, 215], [215, 0.42]] before the clip
    assert figures["spread11"] == 256
    assert figures["spread12"] == 0
    assert figures["carried11"] == 256
    assert figures["carried12"] == 0
    assert figures["carried22"] == pytest.approx(expected[2] + WAKE_SLOPE_SPREAD, rel=0.01)
    assert figures["acquiring"] == 1


RESTART_SOURCES = [ROOT / "tests/benches/map_est_restart_tb.sv", *SOURCES[1:]]
MU_LIMIT = 21      # codes a word, inside the stepper's reach of 21.3 going up
MU_LIMIT_DOWN = 16  # and of 16 going down
SEARCH_STEP = 8    # codes a word either side of mu_good on the third and fourth restart


def test_restart_slope_stays_within_the_stepper_reach(tmp_path):
    image = tmp_path / "restart.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(image), *map(str, RESTART_SOURCES)], check=True,
                   capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith("restart")]
    assert len(rows) == 24
    seen = set()
    for _, good, search, restart in rows:
        good, search = int(good), int(search)
        wanted = good + {2: SEARCH_STEP, 3: -SEARCH_STEP}.get(search, 0)
        assert int(restart) == max(-MU_LIMIT_DOWN, min(MU_LIMIT, wanted)) << 20, (good, search)
        seen.add(int(restart) >> 20)
    # both ends of the clip were reached
    assert {MU_LIMIT, -MU_LIMIT_DOWN} <= seen
