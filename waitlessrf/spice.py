from dataclasses import dataclass, field


def si(value_nm):
    """A length in nm as SPICE text in um."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


# kit devices that LVS netlists (CDL) write as elements rather than subcircuit calls
CDL_ELEMENTS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "npn13G2": "Q", "rppd": "R", "rsil": "R", "cap_cmim": "C"}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self, dialect="spice"):
        if "m" in self.params:
            raise ValueError(f"{self.name}: m= on a subcircuit; repeat the instance instead")
        name = self.name
        if dialect == "cdl" and self.model in CDL_ELEMENTS:
            letter = CDL_ELEMENTS[self.model]
            name = name[1:] if name[0] in "Xx" else name
            name = name if name.upper().startswith(letter) else letter + name
        words = [name] + list(self.nodes) + [self.model]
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

    def text(self, dialect="spice"):
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{self.name}: a port is listed twice")
        lines = [f"* {line}" for line in self.comments]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [instance.line(dialect) for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
