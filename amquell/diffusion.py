import itertools
from dataclasses import dataclass

from amquell import AmquellError
from amquell.netlist import RAILS, rows

# positions are printed to 1 nm, so 2 nm holds a pitch read off any two of them and stays far below half a pitch
PITCH_TOLERANCE_UM = 0.002


@dataclass
class Diffusion:
    polarity: str
    net: str
    nfin: int
    terminals: list


def _sides(flipped):
    return ("source", "drain") if flipped else ("drain", "source")


def _orient(run, first):
    """Each device's flip once the first is set, None where a shared diffusion would need two nets."""
    flips = [first]
    for left, right in itertools.pairwise(run):
        net = left.nets[_sides(flips[-1])[1]]
        choices = [flipped for flipped in (False, True) if right.nets[_sides(flipped)[0]] == net]
        if not choices:
            return None
        flips.append(choices[0])
    return flips


def _end_net(run, flips):
    return run[0].nets[_sides(flips[0])[0]]


def _free_choice(run, solutions):
    """Parallel fingers with no fixed end: the rail takes the ends, else the net first by name."""
    nets = {_end_net(run, flips): flips for flips in solutions}
    rails = [net for net in nets if net.upper() in RAILS]
    return nets[rails[0]] if len(rails) == 1 else nets[min(nets)]


def _run(cell, polarity, run):
    solutions = [flips for flips in (_orient(run, False), _orient(run, True)) if flips is not None]
    if not solutions:
        names = ", ".join(device.name for device in run)
        raise AmquellError(f"{cell}: the {polarity} devices {names} sit one gate pitch apart, but their nets do not "
                           f"alternate along the row")
    ends = {_end_net(run, flips) for flips in solutions}
    flips = _free_choice(run, solutions) if len(run) > 1 and len(ends) > 1 else solutions[0]

    sides = [_sides(flipped) for flipped in flips]
    first, last = run[0], run[-1]
    found = [Diffusion(polarity, first.nets[sides[0][0]], first.nfin, [(first.name, sides[0][0])])]
    for (left, left_sides), (right, right_sides) in itertools.pairwise(zip(run, sides)):
        found.append(Diffusion(polarity, left.nets[left_sides[1]], max(left.nfin, right.nfin),
                               [(left.name, left_sides[1]), (right.name, right_sides[0])]))
    found.append(Diffusion(polarity, last.nets[sides[-1][1]], last.nfin, [(last.name, sides[-1][1])]))
    return found


def find(netlist):
    """Every diffusion of the cell once, with its net and the device terminals on it."""
    pitch = netlist.gate_pitch_um
    found = []
    for row in rows(netlist.devices):
        runs = [[row[0]]]
        for left, right in itertools.pairwise(row):
            if pitch is None or abs(right.x_um - left.x_um - pitch) > PITCH_TOLERANCE_UM:
                runs.append([right])
                continue
            if not {left.nets["drain"], left.nets["source"]} & {right.nets["drain"], right.nets["source"]}:
                raise AmquellError(f"{netlist.cell}: devices {left.name} and {right.name} sit one gate pitch apart "
                                   f"with no diffusion net in common")
            runs[-1].append(right)
        for run in runs:
            found += _run(netlist.cell, row[0].polarity, run)
    return found
