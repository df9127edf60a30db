"""The extracted netlist of a cell, its transistors' mismatch read-back, and the roots that decks name."""

from dataclasses import dataclass, field
from pathlib import Path

from ..config import ROOT
from ..kit import mismatch_sigma, pdk_root

# devices whose mismatch the decks read back, and how
READBACK = {
    "sky130_fd_pr__nfet_01v8": ("nfet_01v8", ["delvto"]),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfet_01v8_hvt", ["delvto"]),
    "sky130_fd_pr__special_nfet_01v8": ("special_nfet_01v8", ["vth0", "toxe", "voff"]),
}

SUPPLY_NODES = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}


@dataclass
class Device:
    instance: str
    model: str
    width: float
    length: float


@dataclass
class Deck:
    name: str
    cell: str
    text: str
    measures: list
    devices: list = field(default_factory=list)
    seed: int = 0
    # a sensitivity deck's offset parameter ("x0.delvto") and its sign
    parameter: str = ""
    offset: int = 0


def parameters_of(device):
    return READBACK[device.model][1]


def parameter_sigma(device, parameter, constants):
    """One standard deviation of a transistor's mismatch parameter under the kit's formula."""
    return mismatch_sigma(READBACK[device.model][0], parameter, device.width, device.length, constants)


def netlist_path(cell):
    return f"$ROOT/build/extracted/{cell}.spice"


def resolve(text):
    """Decks are hashed with symbolic roots and run with real ones."""
    return text.replace("$PDK_ROOT", str(pdk_root())).replace("$ROOT", str(ROOT))


def symbolic(path):
    """A file's path with the kit and repository roots written symbolically, as in the decks."""
    text = str(path)
    for root, name in ((pdk_root(), "$PDK_ROOT"), (ROOT, "$ROOT")):
        for form in {str(Path(root)), str(Path(root).resolve())}:
            if text == form or text.startswith(form + "/"):
                return name + text[len(form):]
    return text


def read_netlist(cell):
    """Port order and transistors of the extracted netlist."""
    path = Path(resolve(netlist_path(cell)))
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'signoff extract signoff/jetskew.toml'")
    ports = None
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) > 5 and words[5] in READBACK:
            sizes = dict(w.split("=") for w in words[6:] if "=" in w)
            devices.append(Device(words[0].lower(), words[5], float(sizes["w"]), float(sizes["l"])))
    if ports is None:
        raise ValueError(f"no .subckt {cell} in {path}")
    return ports, devices


def readback_block(devices):
    lines = []
    for device in devices:
        short, parameters = READBACK[device.model]
        path = f"m.xdut.{device.instance}.m{device.model}"
        if short == "special_nfet_01v8":
            lines.append(f"echo js_model {device.instance}")
            lines.append(f"showmod {path} : {' '.join(parameters)}")
        else:
            lines.append(f"let js_mm_{device.instance}_delvto = @{path}[delvto]")
            lines.append(f"print js_mm_{device.instance}_delvto")
    return "\n".join(lines)


def offset_lines(device, parameter, value):
    """Set one mismatch parameter of one transistor in a nominal deck, then print it back.

    nfet_01v8 and pfet_01v8_hvt carry their mismatch as the instance's delvto. A special_nfet_01v8
    instance has its own copy of its model, so altermod changes that transistor alone.
    """
    short, parameters = READBACK[device.model]
    if parameter not in parameters:
        raise ValueError(f"{device.instance} ({device.model}) has no mismatch parameter {parameter}")
    path = f"m.xdut.{device.instance}.m{device.model}"
    if short == "special_nfet_01v8":
        return [f"altermod {path} {parameter} = {value:.9g}", f"echo js_model {device.instance}",
                f"showmod {path} : {parameter}"]
    return [f"alter @{path}[{parameter}] = {value:.9g}",
            f"let js_mm_{device.instance}_{parameter} = @{path}[{parameter}]", f"print js_mm_{device.instance}_{parameter}"]
