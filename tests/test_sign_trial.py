import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sign_trial  # noqa: E402


def test_the_sweep_adds_the_finer_steps_about_zero_once():
    assert sign_trial.offsets(0.5, 0.125, 0.25, span=1.0) == [-1.0, -0.5, -0.25, -0.125, 0.0, 0.125, 0.25, 0.5, 1.0]


def test_the_default_sweep_has_the_steps_the_review_asks_for(monkeypatch):
    monkeypatch.delenv("OMERA_SWEEP", raising=False)
    monkeypatch.delenv("OMERA_OFFSETS_MV", raising=False)
    points = sign_trial.sweep_points()
    for rate, step in ((3, 0.25), (0, 0.5)):
        offsets = [offset for code, offset in points if code == rate]
        assert offsets[0] == -2.0 and offsets[-1] == 2.0
        assert max(later - earlier for earlier, later in zip(offsets, offsets[1:])) == pytest.approx(step)


@pytest.mark.parametrize("sweep", ["5:0.25:0.1:0.2", "3:0:0.1:0.2", "3:0.25", "3:-0.25:0.1:0.2"])
def test_a_sweep_that_names_no_rate_or_step_fails(monkeypatch, sweep):
    monkeypatch.setenv("OMERA_SWEEP", sweep)
    with pytest.raises(ValueError):
        sign_trial.sweep_points()


def test_a_bench_a_rate_keeps_its_own_points(monkeypatch):
    monkeypatch.delenv("OMERA_SWEEP", raising=False)
    monkeypatch.delenv("OMERA_OFFSETS_MV", raising=False)
    assert {rate for rate, _ in sign_trial.sweep_points({0})} == {0}
    with pytest.raises(ValueError):
        sign_trial.sweep_points({2})
