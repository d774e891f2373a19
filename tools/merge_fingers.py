#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a flat extracted netlist into one device each."""
import argparse
import re
import sys

MOS = re.compile(r"[np](fet|mos)", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
CARDS = (".subckt", ".ends", ".global")
GEOMETRY = ("ad", "pd", "as", "ps")
MIRROR = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNDERSTOOD = {"w", "l", "nf", *GEOMETRY}


class Unreadable(Exception):
    pass


def logical_lines(text):
    """Each logical line with its line number, its joined text and its original lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise Unreadable(f"line {number}: a continuation with no line to continue")
            lines[-1][1] += " " + raw[1:]
            lines[-1][2].append(raw)
        else:
            lines.append([number, raw, [raw]])
    return lines


def number_of(word, line):
    found = NUMBER.fullmatch(word)
    if not found:
        raise Unreadable(f"line {line}: cannot read the number '{word}'")
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * SCALE.get(suffix, 1.0)


def number_text(x):
    return f"{x:.12g}"


def element(words, line):
    """The nets and model of an element line, then its parameters."""
    plain, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or key.lower() in params:
                raise Unreadable(f"line {line}: cannot read the parameter '{word}'")
            params[key.lower()] = number_of(text, line)
        elif params:
            raise Unreadable(f"line {line}: '{word}' follows the parameters")
        else:
            plain.append(word)
    return plain, params


class Finger:
    def __init__(self, words, plain, params, line):
        if len(plain) != 5:
            raise Unreadable(f"line {line}: a transistor needs four nets and a model")
        odd = sorted(set(params) - UNDERSTOOD)
        if odd:
            raise Unreadable(f"line {line}: {words[0]} has parameters the merge does not handle: {' '.join(odd)}")
        if "w" not in params or "l" not in params:
            raise Unreadable(f"line {line}: {words[0]} has no w or no l")
        count = params.get("nf", 1.0)
        if count < 1 or count != int(count):
            raise Unreadable(f"line {line}: {words[0]} has nf={number_text(count)}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = plain
        self.params, self.count = params, int(count)

    def key(self):
        return self.model.lower(), round(self.params["l"], 9), self.gate, self.bulk, tuple(sorted((self.drain, self.source)))


def merged(fingers):
    """One device for a group of fingers, oriented as the first one."""
    first = fingers[0]
    keys = ["w", *(key for key in GEOMETRY if any(key in one.params for one in fingers))]
    total = dict.fromkeys(keys, 0.0)
    for one in fingers:
        # A finger drawn the other way round brings its drain junction to the first one's source.
        swap = one.drain != first.drain
        for key in keys:
            total[key] += one.params.get(MIRROR.get(key, key) if swap else key, 0.0)
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    words += [f"{key}={number_text(total[key])}" for key in GEOMETRY if key in total]
    words += [f"w={number_text(total['w'])}", f"l={number_text(first.params['l'])}", f"nf={sum(one.count for one in fingers)}"]
    return " ".join(words)


def check_other(head, plain, line):
    if len(plain) < (2 if head == "x" else 3):
        raise Unreadable(f"line {line}: too few nets for an element")
    if head in "cr" and len(plain) == 3:
        number_of(plain[2], line)


def merge(text):
    """The merged netlist's lines, the number of fingers read and of devices written."""
    lines = logical_lines(text)
    if not any(line.strip() for _, line, _ in lines):
        raise Unreadable("the netlist is empty")
    out, groups, inside, subcircuits = [], {}, None, 0
    for line, joined, raw in lines:
        words = joined.split()
        if not words or words[0].startswith("*"):
            out.append(raw)
            continue

        head = words[0].lower()
        if head.startswith("."):
            if head not in CARDS:
                raise Unreadable(f"line {line}: a flat extracted netlist has no '{words[0]}' card")
            if head == ".subckt":
                if inside or len(words) < 2:
                    raise Unreadable(f"line {line}: a .subckt inside another one, or with no name")
                inside, subcircuits = words[1], subcircuits + 1
            elif head == ".ends":
                if not inside:
                    raise Unreadable(f"line {line}: .ends with no .subckt")
                inside = None
            out.append(raw)
            continue

        if not inside:
            raise Unreadable(f"line {line}: an element outside any .subckt")
        if head[0] not in "cdmqrx":
            raise Unreadable(f"line {line}: '{words[0]}' is no extracted device, resistor or capacitor")
        plain, params = element(words, line)
        if head[0] in "mx" and plain and MOS.search(plain[-1]):
            finger = Finger(words, plain, params, line)
            key = (inside, *finger.key())
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((finger, raw))
            continue
        check_other(head[0], plain, line)
        out.append(raw)

    if not subcircuits:
        raise Unreadable("no .subckt in the netlist")
    if inside:
        raise Unreadable(f"the netlist ends inside .subckt {inside}")
    text_lines, fingers = [], 0
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            fingers += sum(finger.count for finger, _ in group)
            text_lines += group[0][1] if len(group) == 1 else [merged([finger for finger, _ in group])]
        else:
            text_lines += item
    return text_lines, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("-o", "--out", help="merged netlist (default: standard output)")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        lines, fingers, devices = merge(text)
    except (OSError, UnicodeDecodeError, Unreadable) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # The input's own title line goes: this file is no longer Magic's.
    if lines and lines[0].lstrip().startswith("*"):
        lines = lines[1:]
    result = "\n".join([f"* Generated by tools/merge_fingers.py from {args.netlist}: parallel MOS fingers merged", *lines]) + "\n"
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(result)
    else:
        sys.stdout.write(result)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
