"""Layout primitives"""

import hashlib
import itertools

from .. import guard, tech, tiler
from ..cell import Cell, DrawError
from ..tech import Rule

# Keep rings 0.6 um clear of a device's drawing, above every diffusion, poly and metal spacing to a tap.
DEVICE_CLEARANCE = 600

# An outer p+ ring must be 0.76 um from the n+ ring (difftap.20), which sits 0.33 um inside the well.
NWELL_TO_PTAP = 500


def size_tag(value_nm):
    """A length in nm as it reads in a cell name, in um with p for the point, exact to the nm."""
    whole, fraction = divmod(value_nm, 1000)
    return f"{whole}p{fraction:03d}".rstrip("0") if fraction else f"{whole}"


def tag(value_um):
    """A length in um as it reads in a cell name; one off the grid is refused later, by the size checks."""
    try:
        return size_tag(tech.nm(value_um))
    except (TypeError, ValueError):
        return f"{value_um}".replace(".", "p")


def pattern_tag(pattern):
    """A pattern as it goes into a cell name: as written up to 8 fingers, run-length coded beyond (AAAB as
    a3b)."""
    if len(pattern) <= 8:
        return pattern.lower()
    runs = [(letter, len(list(group))) for letter, group in itertools.groupby(pattern)]
    return "".join(f"{letter.lower()}{count if count > 1 else ''}" for letter, count in runs)


def digest(*values):
    """Six hex digits that follow from parameters a readable name leaves out, such as net names."""
    return hashlib.sha1(repr(values).encode()).hexdigest()[:6]


