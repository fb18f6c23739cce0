"""Split devices wider than their diffusion band into equal fingers."""

from dataclasses import dataclass

from .errors import SourceError
from .netlist import MAX_FINGERS


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int


def fingers_of(device, band, grid, path="<netlist>"):
    """The fingers of one device: ng and m first, then as many equal splits as the band needs."""
    total = round(device.w * 1000) * device.m
    length = round(device.l * 1000)
    count = max(device.ng * device.m, -(-total // band))
    if count > MAX_FINGERS:
        size = f"w={device.w:g}u" + (f" times m={device.m}" if device.m > 1 else "")
        raise SourceError(path, device.line, f"{device.name}: {size} needs {count} fingers to fit its {band} nm band, "
                                             f"above the row cell's maximum of {MAX_FINGERS}")
    each = total / count
    if each != int(each) or int(each) % grid:
        raise SourceError(path, device.line, f"{device.name}: w={device.w:g}u does not split into {count} equal fingers on the {grid} nm grid")
    each = int(each)
    if count == 1:
        return [Finger(device.name, device.name, device.kind, device.drain, device.gate, device.source, each, length)]
    return [Finger(f"{device.name}.{index}", device.name, device.kind, device.drain, device.gate, device.source, each, length)
            for index in range(count)]


def fold(subckt, bands, grid):
    """All fingers of a subcircuit; bands maps "nmos" and "pmos" to the band height in nm."""
    fingers = []
    for device in subckt.devices:
        fingers += fingers_of(device, bands[device.kind], grid, subckt.path)
    return fingers
