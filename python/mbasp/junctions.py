# the kit's magic rules leave the ndiff and pdiff resist classes out, so magic writes a net's metal1
# area and perimeter as the junction of one terminal on it, and zero on some others

import argparse
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# kit PCell geometry in um, measured on its drawn active less gate poly: an end diffusion runs
# 0.34 from the gate, a diffusion shared by two fingers 0.38, and under 0.3 of width the contact
# stands on a 0.3 um square joined to the channel by a 0.07 um neck
CONTACT_MIN = 0.3
END = 0.34
SHARED = 0.38
SQUARE = 0.3
NECK = 0.07

# Magic writes four significant figures or so, and a lump is far larger than this
MATCH = 5e-3

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
JUNCTIONS = ("ad", "pd", "as", "ps")


class Garbled(ValueError):
    pass


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise Garbled(f"{where}: '{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def end_diffusion(w):
    """area in um2 and perimeter in um of one end diffusion of a finger w um wide"""
    if w < CONTACT_MIN - 1e-9:
        return SQUARE * SQUARE + NECK * w, 4 * SQUARE + 2 * NECK
    return END * w, 2 * (w + END)


def shared_half(w):
    """Magic's half of a diffusion shared by two fingers w um wide"""
    if w < CONTACT_MIN - 1e-9:
        return (SQUARE * SQUARE + 2 * NECK * w) / 2, (4 * SQUARE + 4 * NECK) / 2
    return SHARED * w / 2, w + SHARED


def same(a, b):
    return abs(a - b) <= MATCH * max(abs(b), 1e-6)


def classify(area, perimeter, w):
    """'end' or 'shared' where Magic wrote the drawn diffusion itself, 'lump' for a net's metal or a zero"""
    for name, (a, p) in (("end", end_diffusion(w)), ("shared", shared_half(w))):
        if same(area, a) and same(perimeter, p):
            return name
    if area == 0 and perimeter == 0:
        return "lump"
    end_area, end_perimeter = end_diffusion(w)
    if area > end_area * (1 + MATCH) and perimeter > end_perimeter * (1 + MATCH):
        return "lump"
    raise Garbled(f"junction of {area:.4g} um2 and {perimeter:.4g} um is neither drawn diffusion nor a lump")


def parse_device(words, where):
    if len(words) < 6 or words[5] not in MODELS:
        raise Garbled(f"{where}: not a transistor of {' or '.join(MODELS)}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise Garbled(f"{where}: '{word}' is not a parameter")
        key, text = word.split("=", 1)
        if key in params:
            raise Garbled(f"{where}: {key} given twice")
        params[key] = text
    for key in JUNCTIONS + ("w", "l"):
        if key not in params:
            raise Garbled(f"{where}: no {key}")
    numbers = {key: value(params[key], where) for key in JUNCTIONS + ("w", "l")}
    if numbers["w"] <= 0 or numbers["l"] <= 0:
        raise Garbled(f"{where}: w and l must be positive")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params,
            "w": numbers["w"] * 1e6, "l": numbers["l"] * 1e6,
            "drain": (numbers["ad"] * 1e12, numbers["pd"] * 1e6),
            "source": (numbers["as"] * 1e12, numbers["ps"] * 1e6)}


def check_other(words, where):
    head = words[0][0].lower()
    if head == "c":
        if len(words) != 4:
            raise Garbled(f"{where}: a capacitor takes two nets and a value")
        value(words[3], where)
    elif words[0].lower() in (".subckt", ".ends", ".end"):
        pass
    else:
        raise Garbled(f"{where}: no rule for '{words[0]}'")


def parse(lines):
    devices = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"line {number}"
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13"):
            device = parse_device(words, where)
            device["line"] = number - 1
            devices.append(device)
        else:
            check_other(words, where)
    return devices


def finger_partner(device, net, devices):
    """another finger of the same drawn device that writes a shared half on this net"""
    for other in devices:
        if other is device or other["model"] != device["model"]:
            continue
        if other["nets"][1] != device["nets"][1] or other["nets"][3] != device["nets"][3]:
            continue
        if not (same(other["w"], device["w"]) and same(other["l"], device["l"])):
            continue
        for side, index in (("drain", 0), ("source", 2)):
            if other["nets"][index] == net and classify(*other[side], other["w"]) == "shared":
                return True
    return False


def junctions(devices):
    """(area, perimeter) of the drain and source of each device, and the count of each kind of terminal"""
    counts = {"end": 0, "shared": 0, "lump": 0}
    result = []
    for device in devices:
        sides = {}
        for side, index in (("drain", 0), ("source", 2)):
            try:
                kind = classify(*device[side], device["w"])
            except Garbled as error:
                raise Garbled(f"line {device['line'] + 1}: {side} {error}") from None
            counts[kind] += 1
            if kind == "lump":
                kind = "shared" if finger_partner(device, device["nets"][index], devices) else "end"
            sides[side] = end_diffusion(device["w"]) if kind == "end" else shared_half(device["w"])
        result.append(sides)
    return result, counts


def number(x, unit):
    return f"{x:.6g}{unit}"


def rewrite(lines):
    devices = parse(lines)
    if not devices:
        raise Garbled("no transistor in the netlist")
    result, counts = junctions(devices)
    out = list(lines)
    for device, sides in zip(devices, result):
        line = out[device["line"]]
        values = {"ad": number(sides["drain"][0], "p"), "pd": number(sides["drain"][1], "u"),
                  "as": number(sides["source"][0], "p"), "ps": number(sides["source"][1], "u")}
        for key, text in values.items():
            line, n = re.subn(rf"(?<=\s){key}=\S+", f"{key}={text}", line)
            if n != 1:
                raise Garbled(f"line {device['line'] + 1}: {key} not found once")
        out[device["line"]] = line
    return out, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="set each junction of an extracted netlist to its drawn diffusion")
    parser.add_argument("extracted", help="netlist of signoff extract")
    parser.add_argument("out", help="the project's netlist")
    args = parser.parse_args(argv)
    with open(args.extracted) as f:
        lines = f.read().splitlines(keepends=True)
    try:
        out, counts = rewrite(lines)
    except Garbled as error:
        print(f"{args.extracted}: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.writelines(out)
    drawn = counts["end"] + counts["shared"]
    print(f"{drawn} junctions agree with Magic's own (within {MATCH:.1%}), "
          f"{counts['lump']} lumped or zero set to their drawn diffusion")
    return 0


if __name__ == "__main__":
    sys.exit(main())