def check_count(name, value, minimum=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise DrawError(f"{name} = {value!r} must be a whole number of at least {minimum}")
    return value


def array(kind, width, length, pattern, drains, gate="G", source="S", bulk="B", dummies=1,
          currents=None, name=None, rows=1, butted=False, gate_ends=1):
    """A row of fingers, one letter of the pattern for each finger and each letter one device, or two rows
    of that pattern; with butted, body taps in the source regions of devices whose source is the body, and
    with gate_ends=2, one row's gates contacted at both ends."""
    width_nm, length_nm = tiler.check_size(kind, width, length)
    tiler.check_pattern(pattern)
    check_count("dummies", dummies, 0)
    letters = sorted(set(pattern))
    if sorted(drains) != letters:
        raise DrawError(f"drains name {sorted(drains)} but the pattern has {letters}")
    nets = dict(drains)
    name = name or (f"{kind[0]}array_w{tag(width)}_l{tag(length)}_{pattern_tag(pattern)}"
                    f"{f'_rows{rows}' if rows > 1 else ''}{'_butted' if butted else ''}"
                    f"{f'_ends{gate_ends}' if gate_ends != 1 else ''}{f'_d{dummies}' if dummies != 1 else ''}_"
                    f"{digest(sorted(drains.items()), gate, source, bulk, sorted((currents or {}).items()))}")
    ports = [nets[letter] for letter in letters] + [gate, source] + ([] if bulk == source else [bulk])
    if len(set(ports)) != len(ports):
        raise DrawError(f"nets {ports} repeat")
    cell = Cell(name, ports)
    fingers = tiler.DUMMY * dummies + pattern + tiler.DUMMY * dummies
    tiler.draw_array(cell, kind, width_nm, length_nm, fingers, nets, gate, source, bulk, currents, rows, butted,
                     gate_ends)
    return cell


def guard_ring(cell, kind, bulk="B", substrate="SUB", double=False, name=None):
    """Enclose a cell in a tap ring: p+ in the substrate, or n+ in an n-well with an optional outer p+ ring.
    The ring's net is a supply in the LEF view: ground for a p+ ring, power for an n+ ring."""
    if kind not in ("p", "n"):
        raise DrawError(f"guard ring kind = {kind!r} must be p or n")
    ports = list(cell.ports) + ([substrate] if double else [])
    if double and kind != "n":
        raise DrawError("a double ring is an n+ ring in an n-well inside a p+ ring")
    if name is None:
        nets = "" if (bulk, substrate) == ("B", "SUB") else f"_{digest(bulk, substrate)}"
        name = f"{cell.name}_{kind}ring{'2' if double else ''}{nets}"
    ringed = Cell(name, ports, uses=dict(cell.uses))
    ringed.paste(cell, pins=True)
    ringed.use(bulk, "GROUND" if kind == "p" else "POWER")
    if double:
        ringed.use(substrate, "GROUND")
    inner = cell.bbox().grow(DEVICE_CLEARANCE)
    outer = guard.draw_ring(ringed, inner, kind, bulk)
    for y0, y1 in cell.tap_rows:
        guard.draw_tap_row(ringed, inner, y0, y1, kind, bulk)
    guard.check_latchup(ringed, kind)
    # hvi marks every diffusion and tap of the cell as thick-oxide and reaches 0.18 um past the outer ring's
    # tap (diff/tap.22); a single n+ ring's well already reaches 0.33 um past it
    hvi = outer.grow(Rule.hvi_over_difftap)
    if kind == "n":
        well = outer.grow(Rule.nwell_over_mv)
        ringed.add("nwell", well, bulk)
        hvi = well
        if double:
            hvi = guard.draw_ring(ringed, well.grow(NWELL_TO_PTAP), "p", substrate).grow(Rule.hvi_over_difftap)
    ringed.add("hvi", hvi)
    return ringed


def mos(kind, width, length, fingers, dummies=1, double=False, name=None, butted=False):
    """One multi-finger thick-oxide transistor in its own ring; a PMOS may have an outer p+ ring too. With
    butted, its source is its body (port S) and body taps sit in its source regions."""
    check_count("fingers", fingers)
    name = name or (f"{kind[0]}mos_w{tag(width)}_l{tag(length)}_f{fingers}{'_double' if double else ''}"
                    f"{'_butted' if butted else ''}{f'_d{dummies}' if dummies != 1 else ''}")
    bulk = "S" if butted else "B"
    core = array(kind, width, length, "A" * fingers, {"A": "D"}, dummies=dummies, name=f"{name}_core", bulk=bulk,
                 butted=butted)
    return guard_ring(core, "n" if kind == "pfet" else "p", bulk=bulk, double=double, name=name)


def spread(counts):
    """Letters spread evenly over len = sum(counts), in order of a running deficit."""
    total = sum(counts.values())
    placed = {letter: 0 for letter in counts}
    sequence = []
    for slot in range(total):
        letter = max(sorted(counts), key=lambda key: counts[key] * (slot + 1) / total - placed[key])
        placed[letter] += 1
        sequence.append(letter)
    return sequence


def mirror_pattern(counts):
    """Fingers of each device in shared-drain pairs, spread evenly and symmetric about the centre, where
    a device's odd pair or odd finger sits; with more than one such device the fingers are only spread."""
    pairs = {letter: count // 2 for letter, count in counts.items()}
    central = sorted({letter for letter in counts if pairs[letter] % 2 or counts[letter] % 2})
    if len(central) > 1:
        return "".join(spread(counts))
    centre = "".join(letter * (2 * (pairs[letter] % 2) + counts[letter] % 2) for letter in central)
    half = spread({letter: count // 2 for letter, count in pairs.items() if count // 2})
    return "".join(letter * 2 for letter in half) + centre + "".join(letter * 2 for letter in half[::-1])


def mirror(kind, width, length, fingers, ratio, drains, currents=None, dummies=1, name=None, rows=1,
           butted=False, gate_ends=1):
    """A ratioed mirror: device k has fingers * ratio[k] / ratio[0] fingers, all sharing gate and source,
    spread evenly over one row or two; with butted, the source is the body (port S) and body taps sit in
    the source regions, and with gate_ends=2, the gates of one row are contacted at both ends."""
    check_count("fingers", fingers)
    check_count("rows", rows)
    if (not isinstance(ratio, (list, tuple)) or len(ratio) < 2
            or not all(isinstance(part, int) and not isinstance(part, bool) and part > 0 for part in ratio)):
        raise DrawError(f"ratio = {ratio!r} must list two or more whole numbers")
    if len(drains) != len(ratio):
        raise DrawError(f"ratio {ratio} needs {len(ratio)} drain nets")
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    counts = {}
    for letter, part in zip(letters, ratio):
        if (fingers * part) % ratio[0]:
            raise DrawError(f"ratio = {ratio} of {fingers} fingers gives {fingers * part / ratio[0]:g} "
                            "fingers, which is not whole")
        counts[letter] = fingers * part // ratio[0]
        if counts[letter] % rows:
            raise DrawError(f"{counts[letter]} fingers of {drains[len(counts) - 1]} do not split into {rows} rows")
        counts[letter] //= rows
    pattern = mirror_pattern(counts)
    device_currents = None
    if currents is not None:
        device_currents = {letter: currents * part / ratio[0] for letter, part in zip(letters, ratio)}
    name = name or (f"{kind[0]}mirror_w{tag(width)}_l{tag(length)}_f{fingers}_r{'_'.join(map(str, ratio))}"
                    f"{f'_rows{rows}' if rows > 1 else ''}{'_butted' if butted else ''}"
                    f"{f'_ends{gate_ends}' if gate_ends != 1 else ''}"
                    f"{f'_d{dummies}' if dummies != 1 else ''}_{digest(list(drains), currents)}")
    return array(kind, width, length, pattern, dict(zip(letters, drains)), dummies=dummies,
                 currents=device_currents, name=name, rows=rows, bulk="S" if butted else "B", butted=butted,
                 gate_ends=gate_ends)


def diff_pair(kind, width, length, fingers, name=None):
    """A common-centroid differential pair: fingers per device in two rows, ABBA... over BAAB..., with a
    dummy at each end of every row, one source, a gate and a drain for each device, in its own ring."""
    width_nm, length_nm = tiler.check_size(kind, width, length)
    check_count("fingers", fingers, 2)
    if fingers % 2:
        raise DrawError(f"fingers = {fingers} per device cannot share one centroid in two rows: ABBA over BAAB "
                        "needs an even count")
    name = name or f"{kind[0]}pair_w{tag(width)}_l{tag(length)}_f{fingers}"
    cell = Cell(f"{name}_core", ["D1", "D2", "G1", "G2", "S", "B"])
    tiler.draw_pair(cell, kind, width_nm, length_nm, tiler.pair_rows(fingers), {"A": "D1", "B": "D2"},
                    {"A": "G1", "B": "G2"}, "S", "B")
    return guard_ring(cell, "n" if kind == "pfet" else "p", name=name)
