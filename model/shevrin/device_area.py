"""Device area of the analog blocks from their schematics"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ANALOG = ROOT / "analog"
BLOCKS = ("shevrin_bias", "shevrin_dco", "shevrin_tdc", "shevrin_div", "shevrin_outbuf")

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAPACITOR_MODELS = {"cap_cmim"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}

# Estimated wire loads take no area of their own
WIRE_MODELS = {"cparasitic"}

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)$", re.IGNORECASE)


@dataclass
class Area:
    """Areas in um2."""
    gate: float = 0.0
    capacitor: float = 0.0
    resistor: float = 0.0

    def total(self):
        return self.gate + self.capacitor + self.resistor

    def add(self, other, count=1.0):
        self.gate += count * other.gate
        self.capacitor += count * other.capacitor
        self.resistor += count * other.resistor


@dataclass
class Subcircuit:
    name: str
    elements: list = field(default_factory=list)


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, scale = match.groups()
    return float(number) * SCALE[scale.lower()]


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text, subcircuits=None):
    """Read the subcircuits of one netlist into a dictionary by name."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not positional:
                raise ValueError(f"instance without a model: {line!r}")
            current.elements.append((positional[-1], parameters))
    if current is not None:
        raise ValueError(f"subcircuit {current.name} is not closed")
    return subcircuits


def area_of(name, subcircuits, seen=()):
    """Device area of one subcircuit, its instances included."""
    if name in seen:
        raise ValueError(f"subcircuit {name} instantiates itself")
    if name not in subcircuits:
        raise KeyError(f"no subcircuit {name}")
    total = Area()
    for model, parameters in subcircuits[name].elements:
        count = value(parameters.get("m", "1"))
        if model in MOS_MODELS or model in CAPACITOR_MODELS or model in RESISTOR_MODELS:
            if "w" not in parameters or "l" not in parameters:
                raise ValueError(f"{model} in {name} has no w or l")
            square_um = value(parameters["w"]) * value(parameters["l"]) * 1e12 * count
            if model in MOS_MODELS:
                total.gate += square_um
            elif model in CAPACITOR_MODELS:
                total.capacitor += square_um
            else:
                total.resistor += square_um
        elif model in WIRE_MODELS:
            continue
        else:
            total.add(area_of(model, subcircuits, (*seen, name)), count)
    return total


def block_areas(folder=ANALOG, blocks=BLOCKS):
    """Device area of each block in the analog folder."""
    subcircuits = {}
    for path in sorted(folder.glob("*.sp")):
        parse(path.read_text(), subcircuits)
    return {block: area_of(block, subcircuits) for block in blocks}


def main():
    print(f"device area of the analog blocks from {ANALOG}", flush=True)
    areas = block_areas()
    for block, area in areas.items():
        print(f"{block}: gate {area.gate:.1f} um2, capacitor {area.capacitor:.1f} um2, "
              f"resistor {area.resistor:.1f} um2, total {area.total():.1f} um2")
    print(f"all blocks: {sum(area.total() for area in areas.values()):.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
