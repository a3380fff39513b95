from dataclasses import dataclass

from icspark.cells import Cell
from icspark.decks import subckt_body, subckt_ports

RAILS = ("vdd", "vss")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass
class Topology:
    name: str
    ports: list[str]
    devices: list[Device]
    nets: dict[str, list[str]]

    def net_of(self, node: str) -> str | None:
        lowered = node.lower()
        for net, nodes in self.nets.items():
            if lowered in (n.lower() for n in nodes):
                return net
        return None

    def terminal(self, net: str, kind: str) -> tuple[Device, str] | None:
        """The first device of the kind with its drain or source on the net, and that node."""
        nodes = {n.lower() for n in self.nets[net]}
        for device in self.devices:
            if device.kind != kind:
                continue
            for node in (device.drain, device.source):
                if node.lower() in nodes:
                    return device, node
        return None

    def on_net(self, net: str) -> list[Device]:
        """Devices whose channel ends on the net."""
        nodes = {n.lower() for n in self.nets[net]}
        return [device for device in self.devices
                if device.drain.lower() in nodes or device.source.lower() in nodes]

    def gate_net(self, device: Device) -> str:
        if device.gate.lower() in RAILS:
            return device.gate.lower()
        net = self.net_of(device.gate)
        if net is None:
            raise ValueError(f"{self.name}: gate node {device.gate} of {device.name} is on no net")
        return net

    def channel_side(self, node: str) -> str:
        return node.lower() if node.lower() in RAILS else (self.net_of(node) or node)

    def signature(self) -> list[tuple[str, str, tuple[str, str]]]:
        """Each device as its type, gate net and the two nets of its channel, sorted."""
        found = []
        for device in self.devices:
            ends = tuple(sorted((self.channel_side(device.drain), self.channel_side(device.source))))
            found.append((device.kind, self.gate_net(device), ends))
        return sorted(found)


def net_name(suffix: str) -> str:
    return f"net{suffix}" if suffix.isdigit() else suffix


def topology(netlist: str, full_name: str) -> Topology:
    ports = subckt_ports(netlist, full_name)
    devices, nets = [], {}
    for line in subckt_body(netlist, full_name):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("nm") and len(words) >= 6:
            model = words[5].lower()
            kind = "n" if model.startswith("nmos") else "p" if model.startswith("pmos") else None
            if kind is None:
                raise ValueError(f"{full_name}: device {words[0]} has unknown model {words[5]}")
            devices.append(Device(words[0], kind, words[1], words[2], words[3]))
        elif head.startswith("x_pm_"):
            suffix = words[-1].rsplit("%", 1)[-1]
            nets[net_name(suffix)] = words[2:-1]
    if not devices:
        raise ValueError(f"{full_name}: no transistors found (are names prefixed with N?)")

    # a terminal outside every parasitic net is a net of its own
    for device in devices:
        for node in (device.drain, device.source):
            lowered = node.lower()
            if lowered in RAILS or any(lowered in (n.lower() for n in nodes) for nodes in nets.values()):
                continue
            nets[node] = [node]
    return Topology(full_name, ports, devices, nets)


def candidate_nets(topo: Topology, cell: Cell) -> list[str]:
    skip = {name.lower() for name in (*RAILS, *cell.inputs)}
    return [net for net in topo.nets if net.lower() not in skip]


def differences(reference: Topology, other: Topology) -> list[str]:
    """How other differs from reference in ports, nets and devices (type, gate net, channel nets)."""
    found = []
    if [p.lower() for p in reference.ports] != [p.lower() for p in other.ports]:
        found.append(f"ports {reference.ports} against {other.ports}")
    if sorted(reference.nets) != sorted(other.nets):
        found.append(f"nets {sorted(reference.nets)} against {sorted(other.nets)}")
    ours, theirs = reference.signature(), other.signature()
    for item in ours:
        if item in theirs:
            theirs.remove(item)
        else:
            found.append(f"{other.name} has no {describe(item)} of {reference.name}")
    found += [f"{other.name} has an extra {describe(item)}" for item in theirs]
    return found


def describe(item: tuple[str, str, tuple[str, str]]) -> str:
    kind, gate, (first, second) = item
    return f"{'NMOS' if kind == 'n' else 'PMOS'} gated by {gate} between {first} and {second}"


# channel states at an operating point

def conducts(device: Device, gate_voltage: float, vdd: float) -> bool:
    """An NMOS conducts with its gate above VDD/2 and a PMOS with its gate below."""
    return gate_voltage > vdd / 2 if device.kind == "n" else gate_voltage < vdd / 2


def floating(topo: Topology, net: str, voltages: dict[str, float], vdd: float) -> bool:
    """True when every channel on the net is off, judged from the gate voltages.

    voltages holds every net that gates a device on the net; a missing one is an error."""
    devices = topo.on_net(net)
    if not devices:
        raise ValueError(f"{topo.name}: no channel ends on {net}")
    states = []
    for device in devices:
        gate = topo.gate_net(device)
        if gate == "vdd":
            voltage = vdd
        elif gate == "vss":
            voltage = 0.0
        elif gate in voltages:
            voltage = voltages[gate]
        else:
            raise ValueError(f"{topo.name}: no operating-point voltage of {gate}, the gate of "
                             f"{device.name}")
        states.append(conducts(device, voltage, vdd))
    return not any(states)
