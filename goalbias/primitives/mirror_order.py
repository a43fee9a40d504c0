# Mirror unit order

from dataclasses import dataclass

BIG = 1e6
JOIN_WEIGHT = 1e-3
REFERENCE_WEIGHT = 2.0
PREFER_WEIGHT = 1.0     # a row whose outer column is not of the preferred kind, more than any joins


@dataclass(frozen=True)
class Unit:
    branch: int
    stack: int
    index: int
    cascode: bool = False
    finger: int = None      # place among the unit's parallel fingers, None for a unit of one

    @property
    def label(self):
        return f"{self.index}" if self.finger is None else f"{self.index}f{self.finger}"


@dataclass(frozen=True)
class Terminals:
    """Source and drain net of each branch, where a plain common or separate choice does not say them."""
    sources: tuple
    drains: tuple


@dataclass
class Arrangement:
    """Units in snake order over rows of slots, top row first.

    A unit of stack s fills s / gates consecutive slots; rows run left to right and right
    to left in turn, so a unit that does not fit at a row end folds into the next row on
    the same side and its inner node is joined straight down.
    """
    gates: int
    slots: int
    rows: int
    order: list
    first: list = None          # 'S' or 'D', each unit's first terminal in snake order
    columns: list = None        # per row, the net of each of slots + 1 columns (None where no slot)
    occupant: list = None       # per row, (unit, segment) of each slot or None
    violations: int = 0         # shared columns that disagree, and stack places of unlike surroundings
    mismatches: int = 0         # the stack places alone
    joins: int = 0
    cost: float = 0.0
    sides: list = None          # per slot, the side of its cascode place (-1 left, +1 right), None without cascodes
    cascoded: list = None       # per row, whether each slot's cascode place holds a cascode gate
    top_net: str = None         # the gate net contacted over each group first, with cascodes


def source_net(branch, sources):
    if isinstance(sources, Terminals):
        return sources.sources[branch]
    return "S" if sources == "common" else f"S{branch + 1}"


def drain_net(branch, diode, sources=None):
    if isinstance(sources, Terminals):
        return sources.drains[branch]
    return "G" if branch == 0 and diode else f"D{branch + 1}"


def inner_net(unit, node):
    return f"i{unit.label}_{node}"


