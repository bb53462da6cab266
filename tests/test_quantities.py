import pathlib

import pytest
import yaml

from bobtau.quantities import QuantityError, value

CASES = yaml.safe_load(pathlib.Path(__file__).with_name("cases").joinpath("quantities.yaml").read_text())


@pytest.mark.parametrize("case", CASES["accepted"], ids=[case["text"] for case in CASES["accepted"]])
def test_accepted(case):
    # the nearest double, not one a rounding step away
    assert value(case["text"], case["unit"], "--x") == case["value"]


@pytest.mark.parametrize("case", CASES["refused"], ids=[repr(case["text"]) for case in CASES["refused"]])
def test_refused_with_one_line(case):
    least = None if case["least"] == "none" else case["least"]
    with pytest.raises(QuantityError) as error:
        value(case["text"], case["unit"], "--x", least=least)
    message = str(error.value)
    assert "\n" not in message and message.startswith("--x: ")
    assert case["says"] in message


def test_zero_where_zero_has_a_meaning():
    assert value("0", "F", "--cgd", least="nonnegative") == 0.0
    assert value("0f", "F", "--cgd", least="nonnegative") == 0.0


def test_prefixes_are_case_sensitive():
    assert value("1m", "Ohm", "--rd") == pytest.approx(1e-3)
    assert value("1M", "Ohm", "--rd") == pytest.approx(1e6)
    assert value("1m", "Ohm", "--rd") != value("1M", "Ohm", "--rd")


def test_a_unit_the_module_does_not_know_is_a_programming_error():
    with pytest.raises(ValueError) as error:
        value("1", "nokit", "--x")
    assert not isinstance(error.value, QuantityError)
