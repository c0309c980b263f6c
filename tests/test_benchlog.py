# Bench log figure tests
import pytest

from coctick import benchlog


def test_reads_known_figures_and_skips_other_lines():
    text = "loop: fit done, 5.7 min\nlock_phase_ps = 2.19003\nlock_freq_ppm = -12.351\nfit_band = 98\n"
    figures = benchlog.read_figures(text, "log")
    assert figures == {"lock_phase_ps": 2.19003, "lock_freq_ppm": -12.351, "fit_band": 98.0}


def test_refuses_garbled_infinite_and_repeated_figures():
    for text in ("lock_phase_ps = 2.1.9\n", "lock_phase_ps = inf\n", "lock_phase_ps = nan\n",
                 "lock_phase_ps =\n", "lock_phase_ps = 2.19\nlock_phase_ps = 2.19\n"):
        with pytest.raises(benchlog.BenchLogError):
            benchlog.read_figures(text, "log")
