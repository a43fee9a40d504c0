# nbias sizing

import math

from ..blocks.nbias import RB_W, Capacitor, Device, Sizing
from ..primitives import mim
from ..primitives.resistor import leg_length, leg_ohms
from . import bins, fit, tempco

TARGET_A = 10e-9
NOMINAL_RANGE_A = (7.6e-9, 12.5e-9)
COLD_MIN_A = 5.62e-9
HOT_MAX_A = 17.05e-9
VDS_MIN = 0.1
K = 8
MAX_GATE_L = 16.0

# chosen devices
# The units are as large as the 300-run Monte Carlo needs (doc/mismatch_300.rst), each one gate of 16 um,
# because stacked units left floating inner nodes that made the ff, 85 C transient take 20 times longer.
# Every size lies at least 2 % inside its model bin (goalbias/sizing/bins.py): at W = 7 um the pfet unit took a bin
# whose pclm is negative at ff, and every ff run stopped.
UNIT_N = Device(5.5, 16.0)
UNIT_P = Device(7.5, 16.0)
# each cascode lies on its unit's strip, so it takes the unit's width
CASCODE_N = Device(UNIT_N.w, 0.6)
CASCODE_P = Device(UNIT_P.w, 0.6)
# Bias diodes are stacks of 9.5 um gates, 0.5 um wide, near the W/L of the 0.42 um by 8 um gates they replace;
# a 0.42 um wide gate of 16 um length needed 30 iterations a time point.
DIODE_N = Device(0.5, 9.5, 8)
DIODE_P = Device(0.5, 9.5, 8)
# The start-up kicks with nfets, because the pfet threshold reaches 1.15 V at -20 C (fit_table.json) and leaves
# a pfet gated from 1.4 V almost no overdrive. Two 7.5 um gates in series hold the sources under 2.5 uA at 1.95 V.
# Four lowered that peak by 40 % but slowed the restart after a dip to 0.8 V (doc/startup_study.rst).
KICK = Device(0.5, 7.5, 2)
CAP = Capacitor(22.0, 22.0)
# Dummy gates sit 10 % inside the kit's shortest bin (0.15 to 0.18 um), clear of its edges like every other gate.
DUMMY_L = 0.165
RB_FOLD = 20

# start-up targets
VDD_MIN = 1.4
COLD_C = -20
COX_F_PER_UM2 = 8.3e-15       # 1.8 V gate oxide in inversion, the kick gates while X is high
KICK_OVERDRIVE_MIN = 0.3

# resistor corner of each process corner, as the specification pairs them
RES_CORNER = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


def thermal_voltage(temp_c):
    return fit.thermal_voltage(temp_c)


def choose(table=None):
    """The block's devices, with RB solved for the target current at tt and 27 C."""
    table = table or fit.table()
    vrb = fit.lookup(table, "tt", 27, "vrb_v")
    rb = vrb / TARGET_A
    leg = leg_length(rb / RB_FOLD, RB_W)
    sizing = Sizing(nunit=UNIT_N, punit=UNIT_P, k=K, ncascode=CASCODE_N, pcascode=CASCODE_P, ndiode=DIODE_N,
                    pdiode=DIODE_P, rb_leg_l=leg, rb_fold=RB_FOLD, kick=KICK, cap=CAP, dummy_l=DUMMY_L)
    for device in (UNIT_N, UNIT_P, CASCODE_N, CASCODE_P, DIODE_N, DIODE_P, KICK):
        if device.l > MAX_GATE_L:
            raise ValueError(f"a gate of {device.l:g} um, longer than {MAX_GATE_L:g} um")
    return sizing


def devices(sizing):
    """Every fet geometry of the block as (kind, w, l), the dummy gates of each mirror included."""
    n, p = sizing.nunit, sizing.punit
    found = [("nfet", n), ("pfet", p), ("nfet", sizing.ncascode), ("pfet", sizing.pcascode), ("nfet", sizing.ndiode),
             ("pfet", sizing.pdiode), ("nfet", sizing.kick)]
    found += [(kind, Device(device.w, sizing.dummy_l)) for kind, device in found]
    return list(dict.fromkeys((kind, device.w, device.l) for kind, device in found))


def rb_ohms(sizing, corner):
    """RB at a process corner: the sheet follows the resistor corner, 1700, 2000 or 2300 ohm a square."""
    sheet = tempco.SHEET_OHMS[RES_CORNER[corner]]
    return sizing.rb_fold * leg_ohms(RB_W, sizing.rb_leg_l) * sheet / tempco.SHEET_OHMS["typical"]


