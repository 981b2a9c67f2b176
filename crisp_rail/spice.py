"""SPICE subcircuit writer."""

from __future__ import annotations

from dataclasses import dataclass, field

# Kit devices and their terminal counts, as the kit's ngspice models declare them
KIT_DEVICES = {
    "npn13G2": 4,
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "rppd": 3,
    "cap_cmim": 2,
}


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    cell: str
    params: tuple[tuple[str, str], ...] = ()
    ports: int | None = field(default=None, compare=False)

    def line(self) -> str:
        own = self.cell not in KIT_DEVICES
        expected = self.ports if own else KIT_DEVICES[self.cell]
        if expected is not None and len(self.nodes) != expected:
            raise ValueError(
                f"instance {self.name} of {self.cell} has {len(self.nodes)} nodes, expected {expected}"
            )
        if own and any(key.lower() == "m" for key, _ in self.params):
            raise ValueError(
                f"instance {self.name} of our own subcircuit {self.cell} carries m=; repeat the instance"
            )
        words = [f"X{self.name}", *self.nodes, self.cell]
        words += [f"{key}={value}" for key, value in self.params]
        return " ".join(words)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]
    title: str = ""

    def text(self) -> str:
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"subcircuit {self.name} repeats a port: {' '.join(self.ports)}")
        names = [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise ValueError(f"subcircuit {self.name} repeats an instance name")
        lines = [f"* {self.title}"] if self.title else []
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
