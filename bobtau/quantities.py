import math
import re
from decimal import Decimal, InvalidOperation

from quantiphy import Quantity, QuantiPhyError

PREFIXES = "fpnumkMG"
UNITS = {
    "S": ("S",),
    "Ohm": ("Ohm", "ohm", "Ω", "\u2126"),
    "F": ("F",),
    "Hz": ("Hz",),
    "V": ("V",),
    "A": ("A",),
}
NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"


class QuantityError(ValueError):
    """A value that can't be read; the message is one line naming the option."""


def value(text, unit, option, least="positive"):
    """Read an SI value such as 20MHz, 2m or 1meg. least is 'positive', 'nonnegative' or None."""
    if unit not in UNITS:
        raise ValueError(f"no unit {unit!r}")
    if text is None or not str(text).strip():
        raise QuantityError(f"{option}: no value given")
    text = str(text).strip()

    # SPICE writes mega as meg in any case; SI prefixes are case-sensitive (m is milli, M mega).
    normal = re.sub(r"(?<=[\d.\s])meg", "M", text, flags=re.I).replace("µ", "u").replace("μ", "u")
    aliases = "|".join(re.escape(alias) for alias in sorted(UNITS[unit], key=len, reverse=True))
    found = re.fullmatch(rf"({NUMBER})\s*([{PREFIXES}]?)\s*({aliases})?", normal)
    if not found:
        if re.fullmatch(rf"({NUMBER})\s*([{PREFIXES}]?)\s*([A-Za-zΩΩ/]+)", normal):
            raise QuantityError(f"{option}: {text!r} is not in {unit}: a unit, where given, must be {unit} "
                                "(SI prefixes are case-sensitive)")
        raise QuantityError(f"{option}: can't read {text!r} as a value in {unit} "
                            f"(a number, an SI prefix of {' '.join(PREFIXES)} or meg, then {unit} or nothing)")

    # quantiphy takes the k of 2.5e3k for a unit, so an exponent is written out before the prefix
    number, prefix, _ = found.groups()
    if Decimal(number) != 0 and not -400 < Decimal(number).adjusted() < 400:
        raise QuantityError(f"{option}: {text!r} is out of floating-point range")
    try:
        written = format(Decimal(number), "f")
        quantity = Quantity(written + prefix)
    except (QuantiPhyError, InvalidOperation) as error:
        raise QuantityError(f"{option}: can't read {text!r} ({error})") from None
    if quantity.units:
        raise QuantityError(f"{option}: can't read {text!r} as a value in {unit}")
    number = float(quantity)
    if not math.isfinite(number):
        raise QuantityError(f"{option}: {text!r} is not a finite value")
    if number == 0 and Decimal(written) != 0:
        raise QuantityError(f"{option}: {text!r} is too small to be told from zero")
    if least == "positive" and number <= 0:
        raise QuantityError(f"{option}: {text!r} must be greater than zero")
    if least == "nonnegative" and number < 0:
        raise QuantityError(f"{option}: {text!r} must not be negative")
    return number


def plain(text, option, least="positive"):
    """A number with no prefix or unit, for options whose unit is fixed (um, degrees C)."""
    if text is None or not str(text).strip():
        raise QuantityError(f"{option}: no value given")
    text = str(text).strip()
    if not re.fullmatch(NUMBER, text):
        raise QuantityError(f"{option}: can't read {text!r} as a plain number (no prefix or unit)")
    number = float(text)
    if not math.isfinite(number):
        raise QuantityError(f"{option}: {text!r} is out of floating-point range")
    if least == "positive" and number <= 0:
        raise QuantityError(f"{option}: {text!r} must be greater than zero")
    return number
