import numpy as np
import pytest

from bobtau import waves


def test_the_mean_counts_the_end_pieces_between_samples():
    """A ramp sampled every 1 s, averaged from 0.25 to 9.6 s: the mean of the ramp over exactly that span."""
    time = np.arange(11.0)
    values = 2.0 * time
    assert waves.mean(time, values, 0.25, 9.6) == pytest.approx(0.25 + 9.6, rel=1e-12)
    t, v = waves.window(time, values, 0.25, 9.6)
    assert t[0] == 0.25 and t[-1] == 9.6 and v[0] == 0.5 and v[-1] == pytest.approx(19.2)


def test_a_window_on_the_samples_keeps_them_once():
    time = np.arange(11.0)
    t, _ = waves.window(time, time, 2.0, 5.0)
    assert list(t) == [2.0, 3.0, 4.0, 5.0]
