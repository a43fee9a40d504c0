# Mirror rows, gate strips and tap reach

from .. import draw
from ..draw import Box
from ..tech import rule, snap, snap_up
from .ring import WIDTH as RING_WIDTH

CONTACT = 0.17
GATE_CLEAR = rule("licon.11")
COLUMN = snap(2 * GATE_CLEAR + CONTACT)                 # contacted diffusion between two gates
END = snap(GATE_CLEAR + CONTACT + rule("licon.5c"))      # contacted diffusion at a row end
FLOAT = rule("poly.7")                                   # floating diffusion beyond a dummy gate
POLY_SPACE = rule("poly.2")
ROW_GAP = rule("difftap.3")
MARGIN = rule("difftap.3")                               # diffusion to the ring

# gate strip over a group, measured up from the top row's diffusion edge
LICON_NEAR = 0.235                                       # poly licon to p+ diffusion (licon.9 with psdm.5a)
LICON_FAR = LICON_NEAR + CONTACT
BAR_NEAR = LICON_NEAR - rule("licon.8a")
BAR_FAR = LICON_FAR + rule("licon.8a")
NPC_NEAR = LICON_NEAR - rule("licon.15")
NPC_FAR = LICON_FAR + rule("licon.15")
LINE_NEAR = 0.19
LINE_FAR = LINE_NEAR + 0.26
STRIP = snap(max(LICON_FAR + LICON_NEAR, LINE_FAR + rule("m1.2")))
PAD = snap(CONTACT + 2 * rule("licon.8"))                # poly pad around one licon
DUMMY_LI = snap(CONTACT / 2 + rule("li.5"))              # half width of a dummy's li riser

# met1 tracks over a row
TRACK = 0.26
TRACK_PITCH = snap(TRACK + rule("m1.2"))
LI_OVER = 0.02                                           # column li beyond the diffusion edge

# latch-up reach from a diffusion edge to the nearest tap contact
REACH = 14.9
CONTACT_INSET = (RING_WIDTH - CONTACT) / 2


class Geometry:
    """x positions of one row, with x = 0 at the left end of its diffusion.

    With a cascode length, every slot holds a cascode place at the minimum poly spacing beside its
    gates, on the right of a lone slot and towards the row ends of two, so both drains lie outside.
    """

    def __init__(self, gates, slots, l, dummies, dummy_l=None, cascode_l=None):
        self.gates = gates
        self.slots = slots
        self.l = l
        self.dummies = dummies
        self.dummy_l = dummy_l if dummies else None
        self.cascode_l = cascode_l
        self.sides = None
        if cascode_l:
            self.sides = [1] if slots == 1 else [-1] + [1] * (slots - 1)
        x = 0.0
        self.dummy_x = []
        if dummies:
            self.dummy_x.append((FLOAT, FLOAT + dummy_l))
            x = FLOAT + dummy_l
            self.column_x = [x + COLUMN / 2]
        else:
            self.column_x = [END - GATE_CLEAR - CONTACT / 2]
            x = END - COLUMN
        self.gate_x = []
        self.cascode_x = []
        for slot in range(slots):
            x += COLUMN
            if self.sides and self.sides[slot] < 0:
                self.cascode_x.append((x, x + cascode_l))
                x += cascode_l + POLY_SPACE
            row_gates = []
            for index in range(gates):
                row_gates.append((x, x + l))
                x += l + (POLY_SPACE if index < gates - 1 else 0.0)
            self.gate_x.append(row_gates)
            if self.sides and self.sides[slot] > 0:
                x += POLY_SPACE
                self.cascode_x.append((x, x + cascode_l))
                x += cascode_l
            self.column_x.append(x + COLUMN / 2)
        if dummies:
            x += COLUMN
            self.dummy_x.append((x, x + dummy_l))
            x += dummy_l + FLOAT
        else:
            x += END
        self.length = snap(x)
        cascode = cascode_l + POLY_SPACE if cascode_l else 0.0
        self.slot_pitch = snap(gates * l + (gates - 1) * POLY_SPACE + COLUMN + cascode)

    @property
    def position_x(self):
        """Gate spans of each gate place: every slot's gates, then every slot's cascode."""
        return self.gate_x + [[span] for span in self.cascode_x]


