import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("timing", ROOT / "tools/timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)


@pytest.mark.parametrize("times", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_summary_in_any_order(times):
    assert timing.summary(times) == (1.0, 2.0, 3.0)


def test_summary_of_an_even_count_takes_the_middle_two():
    assert timing.summary([4.0, 1.0, 2.0, 3.0]) == (1.0, 2.5, 4.0)


def test_no_times_fail():
    with pytest.raises(timing.TimingError, match="no times"):
        timing.summary([])
    with pytest.raises(timing.TimingError, match="at least one"):
        timing.timed(lambda: None, 0)


def test_a_failing_step_stops_with_its_last_line():
    with pytest.raises(timing.TimingError, match="exited with 3: the last line"):
        timing.command([sys.executable, "-c", "import sys; print('first'); print('the last line', file=sys.stderr); sys.exit(3)"])


def test_table_rows():
    text = timing.table([("step a", [0.5, 0.25, 1.0])])
    assert text.splitlines()[1].split() == ["step", "a", "3", "0.250", "0.500", "1.000"]


def test_the_dense_set_is_timed_with_the_count_it_routed():
    times, routed, cases = timing.dense(1, 1)
    assert len(times) == 1 and times[0] > 0 and cases == 48 and routed == 43
