from dataclasses import dataclass, field


def si(value_nm):
    """A length in nm as SPICE text in um."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        if "m" in self.params:
            raise ValueError(f"{self.name}: m= on a subcircuit; repeat the instance instead")
        words = [self.name] + list(self.nodes) + [self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    comments: list = field(default_factory=list)

    def add(self, prefix, nodes, model, **params):
        name = f"{prefix}{len(self.instances) + 1}"
        self.instances.append(Instance(name, nodes, model, params))
        return name

    def text(self):
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{self.name}: a port is listed twice")
        lines = [f"* {line}" for line in self.comments]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