def band_extra(w, tracks):
    """Extra height past the column li that a row's tracks need on each side."""
    need = tracks * TRACK_PITCH - rule("m1.2")
    return snap_up(max(0.0, (need - w - 2 * LI_OVER) / 2))


def gap_between(extra_upper, extra_lower):
    return snap(max(ROW_GAP, rule("li.3") + 2 * LI_OVER + extra_upper + extra_lower))


def reach(diff, contacts_x, contacts_y):
    """Greatest distance from a diffusion box to the nearest tap contact edge.

    contacts_x holds the inner edges of the left and right ring contacts; contacts_y the
    facing edges of every horizontal contact row. The two axes part, so the greatest
    distance is the smaller of the two greatest axis distances.
    """
    left, right = contacts_x
    middle = min(max((left + right) / 2, diff.x0), diff.x1)
    across = min(middle - left, right - middle)

    edges = sorted(contacts_y)
    candidates = [diff.y0, diff.y1]
    for low, high in zip(edges, edges[1:]):
        centre = (low + high) / 2
        if diff.y0 < centre < diff.y1:
            candidates.append(centre)
    along = max(min(abs(y - edge) for edge in edges) for y in candidates)
    return min(across, along)


def draw_row_columns(cell, geometry, y0, w, nets):
    """Diffusion, licons and li of one row; returns the li box of each contacted column."""
    cell.rect("diff", Box(0.0, y0, geometry.length, y0 + w))
    boxes = {}
    for column, net in enumerate(nets):
        if net is None:
            continue
        cx = geometry.column_x[column]
        span = Box(cx - CONTACT / 2, y0, cx + CONTACT / 2, y0 + w)
        count = draw.licons(cell.layout, span, 0.0, rule("licon.5c"))
        if count == 0:
            raise ValueError("row too narrow for a diffusion contact")
        centres = draw.cut_positions(y0, y0 + w, CONTACT, rule("licon.2"), rule("licon.5c"))
        boxes[column] = cell.rect("li", Box(cx - CONTACT / 2, centres[0] - CONTACT / 2 - rule("li.5"),
                                            cx + CONTACT / 2, centres[-1] + CONTACT / 2 + rule("li.5")))
    return boxes


def draw_dummy_contacts(cell, geometry, edge, ring_edge):
    """Dummy gates on li straight up into the tap above, clear of the column li beside them."""
    xs = []
    for index, (left, right) in enumerate(geometry.dummy_x):
        outward = -1 if index == 0 else 1
        inner = right if outward < 0 else left
        cx = snap(inner + outward * (DUMMY_LI + rule("li.3") - GATE_CLEAR))
        cell.rect("poly", Box(min(left, cx - PAD / 2), edge + BAR_NEAR, max(right, cx + PAD / 2), edge + BAR_FAR))
        cell.rect("licon", Box(cx - CONTACT / 2, edge + LICON_NEAR, cx + CONTACT / 2, edge + LICON_FAR))
        cell.rect("li", Box(cx - DUMMY_LI, edge + LICON_NEAR, cx + DUMMY_LI, ring_edge))
        xs.append(cx)

    # one npc over both dummies and every gate contact between them, so no two npc shapes stand close
    cell.rect("npc", Box(xs[0] - CONTACT / 2 - rule("licon.15"), edge + NPC_NEAR,
                         xs[-1] + CONTACT / 2 + rule("licon.15"), edge + NPC_FAR))
    return xs


def mcons_along(cell, box):
    draw.mcons(cell.layout, box, rule("m1.5"), 0.0)
