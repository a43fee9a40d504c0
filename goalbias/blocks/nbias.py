# nbias schematic

from dataclasses import dataclass

PORTS = ("VDD", "VSS", "isnk_zcd_st", "isnk_zcd_dd", "isnk_ilim_ref", "isnk_ilim_sns",
         "isrc_mppt", "isrc_uvlo", "isrc_ldo_ea", "isrc_ldo_safe")
SINKS = PORTS[2:6]
SOURCES = PORTS[6:]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Device:
    """A device of width w and gate length l in um, drawn as stack series gates."""
    w: float
    l: float
    stack: int = 1


@dataclass(frozen=True)
class Capacitor:
    """A cap_mim_m3_1 plate of w by l um."""
    w: float
    l: float


@dataclass(frozen=True)
class Sizing:
    nunit: Device            # M1, M2 units, sinks, start-up discharger, VCP bias half-unit (at twice the stack)
    punit: Device            # M3, M4, sources, VCN bias half-unit
    k: int                   # M2 units
    ncascode: Device
    pcascode: Device
    ndiode: Device           # VCN bias diode
    pdiode: Device           # VCP bias diode
    rb_leg_l: float          # leg body length of RB, w = 0.35 um
    rb_fold: int
    kick: Device             # MS1 and MS2, nfets gated by X
    cap: Capacitor           # CX, from X to VDD


class _Writer:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def fet(self, prefix, model, drain, gate, source, body, device, stack=None):
        """A stack of series gates from drain to source; inner nodes are named after the first gate."""
        stack = stack or device.stack
        first = self.name(prefix)
        nodes = [drain] + [f"{first.lower()}_{index}" for index in range(1, stack)] + [source]
        for index in range(stack):
            label = first if stack == 1 else f"{first}_{index + 1}"
            self.lines.append(f"X{label} {nodes[index]} {gate} {nodes[index + 1]} {body} {model} "
                              f"W={device.w:g} L={device.l:g}")

    def resistor(self, prefix, top, bottom, body, legs, l):
        nodes = [top] + [f"{prefix.lower()}_{index}" for index in range(1, legs)] + [bottom]
        for index in range(legs):
            self.lines.append(f"X{prefix}_{index + 1} {nodes[index]} {nodes[index + 1]} {body} {RESISTOR} L={l:g}")

    def capacitor(self, prefix, top, bottom, capacitor):
        self.lines.append(f"X{self.name(prefix)} {top} {bottom} {CAPACITOR} W={capacitor.w:g} L={capacitor.l:g}")

    def comment(self, text):
        self.lines.append(f"* {text}")


def schematic(sizing, name="nbias"):
    """The block's subcircuit, written from the sizing."""
    n, p = sizing.nunit, sizing.punit
    out = _Writer()

    out.comment("core: M1 and M2 on VBN, RB under M2, the M3 and M4 mirror on VBP, every device cascoded")
    out.fet("M1_", NFET, "n1", "vbn", "VSS", "VSS", n)
    for _ in range(sizing.k):
        out.fet("M2_", NFET, "n2", "vbn", "s2", "VSS", n)
    out.resistor("RB", "s2", "VSS", "VSS", sizing.rb_fold, sizing.rb_leg_l)
    out.fet("MC1_", NFET, "vbn", "vcn", "n1", "VSS", sizing.ncascode)
    out.fet("MC2_", NFET, "vbp", "vcn", "n2", "VSS", sizing.ncascode)
    out.fet("M3_", PFET, "p3", "vbp", "VDD", "VDD", p)
    out.fet("M4_", PFET, "p4", "vbp", "VDD", "VDD", p)
    out.fet("MC3_", PFET, "vbn", "vcp", "p3", "VDD", sizing.pcascode)
    out.fet("MC4_", PFET, "vbp", "vcp", "p4", "VDD", sizing.pcascode)

    out.comment("cascode bias: half-units feeding diodes")
    out.fet("MBP_", PFET, "vcn", "vbp", "VDD", "VDD", p, stack=2 * p.stack)
    out.fet("MDN_", NFET, "vcn", "vcn", "VSS", "VSS", sizing.ndiode)
    out.fet("MBN_", NFET, "vcp", "vbn", "VSS", "VSS", n, stack=2 * n.stack)
    out.fet("MDP_", PFET, "vcp", "vcp", "VDD", "VDD", sizing.pdiode)

    out.comment("start-up: X follows VDD up through CX, and a unit on VBN discharges it once the core runs")
    out.comment("while X is high, MS1 pulls VBP and MS2 pulls VCP towards VSS")
    out.fet("MSX_", NFET, "x", "vbn", "VSS", "VSS", n)
    out.capacitor("CX_", "x", "VDD", sizing.cap)
    out.fet("MS1_", NFET, "vbp", "x", "VSS", "VSS", sizing.kick)
    out.fet("MS2_", NFET, "vcp", "x", "VSS", "VSS", sizing.kick)

    out.comment("sinks on VBN and VCN, sources on VBP and VCP")
    for index, port in enumerate(SINKS):
        out.fet("MK_", NFET, f"k{index + 1}", "vbn", "VSS", "VSS", n)
        out.fet("MKC_", NFET, port, "vcn", f"k{index + 1}", "VSS", sizing.ncascode)
    for index, port in enumerate(SOURCES):
        out.fet("MR_", PFET, f"r{index + 1}", "vbp", "VDD", "VDD", p)
        out.fet("MRC_", PFET, port, "vcp", f"r{index + 1}", "VDD", sizing.pcascode)

    header = [f"* {name}, written by goalbias.blocks.nbias from the sizing (goalbias size nbias)",
              f".subckt {name} {' '.join(PORTS)}"]
    return "\n".join(header + out.lines + [f".ends {name}"]) + "\n"
