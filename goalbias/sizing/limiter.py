# Current-limiter offset

import math
import sys

from goalbias.errors import CheckError
from goalbias.requests import RequestError, check_positive
from goalbias.sizing import fit

QUOTED_OFFSET = 25e-3
RATIO = 3
ROOM_K = 300.0
LIMITER_CURRENT = 32e-9

# square-law overdrive of the wide device
# The power-manager paper gives 32 nA for M_Pc1 and M_Pc2 together and no device sizes, so the overdrive is
# taken as 100 mV, the usual lower edge of square-law operation. At 32 nA, devices of ordinary size sit well
# below it.
OVERDRIVE = 0.1


def thermal_voltage(temp_k=ROOM_K):
    kelvin = check_positive("temp_k", temp_k)
    return fit.BOLTZMANN * kelvin / fit.CHARGE


def _check_ratio(ratio):
    value = check_positive("ratio", ratio)
    if value <= 1.0:
        raise RequestError("ratio", ratio, "greater than 1")
    return value


def weak_offset(n=1.0, temp_k=ROOM_K, ratio=RATIO):
    """n U_T ln(ratio), the gate-voltage difference of a 1 : ratio mirror at equal currents."""
    n = check_positive("n", n)
    return n * thermal_voltage(temp_k) * math.log(_check_ratio(ratio))


def strong_offset(overdrive=OVERDRIVE, ratio=RATIO):
    """V_ov (sqrt(ratio) - 1), with V_ov the overdrive of the wide device at the branch current."""
    overdrive = check_positive("overdrive", overdrive)
    return overdrive * (math.sqrt(_check_ratio(ratio)) - 1.0)


def overdrive_for(offset, ratio=RATIO):
    """The square-law overdrive of the wide device that gives this offset."""
    return check_positive("offset", offset) / (math.sqrt(_check_ratio(ratio)) - 1.0)


def _row(label, volts, indent=4):
    return f"{'':{indent}}{label:<{48 - indent}}{volts * 1e3:6.1f} mV"


def lines(data=None):
    yield (f"current limiter of the power-manager paper (section V): 1 : {RATIO} mirror, "
           f"{LIMITER_CURRENT * 1e9:g} nA in M_Pc1 and M_Pc2")
    yield _row("quoted offset", QUOTED_OFFSET, indent=2)
    yield f"  weak inversion, n U_T ln {RATIO} at {ROOM_K:g} K"
    yield _row("n = 1", weak_offset(1.0))
    if data is not None:
        n = fit.lookup(data, "tt", 27.0, "pfet", "n")
        yield _row(f"n = {n:.3f} (SKY130 pfet unit, tt, 27 C)", weak_offset(n))
    yield f"  strong inversion, V_ov (sqrt {RATIO} - 1)"
    yield _row(f"V_ov = {OVERDRIVE * 1e3:g} mV (assumed)", strong_offset())
    yield _row("V_ov that gives the quoted offset", overdrive_for(QUOTED_OFFSET))
    yield (f"  U_T ln {RATIO} alone is {weak_offset(1.0) * 1e3:.1f} mV, so the quoted "
           f"{QUOTED_OFFSET * 1e3:g} mV cannot come from weak inversion")


def main():
    try:
        data = fit.table()
    except CheckError as error:
        print(f"limiter: {error}", file=sys.stderr)
        return 1
    for line in lines(data):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