def core_current(sizing, corner, temp_c, table=None, restored=False):
    """I = VRB / RB from the fitted drop of the 1 : K pair; restored puts RB's body tempco back."""
    table = table or fit.table()
    current = fit.lookup(table, corner, temp_c, "vrb_v") / rb_ohms(sizing, corner)
    if restored:
        current /= tempco.correction(RES_CORNER[corner], temp_c)
    return current


def _ispec(table, corner, temp_c, kind, device):
    unit = table["unit"]
    scale = (device.w / (device.l * device.stack)) / (unit["w_um"] / unit["l_um"])
    return fit.lookup(table, corner, temp_c, kind, "ispec_a") * scale


def source_voltage(table, corner, temp_c, kind, device, gate_v, current):
    """EKV source voltage of a saturated device at a gate voltage, both from its own rail."""
    n = fit.lookup(table, corner, temp_c, kind, "n")
    vt0 = fit.lookup(table, corner, temp_c, kind, "vt0_v")
    ut = thermal_voltage(temp_c)
    pinch = (gate_v - vt0) / n
    return pinch - 2 * ut * math.log(math.expm1(math.sqrt(current / _ispec(table, corner, temp_c, kind, device))))


def gate_voltage(table, corner, temp_c, kind, device, current):
    """EKV gate voltage of a diode-connected device from its rail, source on the rail."""
    n = fit.lookup(table, corner, temp_c, kind, "n")
    vt0 = fit.lookup(table, corner, temp_c, kind, "vt0_v")
    ut = thermal_voltage(temp_c)
    return vt0 + 2 * n * ut * math.log(math.expm1(math.sqrt(current / _ispec(table, corner, temp_c, kind, device))))


def x_capacitance(sizing):
    """CX in F at the typical corner."""
    return mim.CAPACITANCE * (sizing.cap.w + 0.15) * (sizing.cap.l + 0.15)


def x_load(sizing):
    """Gate capacitance that holds X to VSS: the gates of MS1 and MS2 in inversion."""
    kick = sizing.kick
    return 2 * kick.stack * kick.w * kick.l * COX_F_PER_UM2


def x_start(sizing, vdd):
    """X after a fast supply ramp, shared between CX and the kick gates."""
    cx = x_capacitance(sizing)
    return vdd * cx / (cx + x_load(sizing))


def kick_overdrive(sizing, table=None, vdd=VDD_MIN, temp_c=COLD_C):
    """X's starting level over the nfet threshold at each corner, and the corner where it is least."""
    table = table or fit.table()
    level = x_start(sizing, vdd)
    margins = {corner: level - fit.lookup(table, corner, temp_c, "nfet", "vt0_v") for corner in fit_corners(table)}
    if not margins:
        raise ValueError("the fit table holds no corner")
    worst = min(margins, key=margins.get)
    return margins, worst


def mirror_margins(sizing, table=None, corner="tt", temp_c=27):
    """Drain-source voltage left on the nfet and pfet mirror devices under their cascodes."""
    table = table or fit.table()
    current = core_current(sizing, corner, temp_c, table)
    vcn = gate_voltage(table, corner, temp_c, "nfet", sizing.ndiode, current / 2)
    vcp = gate_voltage(table, corner, temp_c, "pfet", sizing.pdiode, current / 2)
    return {"vcn_v": vcn, "vcp_from_vdd_v": vcp,
            "nfet_vds_v": source_voltage(table, corner, temp_c, "nfet", sizing.ncascode, vcn, current),
            "pfet_vsd_v": source_voltage(table, corner, temp_c, "pfet", sizing.pcascode, vcp, current)}


