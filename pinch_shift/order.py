"""Order fingers into diffusion chains with networkx Euler paths.

Fingers are edges between their source and drain nets; a trail through that multigraph is a
diffusion strip in which neighbours share a source/drain region.  Pairing the odd-degree nets
with dummy edges and cutting an Euler circuit at them gives the fewest strips.
"""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from .fold import Finger


@dataclass(frozen=True)
class Chain:
    """nets[i], fingers[i], nets[i+1] ...: len(nets) == len(fingers) + 1, bottom to top."""
    nets: tuple[str, ...]
    fingers: tuple[Finger, ...]

    def flipped(self) -> "Chain":
        return Chain(self.nets[::-1], self.fingers[::-1])

    @property
    def key(self):
        return (self.nets, tuple(f.name for f in self.fingers))


def chains(fingers: list[Finger]) -> list[Chain]:
    """Fewest diffusion chains covering all fingers (deterministic)."""
    if not fingers:
        return []
    g = nx.MultiGraph()
    for f in sorted(fingers, key=lambda f: f.name):
        g.add_edge(f.s, f.d, key=f.name, finger=f)
    out: list[Chain] = []
    for comp in sorted(nx.connected_components(g), key=lambda c: sorted(c)):
        sub = nx.MultiGraph(g.subgraph(comp))
        odd = sorted(n for n, deg in sub.degree() if deg % 2)
        # Dummy edges between consecutive odd nets (a virtual hub keeps it simple and exact).
        hub = "\0hub"
        for n in odd:
            sub.add_edge(hub, n, key=f"\0dummy:{n}")
        start = hub if odd else sorted(comp)[0]
        walk = list(nx.eulerian_circuit(sub, source=start, keys=True))
        # Rotate so the circuit starts at the hub (cut points are the dummy edges).
        cur_nets: list[str] = []
        cur_f: list[Finger] = []
        for u, v, k in walk:
            if k.startswith("\0dummy"):
                if cur_f:
                    out.append(Chain(tuple(cur_nets), tuple(cur_f)))
                cur_nets, cur_f = [], []
                continue
            f = sub.edges[u, v, k]["finger"]
            if not cur_nets:
                cur_nets.append(u)
            cur_f.append(f)
            cur_nets.append(v)
        if cur_f:
            out.append(Chain(tuple(cur_nets), tuple(cur_f)))
    return out
