# Parallel-device reduction of an extracted netlist
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that can't be read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def parse_device(fields, line_number):
    """Nets, model and parameters of a MOS or resistor instance line."""
    for count, models in ((4, MOS_MODELS), (3, RESISTOR_MODELS)):
        if len(fields) > count + 1 and fields[count + 1] in models:
            parameters = {}
            for pair in fields[count + 2:]:
                if "=" not in pair:
                    raise NetlistError(f"line {line_number}: parameter without a value: {pair!r}")
                name, text = pair.split("=", 1)
                parameters[name.lower()] = text
            return fields[1:count + 1], fields[count + 1], parameters
    raise NetlistError(f"line {line_number}: unknown instance {' '.join(fields)!r}")


def reduce(lines):
    """Drop devices shorted to one net and merge parallel MOS fingers into one device each."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))

    header, body, groups, order = [], [], {}, []
    dropped = 0
    for line_number, line in enumerate(joined, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            header.append(line)
            continue
        if fields[0].lower().startswith(".subckt"):
            header.append(line)
            continue
        if fields[0].lower() == ".ends":
            continue
        if fields[0][0] in "xX":
            nets, model, parameters = parse_device(fields, line_number)
            if len(set(nets)) == 1:
                dropped += 1
                continue
            if model not in MOS_MODELS:
                body.append(line)
                continue
            drain, gate, source, bulk = nets
            for name in ("w", "l"):
                if name not in parameters:
                    raise NetlistError(f"line {line_number}: MOS without {name}")
            key = (model, gate, bulk, tuple(sorted((drain, source))), parameters["l"], parameters["w"])
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "count": 0, "w": 0.0,
                               "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": {}}
                order.append(key)
            group = groups[key]
            fingers = int(parameters.get("ng", "1"))
            group["count"] += fingers
            group["w"] += value(parameters["w"]) * fingers
            same = drain == group["drain"]
            for side, other in (("d", "s"), ("s", "d")):
                target = side if same else other
                group["a" + target] += value(parameters.get("a" + side, "0"))
                group["p" + target] += value(parameters.get("p" + side, "0"))
            for name, text in parameters.items():
                if name not in ("w", "l", "ng", "ad", "as", "pd", "ps"):
                    group["extra"][name] = text
            continue
        if fields[0][0] in "cCrR":
            body.append(line)
            continue
        raise NetlistError(f"line {line_number}: unexpected element {fields[0]!r}")

    if not any(line.lower().startswith(".subckt") for line in header):
        raise NetlistError("no .subckt line")
    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, _, length, _ = key
        group = groups[key]
        extra = " ".join(f"{name}={text}" for name, text in group["extra"].items())
        devices.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                       f"w={group['w']:.6g} l={length} ng={group['count']} "
                       f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}".rstrip())
    merged = sum(groups[key]["count"] for key in order)
    name = next(line for line in header if line.lower().startswith(".subckt")).split()[1]
    note = "* parallel fingers merged into one device each, devices shorted to one net dropped"
    text = header + [note] + devices + body + [f".ends {name}"]
    return text, {"dropped": dropped, "fingers": merged, "devices": len(devices)}


def main():
    parser = argparse.ArgumentParser(description="Merge parallel fingers and drop shorted dummies of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    arguments = parser.parse_args()
    source = Path(arguments.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        text, counts = reduce(source.read_text().splitlines())
    except NetlistError as error:
        print(f"netlist reduction failed: {error}", file=sys.stderr)
        return 1
    target = Path(arguments.reduced)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}: {counts['fingers']} fingers in {counts['devices']} devices, {counts['dropped']} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
