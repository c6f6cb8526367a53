import re

from krail.errors import KrailError

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
SCALED = ("V", "A", "F", "ohm", "Hz", "s", "m")
FIXED = ("C", "%", "um2", "")

QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")


class UnitError(KrailError):
    pass


def split(unit):
    if unit in FIXED:
        return 0, unit
    for base in SCALED:
        prefix = unit.removesuffix(base)
        if unit.endswith(base) and prefix in PREFIXES:
            return PREFIXES[prefix], base
    return None


def hint(value, unit):
    """forms of the value that parse() takes for a key of this unit"""
    number = value if isinstance(value, (int, float)) and not isinstance(value, bool) else 1
    if unit is None:
        return f"'{number} V' (any unit of the figure) or '{number}' (a plain number)"
    if unit in ("", "%"):
        return f"'{number}{' %' if unit else ''}'"
    prefix = "u" if unit == "m" else ""
    return f"'{number} {prefix}{unit}'"


def parse(text, key, unit=None):
    """return (value, base unit) of a quantity such as '25 mV'; unit, when given, is the base unit the key needs"""
    if not isinstance(text, str):
        raise UnitError(f"{key}: expected a quoted quantity, got {text!r}; "
                        f"quote it with its unit, as in {hint(text, unit)}")

    match = QUANTITY.fullmatch(text)
    if not match:
        raise UnitError(f"{key}: cannot read {text!r} as a quantity")
    number, written = match.groups()
    if not written and unit:
        raise UnitError(f"{key}: {text!r} has no unit, expected {unit}")
    found = split(written)
    if found is None:
        raise UnitError(f"{key}: unknown unit {written!r} in {text!r}")
    exponent, base = found
    if unit is not None and base != unit:
        raise UnitError(f"{key}: {text!r} is in {base or 'no unit'}, expected {unit or 'no unit'}")

    # divide for the small prefixes so that '20 us' reads as 2e-05, not 1.9999999999999998e-05
    if exponent < 0:
        return float(number) / 10**-exponent, base
    return float(number) * 10**exponent, base
