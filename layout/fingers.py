"""Joins the fingers of each MOS in an extracted netlist into one device with ng fingers.

Magic writes every finger as a device of its own, which slows the 2.44 GHz transients about
twofold. The joined device keeps the fingers' total width, their count and their summed junction
areas and perimeters, and every capacitor of the extraction is kept as it is.

python3 layout/fingers.py build/extracted/autora_quad.spice build/extracted/autora_quad.joined.spice
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    """A netlist line that this script does not understand."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def join(lines):
    """The netlist's lines with the fingers of each device joined, in the order of their first finger."""
    devices, out = {}, []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in params:
                raise NetlistError(f"{words[0]} has no {name}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"{words[0]} is already a multi-finger device")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                            "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        device = devices[key]
        flipped = drain != device["drain"]
        device["fingers"] += 1
        device["w"] += value(params["w"])
        device["ad"] += value(params["as" if flipped else "ad"])
        device["as"] += value(params["ad" if flipped else "as"])
        device["pd"] += value(params["ps" if flipped else "pd"])
        device["ps"] += value(params["pd" if flipped else "ps"])
    joined = []
    for item in out:
        if isinstance(item, str):
            joined.append(item)
            continue
        device = devices[item]
        model, gate, bulk, length, _ = item
        joined.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                      f"w={device['w'] * 1e6:.4g}u l={length} ng={device['fingers']} "
                      f"ad={device['ad'] * 1e12:.5g}p as={device['as'] * 1e12:.5g}p "
                      f"pd={device['pd'] * 1e6:.5g}u ps={device['ps'] * 1e6:.5g}u pre_layout=0")
    return joined


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/fingers.py EXTRACTED JOINED", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"error: no extracted netlist {source}", file=sys.stderr)
        return 1
    try:
        lines = join(source.read_text().splitlines())
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
