"""Flatten the channel's subcircuits to list every HBT and low-voltage MOS with its top-level nodes."""

from __future__ import annotations

import re
from pathlib import Path

HBT_MODELS = {"npn13g2"}
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def read_subcircuits(paths: list[Path]) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Map each subcircuit name to its ports and its instance lines (as token lists)."""
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.lstrip().startswith("*"):
                lines.append(line)
        for line in lines:
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = tokens[1]
                subcircuits[current] = (ports, [])
            elif tokens[0].startswith(".ends"):
                current = None
            elif current is not None and not tokens[0].startswith("."):
                subcircuits[current][1].append(tokens)
    return subcircuits


def _nodes_and_model(tokens: list[str]) -> tuple[list[str], str]:
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[:-1], plain[-1]


def flatten(subcircuits, cell: str, instance: str, actual: list[str]):
    """Yield (kind, path, nodes) for every HBT and LV MOS below one instance of cell."""
    ports, body = subcircuits[cell]
    if len(ports) != len(actual):
        raise ValueError(f"{instance}: {cell} has {len(ports)} ports, {len(actual)} given")
    mapping = dict(zip(ports, actual))

    def node(name: str) -> str:
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd!"):
            return "0"
        return f"{instance}.{name}"

    for tokens in body:
        name = tokens[0]
        if not name.startswith("x"):
            continue
        nodes, model = _nodes_and_model(tokens)
        path = f"{instance}.{name}"
        if model in HBT_MODELS:
            # a layout's dummy has collector, base and emitter on one net and sees no voltage
            if len(set(nodes[:3])) > 1:
                yield "hbt", path, [node(n) for n in nodes[:3]]
        elif model in LV_MODELS:
            yield "lv", path, [node(n) for n in nodes[:4]]
        elif model in subcircuits:
            yield from flatten(subcircuits, model, path, [node(n) for n in nodes])


def channel_devices(netlist: Path, channel: Path, top_nodes: list[str], instance: str = "xdut"):
    subcircuits = read_subcircuits([netlist, channel])
    return list(flatten(subcircuits, "tamebeam_channel", instance, top_nodes))


def voltage(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


def pair(first: str, second: str) -> str:
    return re.sub(r"\s+", "", f"({voltage(first)}-{voltage(second)})")
