"""Parallel fingers of an extracted netlist merged into one device each"""

# Magic extracts a multi-finger transistor as one device per finger. The
# fingers of one transistor share gate, body, length and the pair of
# source/drain nets, so they are written back as one device with the summed
# width, ng set to the finger count and the junction areas and perimeters
# summed, which is what the kit's models take for a multi-finger device. A
# device whose four terminals are one net (a dummy tied to its source)
# carries no current and is dropped. Every other line passes unchanged.

import argparse
import re
import sys
from pathlib import Path


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class MergeError(Exception):
    """A netlist line that cannot be read"""


def value(text, where):
    """A SPICE number with an optional scale suffix"""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    """Lines with SPICE continuation lines joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(words, where):
    """Name, terminals, model and parameters of a four-terminal MOS line"""
    if len(words) < 6:
        raise MergeError(f"{where}: a transistor line needs four nets and a model")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{where}: {word!r} is not key=value")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: transistor {name} has no {key}")
    return name, (drain, gate, source, body), model, params


def merge(text):
    """Return the netlist text with the fingers of every transistor merged"""
    out = []
    groups = {}
    order = []
    for number, line in enumerate(joined_lines(text), start=1):
        words = line.split()
        if not words or not words[0][0] in "xX" or len(words) < 6 or words[5] not in MOS_MODELS:
            if words and words[0].lower().startswith(".ends"):
                out += written(groups, order)
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = device(words, f"line {number}")

        # Drop a device tied on every terminal to one net
        if len({drain, gate, source, body}) == 1:
            continue

        # Group by model, gate, body, length and the unordered source/drain pair
        other = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED + ("l", "ng")))
        key = (model, gate, body, value(params["l"], f"line {number}"), frozenset((drain, source)), other)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                           "model": model, "l": params["l"], "other": other, "fingers": 0,
                           "sums": {item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]

        # Sum the fingers, turning the junction terms of a finger drawn the other way round
        flipped = drain != group["drain"]
        fingers = int(value(params.get("ng", "1"), f"line {number}"))
        group["fingers"] += fingers
        for item in SUMMED:
            if item in params:
                target = SWAPPED[item] if flipped and item in SWAPPED else item
                group["sums"][target] += value(params[item], f"line {number}")
    if groups:
        raise MergeError("transistor lines after the last .ends")
    return "\n".join(out) + "\n"


def written(groups, order):
    """One device line for each group"""
    lines = []
    for key in order:
        group = groups[key]
        sums = group["sums"]
        params = [f"w={sums['w']:.6g}", f"l={group['l']}", f"ng={group['fingers']}"]
        params += [f"{item}={sums[item]:.6g}" for item in ("ad", "as", "pd", "ps")]
        params += [f"{item}={text}" for item, text in group["other"]]
        lines.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['body']} "
                     f"{group['model']} " + " ".join(params))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist extracted by Magic")
    parser.add_argument("-o", "--output", required=True, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: FAIL: {error}")
        return 1
    before = sum(1 for line in joined_lines(text) if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged.splitlines() if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    Path(args.output).write_text(f"* {Path(args.netlist).name} with its fingers merged by minrect.merge\n" + merged)
    print(f"merge: {before} transistor lines into {after}, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
