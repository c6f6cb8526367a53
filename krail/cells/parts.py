from dataclasses import dataclass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str  # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    def line(self):
        return f"{self.name} {self.d} {self.g} {self.s} {self.b} sg13_lv_{self.kind} w={self.w:g}u l={self.l:g}u ng=1"


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float

    def line(self):
        return f"{self.name} {self.top} {self.bottom} cap_cmim w={self.w:g}u l={self.l:g}u"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple

    def line(self):
        return f"{self.name} {' '.join(self.nets)} {self.cell}"


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    parts: tuple

    def lines(self):
        return [f".subckt {self.name} {' '.join(self.ports)}"] + [part.line() for part in self.parts] + [f".ends {self.name}"]


def pmos(name, d, g, s, w, l, b="VIN"):
    return Mos(name, "pmos", d, g, s, b, w, l)


def nmos(name, d, g, s, w, l, b="VSS"):
    return Mos(name, "nmos", d, g, s, b, w, l)
