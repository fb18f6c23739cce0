"""Split devices wider than their diffusion band into equal fingers."""

from dataclasses import dataclass

from .errors import SourceError
from .netlist import MAX_FINGERS

# fingers of a whole cell; the kit's largest cell, sg13g2_sdfrbp_2, has 50
MAX_CELL_FINGERS = 64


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
    """The fingers of one device: ng times m at least, and as many as the band needs.

    Fingers are equal and on the grid. Where the least count does not split the width so, the next
    count that does is taken, up to the row cell's maximum; past it the device is refused.
    """
    total = round(device.w * 1000) * device.m
    length = round(device.l * 1000)
    least = max(device.ng * device.m, -(-total // band))
    count = next((count for count in range(least, MAX_FINGERS + 1) if total % (count * grid) == 0), None)
    if count is None:
        size = f"w={device.w:g}u" + (f" times m={device.m}" if device.m > 1 else "")
        if least > MAX_FINGERS:
            reason = (f"needs {least} fingers to fit its {band} nm band, above the row cell's maximum of {MAX_FINGERS}, "
                      f"so the widest {device.kind.upper()} this row holds is {MAX_FINGERS * band / 1000:g} um")
        else:
            reason = f"does not split into {least} to {MAX_FINGERS} equal fingers on the {grid} nm grid"
        raise SourceError(path, device.line, f"{device.name}: {size} {reason}")
    each = total // count
    if count == 1:
        return [Finger(device.name, device.name, device.kind, device.drain, device.gate, device.source, each, length)]
    return [Finger(f"{device.name}.{index}", device.name, device.kind, device.drain, device.gate, device.source, each, length)
            for index in range(count)]


def fold(subckt, bands, grid):
    """All fingers of a subcircuit; bands maps "nmos" and "pmos" to the band height in nm."""
    fingers = []
    for device in subckt.devices:
        fingers += fingers_of(device, bands[device.kind], grid, subckt.path)
        if len(fingers) > MAX_CELL_FINGERS:
            raise SourceError(subckt.path, device.line, f"{device.name}: the cell folds into more than "
                                                        f"{MAX_CELL_FINGERS} fingers by this device, the row cell's maximum")
    return fingers