def report(sizing=None, table=None):
    """Lines of the sizing report, and the problems against the sizing targets."""
    table = table or fit.table()
    sizing = sizing or choose(table)
    problems = []
    lines = ["nbias sizing from the weak-inversion fit (goalbias/sizing/fit_table.json)", ""]

    # chosen devices
    rb = rb_ohms(sizing, "tt")
    lines += ["| part | W um | L um | gates | count |", "|---|---|---|---|---|"]
    rows = [("M1, sinks (nfet unit)", sizing.nunit, 1 + 4), ("M2 (nfet unit)", sizing.nunit, sizing.k),
            ("M3, M4, sources (pfet unit)", sizing.punit, 2 + 4), ("nfet cascodes", sizing.ncascode, 2 + 4),
            ("pfet cascodes", sizing.pcascode, 2 + 4), ("VCN half-unit (pfet)", Device(sizing.punit.w, sizing.punit.l,
                                                                                        2 * sizing.punit.stack), 1),
            ("VCP half-unit (nfet)", Device(sizing.nunit.w, sizing.nunit.l, 2 * sizing.nunit.stack), 1),
            ("VCN diode (nfet)", sizing.ndiode, 1), ("VCP diode (pfet)", sizing.pdiode, 1),
            ("X discharger (nfet unit)", sizing.nunit, 1), ("MS1, MS2 (nfet)", sizing.kick, 2)]
    for label, device, count in rows:
        lines.append(f"| {label} | {device.w:g} | {device.l:g} | {device.stack} | {count} |")
    lines.append(f"| CX (cap_mim_m3_1) | {sizing.cap.w:g} | {sizing.cap.l:g} | | 1 |")
    lines += ["", f"K = {sizing.k}; RB = {rb / 1e6:.4f} MOhm at tt, {sizing.rb_fold} legs of res_xhigh_po, "
                  f"w = {RB_W:g} um, l = {sizing.rb_leg_l:g} um",
              f"VRB at tt, 27 C = {fit.lookup(table, 'tt', 27, 'vrb_v') * 1e3:.2f} mV "
              f"(m = {fit.lookup(table, 'tt', 27, 'm'):.3f} of U_T ln K)", ""]

    # predicted currents
    nominal = core_current(sizing, "tt", 27, table)
    if not NOMINAL_RANGE_A[0] <= nominal <= NOMINAL_RANGE_A[1]:
        problems.append(f"nominal {nominal * 1e9:.2f} nA outside {NOMINAL_RANGE_A[0] * 1e9:g} to {NOMINAL_RANGE_A[1] * 1e9:g} nA")
    lines += ["| corner | temp C | output nA, as simulated | output nA, tempco restored |", "|---|---|---|---|"]
    for corner in fit_corners(table):
        for temp_c in fit_temps(table):
            simulated = core_current(sizing, corner, temp_c, table)
            restored = core_current(sizing, corner, temp_c, table, restored=True)
            lines.append(f"| {corner} | {temp_c:g} | {simulated * 1e9:.3f} | {restored * 1e9:.3f} |")
            if temp_c == -20 and simulated < COLD_MIN_A:
                problems.append(f"{corner}, -20 C: {simulated * 1e9:.3f} nA, under {COLD_MIN_A * 1e9:g} nA")
            if temp_c == 85 and simulated > HOT_MAX_A:
                problems.append(f"{corner}, 85 C: {simulated * 1e9:.3f} nA, over {HOT_MAX_A * 1e9:g} nA")

    # model bins
    problems += bins.edge_problems(devices(sizing))

    # supply and margins
    margins = mirror_margins(sizing, table)
    lines += ["", f"supply current at tt, 27 C: core 2 I + two half-unit bias branches 0.5 I each = 3 I = "
                  f"{3 * nominal * 1e9:.1f} nA (start-up draws leakage only once X is at VSS)",
              f"nfet mirror VDS under its cascode at tt, 27 C: {margins['nfet_vds_v'] * 1e3:.0f} mV "
              f"(VCN = {margins['vcn_v']:.3f} V)",
              f"pfet mirror VSD over its cascode at tt, 27 C: {margins['pfet_vsd_v'] * 1e3:.0f} mV "
              f"(VDD - VCP = {margins['vcp_from_vdd_v']:.3f} V)"]
    for label in ("nfet_vds_v", "pfet_vsd_v"):
        if margins[label] < VDS_MIN:
            problems.append(f"{label} {margins[label] * 1e3:.0f} mV, under {VDS_MIN * 1e3:g} mV")

    # start-up
    margins, worst = kick_overdrive(sizing, table)
    lines += ["", f"X after a ramp to {VDD_MIN:g} V: {x_start(sizing, VDD_MIN):.3f} V (CX {x_capacitance(sizing) * 1e15:.0f} fF "
                  f"against {x_load(sizing) * 1e15:.0f} fF of kick gates)",
              f"kick overdrive over the nfet threshold at {VDD_MIN:g} V and {COLD_C} C: "
              + ", ".join(f"{corner} {margin * 1e3:.0f} mV" for corner, margin in margins.items())]
    if margins[worst] < KICK_OVERDRIVE_MIN:
        problems.append(f"kick overdrive {margins[worst] * 1e3:.0f} mV at {worst}, {VDD_MIN:g} V and {COLD_C} C, "
                        f"under {KICK_OVERDRIVE_MIN * 1e3:g} mV")
    lines += ["", "problems: " + ("; ".join(problems) if problems else "none")]
    return lines, problems


def fit_corners(table):
    return list(table["points"])


def fit_temps(table):
    first = next(iter(table["points"].values()))
    return sorted(float(temp) for temp in first)


def main(argv=None):
    lines, problems = report()
    print("\n".join(lines))
    return 1 if problems else 0
