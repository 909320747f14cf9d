"""Which transistor and net stand opposite which about the layout's centre line."""
from collections import defaultdict
from dataclasses import dataclass

from . import LayoutError

TERMINALS = ("drain", "gate", "source", "body")


@dataclass
class Mirror:
    nets: dict
    twins: dict
    sides: dict
    left: set

    def net(self, name):
        return self.nets.get(name, name)

    def pairs(self):
        """Each net with a mirror image other than itself, once, with its left member first."""
        found = set()
        for net, other in self.nets.items():
            if net != other and self.sides.get(net) == "left":
                found.add((net, other))
        return sorted(found)


def size(transistor):
    return transistor.model, transistor.w, transistor.l, transistor.count


def find(circuit, plus, minus, fixed):
    """Pair transistors outwards from the input pair, so that each twin's nets are the mirror of the other's.

    A transistor that maps onto itself is its own twin, and one that has no unique match stays unpaired."""
    nets = {net: net for net in fixed}
    twins = {}

    def match(one, other):
        trial = {}
        for terminal in TERMINALS:
            a, b = getattr(one, terminal), getattr(other, terminal)
            for net, image in ((a, b), (b, a)):
                known = nets.get(net, trial.get(net))
                if known is None:
                    trial[net] = image
                elif known != image:
                    return None
        return trial

    def anchored(transistor):
        return any(getattr(transistor, terminal) in nets and getattr(transistor, terminal) not in fixed
                   for terminal in ("drain", "gate", "source"))

    seed = match(plus, minus)
    if seed is None:
        raise LayoutError("input_p and input_n are not mirror images of each other")
    nets.update(seed)
    twins[plus], twins[minus] = minus, plus
    progress = True
    while progress:
        progress = False
        for one in circuit.transistors:
            if one in twins or not anchored(one):
                continue
            found = [(other, trial) for other in circuit.transistors
                     if other not in twins and size(other) == size(one)
                     for trial in [match(one, other)] if trial is not None]
            if len(found) == 1:
                other, trial = found[0]
                nets.update(trial)
                twins[one], twins[other] = other, one
                progress = True

    # A device between a net and its image, as an equalizer is, maps onto itself with source and drain exchanged
    for one in circuit.transistors:
        if one in twins or one.drain == one.source or nets.get(one.drain) != one.source:
            continue
        if nets.setdefault(one.gate, one.gate) == one.gate and nets.get(one.body, one.body) == one.body:
            twins[one] = one

    sides, left = sided(circuit, plus, nets, twins)
    return Mirror(nets, twins, sides, left)


def sided(circuit, plus, nets, twins):
    """Put the input_p side on the left, then swap twins across while that leaves fewer nets on both sides."""
    pairs = [(t, twins[t]) for t in circuit.transistors
             if twins.get(t, t) is not t and circuit.transistors.index(t) < circuit.transistors.index(twins[t])]
    left = {plus} | {one for one, other in pairs if plus not in (one, other)}

    def cost(chosen):
        reach = defaultdict(set)
        for transistor in chosen:
            for terminal in ("drain", "gate", "source"):
                net = getattr(transistor, terminal)
                if nets.get(net, net) != net:
                    reach[net].add("left")
                    reach[nets[net]].add("right")
        return sum(len(found) > 1 for found in reach.values())

    # Two twins that share a drain net must often cross together, so moves are of one or two pairs
    free = [set(pair) for pair in pairs if plus not in pair]
    moves = free + [a | b for index, a in enumerate(free) for b in free[index + 1:]]
    best = cost(left)
    improved = True
    while improved:
        improved = False
        for move in moves:
            score = cost(left ^ move)
            if score < best:
                left, best, improved = left ^ move, score, True

    sides = {}
    for terminals in (("drain", "source"), ("gate",)):
        for transistor in sorted(left, key=circuit.transistors.index):
            for terminal in terminals:
                net = getattr(transistor, terminal)
                other = nets.get(net, net)
                if other != net and net not in sides:
                    sides[net], sides[other] = "left", "right"
    return sides, left


def routing_areas(routing):
    """Drawn area of each net's stubs, tracks, risers and vias, by layer."""
    area = defaultdict(int)
    for net, layer, box in routing:
        area[net, layer] += (box.x1 - box.x0) * (box.y1 - box.y0)
    return area


def unbalanced(routing, pairs):
    """The (net, mirror net, layer) whose routing areas differ, with both areas."""
    area = routing_areas(routing)
    layers = sorted({layer for _, layer, _ in routing})
    return [(one, other, layer, area[one, layer], area[other, layer])
            for one, other in pairs for layer in layers if area[one, layer] != area[other, layer]]
