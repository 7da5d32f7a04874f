"""How a bench connects a block: by port name, from the block's own .subckt line (issue 33).

netgen matches pins by name, so the schematic's port order is the block's one port order; a bench that wrote its
instance line by position would be wired wrong by a block whose order changed. Every bench that instantiates a
block (the rectifier bench, the limiter's DC and load-step benches, the rectifier + limiter wrapper) uses this.
"""
from __future__ import annotations


def instance(inst: str, netlist: str, cell_name: str, connections: dict[str, str]) -> str:
    """A bench's instance line of a block, each port of the netlist's own `.subckt cell_name` line connected by name
    (connections: port -> bench node), so the bench follows the block's port order whatever it is. ValueError naming
    the ports when the block and the bench's connections are not the same set."""
    from afar.signoff.lvs import subckt_ports
    ports = subckt_ports(netlist, cell_name, f"netlist for {inst}")
    missing, extra = sorted(set(ports) - set(connections)), sorted(set(connections) - set(ports))
    if missing or extra:
        raise ValueError(f"{inst}: the block {cell_name} has ports {list(ports)}; the bench connects "
                         f"{sorted(connections)} (not connected {missing}, not a port {extra})")
    return f"{inst} {' '.join(connections[p] for p in ports)} {cell_name}"
