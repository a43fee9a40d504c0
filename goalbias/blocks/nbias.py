# nbias schematic

from dataclasses import dataclass

from ..primitives.mim import mim
from ..primitives.mirror import mirror
from ..primitives.resistor import leg_length, leg_ohms, resistor

PORTS = ("VDD", "VSS", "isnk_zcd_st", "isnk_zcd_dd", "isnk_ilim_ref", "isnk_ilim_sns",
         "isrc_mppt", "isrc_uvlo", "isrc_ldo_ea", "isrc_ldo_safe")
SINKS = PORTS[2:6]
SOURCES = PORTS[6:]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RB_W = 0.35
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
    dummy_l: float           # dummy gates at the row ends of every mirror


@dataclass(frozen=True)
class Part:
    """One primitive request of the block, and the block net on each of its ports."""
    name: str
    primitive: str
    request: dict
    nets: dict

    def cell(self):
        return PRIMITIVES[self.primitive](name=self.name, **self.request)


PRIMITIVES = {"mirror": mirror, "resistor": resistor, "mim": mim}


def _cascode_l(unit, cascode, kind):
    if abs(cascode.w - unit.w) > 1e-9 or cascode.stack != 1:
        raise ValueError(f"the {kind} cascode must be one gate at the unit's width, {unit.w:g} um")
    return cascode.l


def parts(sizing):
    """The block as primitive requests, each named nbias_<part>, with the nets between them."""
    n, p = sizing.nunit, sizing.punit
    rb_ohms = sizing.rb_fold * leg_ohms(RB_W, sizing.rb_leg_l)
    # the meander solves its legs from ohms again, on the 5 nm grid
    if abs(leg_length(rb_ohms / sizing.rb_fold, RB_W) - sizing.rb_leg_l) > 1e-9:
        raise ValueError(f"nbias_rb: {rb_ohms:g} ohm does not give back legs of {sizing.rb_leg_l:g} um")
    sinks = {f"D{index + 3}": port for index, port in enumerate(SINKS)}
    sources = {f"D{index + 3}": port for index, port in enumerate(SOURCES)}
    return [
        # M1 (diode through its cascode), M2 on S2, the sinks, then MBN and MSX without cascodes
        Part("nbias_nunits", "mirror",
             dict(dev="nfet_01v8", ratio=[1, sizing.k, 1, 1, 1, 1, 1, 1], w=n.w, l=n.l,
                  stack=[n.stack] * 6 + [2 * n.stack, n.stack], sources=["S", "S2"] + ["S"] * 6,
                  cascode=[True] * 6 + [False, False], cascode_l=_cascode_l(n, sizing.ncascode, "nfet"),
                  dummy_l=sizing.dummy_l),
             dict(G="vbn", C="vcn", S="VSS", S2="s2", D2="vbp", **sinks, D7="vcp", D8="x", B="VSS")),
        # M4 (diode through its cascode), M3, the sources, then MBP without a cascode
        Part("nbias_punits", "mirror",
             dict(dev="pfet_01v8", ratio=[1, 1, 1, 1, 1, 1, 1], w=p.w, l=p.l, stack=[p.stack] * 6 + [2 * p.stack],
                  cascode=[True] * 6 + [False], cascode_l=_cascode_l(p, sizing.pcascode, "pfet"),
                  dummy_l=sizing.dummy_l),
             dict(G="vbp", C="vcp", S="VDD", D2="vbn", **sources, D7="vcn", B="VDD")),
        Part("nbias_ndiode", "mirror",
             dict(dev="nfet_01v8", ratio=[1], w=sizing.ndiode.w, l=sizing.ndiode.l, stack=sizing.ndiode.stack,
                  dummy_l=sizing.dummy_l),
             dict(G="vcn", S="VSS", B="VSS")),
        Part("nbias_pdiode", "mirror",
             dict(dev="pfet_01v8", ratio=[1], w=sizing.pdiode.w, l=sizing.pdiode.l, stack=sizing.pdiode.stack,
                  dummy_l=sizing.dummy_l),
             dict(G="vcp", S="VDD", B="VDD")),
        # MS1 pulls VBP and MS2 pulls VCP while X is high
        Part("nbias_kick", "mirror",
             dict(dev="nfet_01v8", ratio=[1, 1], w=sizing.kick.w, l=sizing.kick.l, stack=sizing.kick.stack,
                  diode=False, dummy_l=sizing.dummy_l),
             dict(G="x", S="VSS", D1="vbp", D2="vcp", B="VSS")),
        Part("nbias_cx", "mim", dict(rows=1, cols=1, w=sizing.cap.w, l=sizing.cap.l), dict(TOP="x", BOT="VDD")),
        Part("nbias_rb", "resistor", dict(dev="res_xhigh_po", ohms=rb_ohms, w=RB_W, fold=sizing.rb_fold),
             dict(R0="s2", R1="VSS", B="VSS")),
    ]


def schematic(sizing, name="nbias"):
    """The block's subcircuit: each request's own netlist, dummies included, and the nets between them."""
    lines = [f"* {name}, written by goalbias.blocks.nbias from its primitive requests (goalbias build nbias)"]
    instances = []
    for part in parts(sizing):
        cell = part.cell()
        if set(cell.ports) != set(part.nets):
            raise ValueError(f"{part.name}: ports {' '.join(cell.ports)}, the block joins {' '.join(part.nets)}")
        lines += cell.spice_text().splitlines()
        short = part.name.removeprefix(f"{name}_")
        instances.append(f"X{short} {' '.join(part.nets[port] for port in cell.ports)} {cell.name}")
    lines.append(f".subckt {name} {' '.join(PORTS)}")
    lines += instances
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
