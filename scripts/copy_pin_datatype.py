#!/usr/bin/env python3
"""Copy a routed block's pin shapes from the flow's pin datatype to the kit's, on every metal."""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

METAL = re.compile(r"(?:Top)?Metal\d+")
SOURCE = re.compile(r"(\d+)/(\d+)")


def kit_pin_layers(lyp):
    """{metal name: (layer, pin datatype)} from the kit's KLayout layer properties."""
    layers = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        metal, _, purpose = name.partition(".")
        found = SOURCE.match(source)
        if purpose == "pin" and METAL.fullmatch(metal) and found:
            layers[metal] = (int(found[1]), int(found[2]))
    return layers


def copy_pins(layout, layers, datatype):
    """Copy every shape and label on (layer, datatype) to (layer, pin datatype); the count copied."""
    copied = 0
    for number, pin in layers.values():
        source = layout.find_layer(number, datatype)
        if source is None:
            continue
        target = layout.layer(number, pin)
        for cell in layout.each_cell():
            shapes = cell.shapes(source)
            copied += shapes.size()
            cell.shapes(target).insert(shapes)
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="the flow's final GDS")
    parser.add_argument("target", type=Path, help="the GDS to write; may be the source")
    parser.add_argument("--datatype", type=int, default=16, help="the flow's pin datatype (default 16)")
    parser.add_argument("--lyp", type=Path, help="the kit's layer properties (default: sg13g2.lyp under PDK_ROOT)")
    args = parser.parse_args(argv)

    lyp = args.lyp
    if lyp is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is not set and no --lyp was given")
        lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (args.source, lyp):
        if not path.is_file():
            parser.error(f"{path}: no such file")

    layers = kit_pin_layers(lyp)
    if not layers:
        parser.error(f"{lyp}: no metal pin layer")
    clashing = sorted(metal for metal, (_, pin) in layers.items() if pin == args.datatype)
    if clashing:
        parser.error(f"datatype {args.datatype} is already the pin datatype of {', '.join(clashing)}")

    layout = db.Layout()
    layout.read(str(args.source))
    copied = copy_pins(layout, layers, args.datatype)

    # Write beside the target and rename, so a failed write never leaves half a GDS.
    args.target.parent.mkdir(parents=True, exist_ok=True)
    partial = args.target.with_name(f".{args.target.name}.partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.replace(args.target)
    print(f"copy_pin_datatype: {copied} shapes from datatype {args.datatype} to the pin datatype of "
          f"{len(layers)} metals, into {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
