#!/usr/bin/env python3
"""Report node names that differ only in case within one netlist scope.

SPICE folds case, so `DUMP` and `dump` in one subcircuit are one net even when they were meant as
two. Usage: netcase.py FILE... ; exit 1 when a pair is found, 2 when a file can't be read.
The first line of a deck (*.sp) is its title and is not read.
"""
import re
import sys

# nodes by element letter: how many tokens after the name are nodes (None: all up to the model)
NODE_COUNT = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4,
              "f": 2, "h": 2, "q": 3, "s": 4, "w": 2, "t": 4}


def logical_lines(text, deck=False):
    """Join continuation lines and drop comments (and a deck's title line)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if deck and number == 1:
            continue
        line = raw.split("$ ")[0].split(" ;")[0].split("\t;")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def nodes_of(line):
    tokens = [t for t in re.split(r"[\s()]+", line) if t]
    name = tokens[0]
    kind = name[0].lower()
    rest = [t for t in tokens[1:] if "=" not in t and not t.startswith("{")]
    if kind == "x":
        return rest[:-1]
    if kind == "a":
        return [t.strip("[]") for t in rest[:-1] if t.strip("[]")]
    count = NODE_COUNT.get(kind)
    return rest[:count] if count else []


def scopes(text, deck=False):
    """Yield (scope name, [(line number, node)]) for the top level and every subcircuit."""
    top, stack, current = [], [], None
    control = False
    for number, line in logical_lines(text, deck):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if control or word.startswith("."):
            if word == ".subckt":
                parts = [t for t in line.split()[2:] if "=" not in t]
                stack.append(current)
                current = (line.split()[1], [(number, p) for p in parts])
            elif word == ".ends" and current is not None:
                yield current
                current = stack.pop()
            continue
        target = current[1] if current is not None else top
        target.extend((number, n) for n in nodes_of(line))
    yield ("(top level)", top)


def collisions(text, deck=False):
    found = []
    for scope, nodes in scopes(text, deck):
        spellings = {}
        for number, node in nodes:
            spellings.setdefault(node.lower(), {}).setdefault(node, number)
        for variants in spellings.values():
            if len(variants) > 1:
                found.append((scope, sorted(variants.items(), key=lambda kv: kv[1])))
    return found


def main(paths):
    if not paths:
        print("netcase: no files given", file=sys.stderr)
        return 2
    bad = 0
    for path in paths:
        try:
            text = open(path, encoding="utf-8").read()
        except OSError as err:
            print(f"netcase: {err}", file=sys.stderr)
            return 2
        for scope, variants in collisions(text, deck=path.endswith(".sp")):
            bad += 1
            where = ", ".join(f"'{n}' (line {line})" for n, line in variants)
            print(f"{path}: {scope}: one net under several spellings: {where}")
    print(f"netcase: {len(paths)} files, {bad} names equal but for case")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
