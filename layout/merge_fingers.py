"""Fold the identical fingers and parallel resistors of an extracted cell into kit devices with m, for faster simulation."""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(text):
    """The netlist with every set of MOS fingers that share their nets, model, width and length
    made one device with m counting them, each junction area and perimeter the fingers' mean,
    and every set of resistor segments in parallel made one with m.

    The kit's devices pass m to the model as its multiplier, and a junction's charge is linear
    in its area and perimeter, so the folded device carries the same currents and charges as
    the fingers did. Drain and source are taken as interchangeable, as a finger's are, and so
    are a resistor's ends. A MOS capacitor, whose source, drain and bulk share one net, folds
    like any other device. Resistor segments in series stay apart, since each carries the
    resistance of its own heads. Other lines pass unchanged.
    """
    lines, groups, order = [], {}, []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
            # MOS and resistors are counted apart, so the names of the MOS stay as they were
            counts = {"mos": 0, "resistor": 0}
            for key in order:
                kind = "resistor" if key[1] is None else "mos"
                lines.append(device_line(counts[kind], key, groups[key]))
                counts[kind] += 1
            groups, order = {}, []
        if inside and words and words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            found = parameters(words[6:], words[0], JUNCTIONS + ("w", "l"))
            others = tuple(sorted((k, v) for k, v in found.items() if k not in JUNCTIONS))
            key = (model, gate, bulk, tuple(sorted((drain, source))), others)
            if key not in groups:
                groups[key] = {name: 0.0 for name in JUNCTIONS} | {"count": 0, "drain": drain, "source": source}
                order.append(key)
            # a finger drawn the other way round brings its drain's junction to the group's source
            if drain != groups[key]["drain"]:
                found["ad"], found["as"], found["pd"], found["ps"] = found["as"], found["ad"], found["ps"], found["pd"]
            for name in JUNCTIONS:
                groups[key][name] += value(found[name])
            groups[key]["count"] += 1
            continue
        if inside and words and words[0][0] in "Xx" and len(words) >= 5 and words[4] in RESISTORS:
            first, second, bulk, model = words[1:5]
            found = parameters(words[5:], words[0], ("w", "l"))
            key = (model, None, bulk, tuple(sorted((first, second))), tuple(sorted(found.items())))
            if key not in groups:
                groups[key] = {"count": 0, "line": line}
                order.append(key)
            groups[key]["count"] += 1
            continue
        lines.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    if groups:
        raise NetlistError("devices outside a subcircuit")
    return "\n".join(lines) + "\n"


def parameters(words, device, needed):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r}")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    for key in needed:
        if key not in result:
            raise NetlistError(f"{device} has no {key}")
    for key in needed:
        value(result[key])
    if "ng" in result or "m" in result:
        raise NetlistError(f"{device} is already a multiple device")
    return result


def device_line(index, key, group):
    model, gate, bulk, nets, others = key
    count = group["count"]
    if gate is None:
        # a lone resistor keeps its line
        if count == 1:
            return group["line"]
        rest = " ".join(f"{k}={v}" for k, v in others)
        return f"Xr{index} {nets[0]} {nets[1]} {bulk} {model} {rest} m={count}"
    junctions = " ".join(f"{name}={group[name] / count:.6g}" for name in JUNCTIONS)
    rest = " ".join(f"{k}={v}" for k, v in others)
    multiple = f" m={count}" if count > 1 else ""
    return f"Xm{index} {group['drain']} {gate} {group['source']} {bulk} {model} {rest} {junctions}{multiple}"


def text_devices(text):
    return sum(1 for line in text.splitlines() if line[:1] in "Xx")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = map(Path, arguments)
    try:
        text = source.read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"{target}: {text_devices(text)} devices, {text_devices(merged)} with the fingers folded")


if __name__ == "__main__":
    main(sys.argv[1:])
