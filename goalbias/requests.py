# Request checks

import math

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


def check_positive(parameter, value, minimum=None, maximum=None):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RequestError(parameter, value, "a number") from None
    if not math.isfinite(number):
        raise RequestError(parameter, value, "a finite number")
    if minimum is not None and number < minimum - 1e-9:
        raise RequestError(parameter, value, f"at least {minimum:g}")
    if maximum is not None and number > maximum + 1e-9:
        raise RequestError(parameter, value, f"at most {maximum:g}")
    if number <= 0:
        raise RequestError(parameter, value, "greater than 0")
    return number


def check_count(parameter, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int):
        try:
            if float(value) != int(value):
                raise ValueError
            value = int(value)
        except (TypeError, ValueError):
            raise RequestError(parameter, value, f"a whole number of at least {minimum}") from None
    if value < minimum:
        raise RequestError(parameter, value, f"a whole number of at least {minimum}")
    return value


def parse_ratio(value):
    """Accept [1, 1, 3], (1, 1, 3) or '1:1:3'."""
    allowed = "whole numbers of at least 1, as a list or as 1:1:3"
    if isinstance(value, str):
        parts = value.split(":")
    elif isinstance(value, (list, tuple)):
        parts = list(value)
    else:
        raise RequestError("ratio", value, allowed)
    if not parts:
        raise RequestError("ratio", value, allowed)
    ratio = []
    for part in parts:
        try:
            number = float(part)
        except (TypeError, ValueError):
            raise RequestError("ratio", value, allowed) from None
        if number != int(number) or number < 1:
            raise RequestError("ratio", value, allowed)
        ratio.append(int(number))
    return ratio
