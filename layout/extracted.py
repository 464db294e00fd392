# ============================================================================
# extracted.py  signed-off netlist from the extracted core
# ============================================================================
"""Copy of Magic's extracted netlist that the core is signed off on.

Two changes are made, and nothing else:

- Every MOS device is simulated with pre_layout=1. signoff writes pre_layout=0
  on each extracted MOS device, and the kit's models then leave out the gate
  overlap and the charge-length share of the gate capacitance (about a third
  of a 4/0.4 um sg13_hv_pmos finger), which Magic does not add back.
- The MOS capacitor fingers are merged into one kit device with m. A finger
  whose drain, source and body share one net is a two-terminal capacitor, so
  identical fingers on one gate net are exactly one device of m times the
  size. The 234 fingers in the kit's RF model otherwise set the time of every
  bench. Magic puts a shared diffusion's whole area on one finger, so the
  merged device carries the mean junction area and perimeter.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(?:lv|hv)_(?:nmos|pmos)$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
JUNCTION = ("as", "ad", "ps", "pd")
# parameters that must agree for fingers to merge
MERGE_KEY = ("w", "l", "ng", "rfmode", "pre_layout")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"unreadable number '{text}'")
    return float(match[1]) * SCALE[match[2]]


def mos_device(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS_MODEL.match(fields[5]):
        if any(MOS_MODEL.match(field) for field in fields[1:]):
            raise ExtractionError(f"unreadable MOS device: {line.strip()}")
        return None
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise ExtractionError(f"unreadable parameter '{field}': {line.strip()}")
        if match[1].lower() in parameters:
            raise ExtractionError(f"{match[1]} given twice: {line.strip()}")
        parameters[match[1].lower()] = match[2]
    return fields[0], fields[1:5], fields[5], parameters


def merge_key(nets, model, parameters):
    """Fingers with equal keys are one MOS capacitor."""
    return (nets[0], nets[1], model.lower()) + tuple(parameters.get(item) for item in MERGE_KEY)


def restored(text, merge=True):
    """The signed-off netlist, its MOS device count before merging, and the merged groups."""
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractionError("no .subckt in the extracted netlist")

    # pre_layout=1 on every MOS device
    entries, devices = [], 0
    for line in text.splitlines():
        if line.startswith("+") and entries and isinstance(entries[-1], tuple):
            raise ExtractionError(f"continuation of a MOS device: {line.strip()}")
        device = mos_device(line)
        if device is None:
            entries.append(line)
            continue
        name, nets, model, parameters = device
        if parameters.get("pre_layout") != "0":
            raise ExtractionError(f"a MOS device without pre_layout=0: {line.strip()}")
        if "m" in parameters:
            raise ExtractionError(f"a MOS device that already has m: {line.strip()}")
        parameters["pre_layout"] = "1"
        entries.append((name, nets, model, parameters))
        devices += 1
    if devices == 0:
        raise ExtractionError("no MOS device in the extracted netlist")

    # MOS capacitors: drain, source and body on one net
    groups = {}
    for entry in entries:
        if not isinstance(entry, tuple):
            continue
        name, nets, model, parameters = entry
        if not (merge and nets[0] == nets[2] == nets[3]):
            continue
        if any(key not in parameters for key in ("w", "l")):
            raise ExtractionError(f"{name}: a MOS capacitor without w and l")
        groups.setdefault(merge_key(nets, model, parameters), []).append(entry)

    lines, merged = [], []
    for entry in entries:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        name, nets, model, parameters = entry
        if merge and nets[0] == nets[2] == nets[3]:
            group = groups[merge_key(nets, model, parameters)]
            if group[0] is not entry:
                continue
            if len(group) > 1:
                parameters = dict(parameters)
                for item in JUNCTION:
                    if item in parameters:
                        values = [number(other[3].get(item, "0")) for other in group]
                        parameters[item] = f"{sum(values) / len(values):.6g}"
                parameters["m"] = str(len(group))
                merged.append((nets[1], len(group)))
        text_parameters = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nets)} {model} {text_parameters}")
    return "\n".join(lines) + "\n", devices, merged


def main(argv):
    # --unmerged keeps every finger, for the record that compares the two
    merge = "--unmerged" not in argv
    argv = [item for item in argv if item != "--unmerged"]
    if len(argv) != 2:
        print("usage: extracted.py [--unmerged] MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text, devices, merged = restored(source.read_text(), merge)
    except (OSError, UnicodeDecodeError, ExtractionError) as error:
        print(f"extracted.py: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"{target}: {devices} MOS devices at pre_layout=1")
    for gate, count in merged:
        print(f"{target}: {count} MOS capacitor fingers on gate {gate} merged into one device")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
