# Request checks

import math
import numbers

class RequestError(ValueError):
    """A request the kit cannot draw; names the parameter and what is allowed."""

    def __init__(self, parameter, value, allowed):
        self.parameter = parameter
        self.value = value
        self.allowed = allowed
        super().__init__(f"{parameter} = {value!r} is not allowed; {parameter} must be {allowed}")


def check_choice(parameter, value, choices):
    if value not in choices:
        raise RequestError(parameter, value, "one of " + ", ".join(str(choice) for choice in choices))
    return value


def _is_number(value):
    """A number as Python code passes it; text and booleans are refused as they are on the command line."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def check_positive(parameter, value, minimum=None, maximum=None, unit=""):
    if not _is_number(value):
        raise RequestError(parameter, value, "a number" + (f" in{unit}" if unit else ""))
    number = float(value)
    if not math.isfinite(number):
        raise RequestError(parameter, value, "a finite number")
    if minimum is not None and number < minimum - 1e-9:
        raise RequestError(parameter, value, f"at least {minimum:g}{unit}")
    if maximum is not None and number > maximum + 1e-9:
        raise RequestError(parameter, value, f"at most {maximum:g}{unit}")
    if number <= 0:
        raise RequestError(parameter, value, "greater than 0")
    return number


def _whole(value):
    """The whole number that value holds, or None."""
    if not _is_number(value):
        return None
    if isinstance(value, numbers.Integral):
        return int(value)
    number = float(value)
    if not math.isfinite(number) or number != int(number):
        return None
    return int(number)


def check_count(parameter, value, minimum=1, maximum=None):
    allowed = f"a whole number of at least {minimum}" + ("" if maximum is None else f" and at most {maximum}")
    count = _whole(value)
    if count is None or count < minimum or (maximum is not None and count > maximum):
        raise RequestError(parameter, value, allowed)
    return count


def parse_ratio(value, maximum=None):
    """Accept [1, 1, 3], (1, 1, 3) or '1:1:3'."""
    each = "" if maximum is None else f" and at most {maximum} each"
    allowed = f"whole numbers of at least 1{each}, as a list or as 1:1:3"
    if isinstance(value, str):
        parts = []
        for part in value.split(":"):
            try:
                parts.append(float(part))
            except ValueError:
                raise RequestError("ratio", value, allowed) from None
    elif isinstance(value, (list, tuple)):
        parts = list(value)
    else:
        raise RequestError("ratio", value, allowed)
    if not parts:
        raise RequestError("ratio", value, allowed)
    ratio = []
    for part in parts:
        count = _whole(part)
        if count is None or count < 1 or (maximum is not None and count > maximum):
            raise RequestError("ratio", value, allowed)
        ratio.append(count)
    return ratio