def _segments(order, gates, slots, rows):
    """Slot of every unit segment: per row, (unit position in order, segment) or None."""
    occupant = [[None] * slots for _ in range(rows)]
    position = 0
    for place, unit in enumerate(order):
        for segment in range(unit.stack // gates):
            row, offset = divmod(position, slots)
            slot = offset if row % 2 == 0 else slots - 1 - offset
            occupant[row][slot] = (place, segment)
            position += 1
    return occupant


def _terminals(unit, first, gates, sources, diode):
    """Nodes along a unit in snake order: first terminal, inner nodes, last terminal."""
    source = source_net(unit.branch, sources)
    drain = drain_net(unit.branch, diode, sources)
    ends = (source, drain) if first == "S" else (drain, source)
    count = unit.stack // gates
    return [ends[0]] + [inner_net(unit, node) for node in range(1, count)] + [ends[1]]


def drain_side(unit, first, segment, gates, row):
    """+1 when the unit's drain ends this segment on the right, -1 on the left, 0 when the segment holds no drain."""
    last = unit.stack // gates - 1
    if first == "S" and segment == last:
        at_end = True
    elif first == "D" and segment == 0:
        at_end = False
    else:
        return 0
    return 1 if at_end == (row % 2 == 0) else -1


def _row_columns(row, occupant_row, order, firsts, gates, sources, diode, sides=None):
    """Column nets of one row, and the count of shared columns whose nets disagree and of misplaced cascodes.

    A cascoded unit's drain must lie on the side of its slot's cascode place, because the cascode
    gate stands between the unit's gates and its drain.
    """
    slots = len(occupant_row)
    columns = [None] * (slots + 1)
    clashes = 0
    for slot, held in enumerate(occupant_row):
        if held is None:
            continue
        place, segment = held
        unit = order[place]
        nodes = _terminals(unit, firsts[place], gates, sources, diode)
        start, end = nodes[segment], nodes[segment + 1]
        left, right = (start, end) if row % 2 == 0 else (end, start)
        if unit.cascode and sides:
            side = drain_side(unit, firsts[place], segment, gates, row)
            if side and side != sides[slot]:
                clashes += 1
        for column, net in ((slot, left), (slot + 1, right)):
            if columns[column] is None:
                columns[column] = net
            elif columns[column] != net:
                clashes += 1
    return columns, clashes


def _row_places(occupant_row, row):
    """Units of a row in snake order, without repeats."""
    held = [item for item in occupant_row if item is not None]
    if row % 2:
        held.reverse()
    places = []
    for place, _ in held:
        if not places or places[-1] != place:
            places.append(place)
    return places


def _kind(net):
    """S for a source, D for a drain, None for a node inside a stack."""
    if net is None or net.startswith("i"):
        return None
    return "S" if net.startswith("S") else "D"


def _orient_rows(arrangement, occupant, places, sources, diode, prefer):
    """Each unit's first terminal by dynamic programming over the rows.

    With prefer set to S or D, a row whose leftmost column holds a terminal of the other kind costs
    PREFER_WEIGHT, which steers every row towards the same orientation.
    """
    order = arrangement.order

    # each state: (cost, firsts, columns per row, clashes, joins)
    states = {None: (0.0, [None] * len(order), [], 0, 0)}
    for row in range(arrangement.rows):
        following = {}
        for _, (cost, firsts, columns, clashes, joins) in states.items():
            row_places = places[row]
            carried = firsts[row_places[0]] if row_places and firsts[row_places[0]] is not None else None
            for start in ([carried] if carried else ["S", "D"]):
                trial = list(firsts)
                flip = start
                for place in row_places:
                    if trial[place] is None:
                        trial[place] = flip
                    flip = "D" if trial[place] == "S" else "S"
                nets, clash = _row_columns(row, occupant[row], order, trial, arrangement.gates, sources, diode,
                                           arrangement.sides)
                gained = _joins(columns[-1], nets) if columns else 0
                if row == 0:
                    gained += sum(1 for column, net in enumerate(nets) if net == "G" and 0 < column < len(nets) - 1)
                kind = _kind(nets[0])
                penalty = PREFER_WEIGHT if prefer and kind and kind != prefer else 0.0
                total = cost + clash * BIG - gained * JOIN_WEIGHT + penalty
                last = trial[row_places[-1]] if row_places else None
                key = (row_places[-1] if row_places else None, last, tuple(nets))
                if key not in following or total < following[key][0]:
                    following[key] = (total, trial, columns + [nets], clashes + clash, joins + gained)
        states = following
    _, firsts, columns, clashes, joins = min(states.values(), key=lambda state: state[0])
    return firsts, columns, clashes, joins


def lod_mismatches(arrangement, firsts, occupant):
    """Stack places whose gates lie at more than one distance from the ends of their rows.

    Every row spans the same diffusion and ends alike on both sides, so a gate's sa and sb follow
    from its position folded about the middle of the row. Gates are compared by their place from the
    source in units of one stack, as the length-of-diffusion check compares them. A row of one slot
    with a cascode place on its right is not its own mirror image, so there positions are not folded.
    """
    gates, slots = arrangement.gates, arrangement.slots
    width = gates * slots
    sides = arrangement.sides
    symmetric = not sides or list(sides) == [-side for side in reversed(sides)]
    folded = {}
    for row, occupant_row in enumerate(occupant):
        for slot, held in enumerate(occupant_row):
            if held is None:
                continue
            place, segment = held
            unit = arrangement.order[place]
            for gate in range(gates):
                along = segment * gates + (gate if row % 2 == 0 else gates - 1 - gate)
                from_source = along if firsts[place] == "S" else unit.stack - 1 - along
                position = slot * gates + gate
                if symmetric:
                    position = min(position, width - 1 - position)
                folded.setdefault((unit.stack, from_source), set()).add(position)
    return sum(len(positions) - 1 for positions in folded.values())


def orient(arrangement, sources, diode):
    """Choose each unit's first terminal, row by row, for the fewest clashes, like surroundings and most joins.

    Inside a row the orientation alternates, because neighbours share a column; only the
    first unit of a row that does not continue a folded unit is free. A gate whose stack place sits
    nearer a row end in one unit than in another carries a different current (DR14), so stack places
    of unlike surroundings count as violations, like clashes. When the plain choice leaves some and
    no clash, each row is steered to a source and then to a drain at its outer end, and the better
    result is kept.
    """
    occupant = _segments(arrangement.order, arrangement.gates, arrangement.slots, arrangement.rows)
    places = [_row_places(occupant[row], row) for row in range(arrangement.rows)]
    chosen = None
    for prefer in (None, "S", "D"):
        firsts, columns, clashes, joins = _orient_rows(arrangement, occupant, places, sources, diode, prefer)
        mismatches = lod_mismatches(arrangement, firsts, occupant)
        score = (clashes + mismatches, -joins)
        if chosen is None or score < chosen[0]:
            chosen = (score, firsts, columns, clashes, joins, mismatches)
        if clashes or chosen[0][0] == 0:
            break
    _, firsts, columns, clashes, joins, mismatches = chosen
    arrangement.first = firsts
    arrangement.columns = columns
    arrangement.occupant = occupant
    arrangement.cascoded = cascode_places(arrangement)
    arrangement.mismatches = mismatches
    arrangement.violations = clashes + mismatches
    arrangement.joins = joins
    return arrangement


def cascode_places(arrangement):
    """Per row, whether each slot's cascode place holds a cascode gate: the drain segment of a cascoded unit."""
    places = []
    for row, occupant_row in enumerate(arrangement.occupant):
        held_row = []
        for held in occupant_row:
            if held is None or not arrangement.sides:
                held_row.append(False)
                continue
            unit = arrangement.order[held[0]]
            side = drain_side(unit, arrangement.first[held[0]], held[1], arrangement.gates, row)
            held_row.append(unit.cascode and side != 0)
        places.append(held_row)
    return places


def _joins(upper, lower):
    return sum(1 for a, b in zip(upper, lower) if a is not None and a == b)


def centroids(arrangement, pitch_x, pitch_y):
    """Each branch's gate centroid from the centre of every active gate, in um."""
    points = {}
    everything = []
    for row, occupant_row in enumerate(arrangement.occupant):
        for slot, held in enumerate(occupant_row):
            if held is None:
                continue
            unit = arrangement.order[held[0]]
            point = (slot * pitch_x, -row * pitch_y)
            points.setdefault(unit.branch, []).append(point)
            everything.append(point)
    cx = sum(x for x, _ in everything) / len(everything)
    cy = sum(y for _, y in everything) / len(everything)
    offsets = {}
    for branch, branch_points in sorted(points.items()):
        offsets[branch] = (sum(x for x, _ in branch_points) / len(branch_points) - cx,
                           sum(y for _, y in branch_points) / len(branch_points) - cy)
    return offsets


def evaluate(arrangement, sources, diode, pitch_x, pitch_y):
    orient(arrangement, sources, diode)
    offsets = centroids(arrangement, pitch_x, pitch_y)
    # the reference branch counts twice, because every other branch copies it
    spread = sum((REFERENCE_WEIGHT if branch == 0 else 1.0) * (dx * dx + dy * dy) for branch, (dx, dy) in offsets.items())
    arrangement.cost = arrangement.violations * BIG + spread - arrangement.joins * JOIN_WEIGHT
    return arrangement


def _starts(units):
    """Three start orders: grouped by branch, dealt out branch by branch, and the largest branch split about the rest."""
    grouped = sorted(units, key=lambda unit: (unit.branch, unit.index, unit.finger or 0))
    queues = {}
    for unit in grouped:
        queues.setdefault(unit.branch, []).append(unit)
    dealt = []
    while any(queues.values()):
        for branch in sorted(queues):
            if queues[branch]:
                dealt.append(queues[branch].pop(0))
    largest = max(sorted({unit.branch for unit in units}), key=lambda branch: sum(u.branch == branch for u in units))
    outer = [unit for unit in grouped if unit.branch == largest]
    inner = [unit for unit in dealt if unit.branch != largest]
    half = (len(outer) + 1) // 2
    split = outer[:half] + inner + outer[half:]
    return [grouped, dealt] + ([split] if split not in (grouped, dealt) else [])


def arrange(units, gates, slots, rows, sources, diode, pitch_x, pitch_y, sides=None):
    """Best snake order by pairwise swaps from the fixed starts; deterministic."""
    best = None
    for start in _starts(units):
        current = evaluate(Arrangement(gates, slots, rows, list(start), sides=sides), sources, diode, pitch_x, pitch_y)
        improved = True
        while improved:
            improved = False
            for i in range(len(current.order)):
                for j in range(i + 1, len(current.order)):
                    a, b = current.order[i], current.order[j]
                    if a.branch == b.branch and a.stack == b.stack:
                        continue
                    order = list(current.order)
                    order[i], order[j] = b, a
                    trial = evaluate(Arrangement(gates, slots, rows, order, sides=sides), sources, diode, pitch_x,
                                     pitch_y)
                    if trial.cost < current.cost - 1e-9:
                        current = trial
                        improved = True
        if best is None or current.cost < best.cost - 1e-9:
            best = current
    return best
