#!/usr/bin/env python3
"""Typical Liberty without the default power groups that OpenSTA counts on top of complete conditions.

    python3 flow/power_groups.py KIT.lib OUT.lib
"""

import itertools
import re
import sys
from pathlib import Path


def block_end(text, start):
    """Index just past the brace that closes the group whose opening brace is at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError(f"unclosed group at character {start}")


def groups(text, keyword, start=0, end=None):
    """(start, end) of each `keyword (...) {` group between start and end, outer level only."""
    end = len(text) if end is None else end
    found = []
    pattern = re.compile(rf"\b{keyword}\s*\([^)]*\)\s*\{{")
    position = start
    while True:
        match = pattern.search(text, position, end)
        if not match:
            return found
        closing = block_end(text, match.end() - 1)
        found.append((match.start(), closing))
        position = closing


def attribute(group, name):
    match = re.search(rf'^\s*{name}\s*:\s*"?([^";]*)"?\s*;', group[group.index("{") + 1:], re.M)
    return match.group(1) if match else None


def condition(when):
    """A Python function of a state dictionary for a Liberty boolean expression."""
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", when)))
    expression = when.replace("!", " not ").replace("*", " and ").replace("&", " and ")
    expression = expression.replace("+", " or ").replace("|", " or ")
    if re.search(r"[^\w\s()]", expression):
        raise ValueError(f"cannot read the condition {when!r}")
    code = compile(expression.strip(), when, "eval")
    return names, lambda state: bool(eval(code, {}, state))


def reachable(state):
    reset = state.get("RESET_B", 1)
    q = state.get("Q")
    q_n = state.get("Q_N")
    if q is not None and q_n is not None and q == q_n:
        return False
    return reset or (q != 1 and q_n != 0)


def complete(whens):
    """True when the conditions cover every reachable state of their variables.

    Liberty applies a group without `when` only in the states that no condition covers, but
    OpenSTA adds it at a duty of 1. Where the conditions are complete the default group is
    therefore pure double counting, and only there is it dropped.
    """
    tests = [condition(when) for when in whens]
    names = sorted({name for found, _ in tests for name in found})
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        if reachable(state) and not any(test(state) for _, test in tests):
            return False
    return True


def without_counted_defaults(text):
    """The Liberty text less those default groups, and the cell/pin names changed."""
    cuts = []
    changed = []
    for cell_start, cell_end in groups(text, "cell"):
        cell = re.match(r"cell\s*\(\s*\"?([^\")]+)", text[cell_start:]).group(1)
        for pin_start, pin_end in groups(text, "pin", cell_start + 1, cell_end - 1):
            pin_text = text[pin_start:pin_end]
            if attribute(pin_text, "direction") != "input":
                continue
            powers = groups(text, "internal_power", pin_start + 1, pin_end - 1)
            whens = [attribute(text[a:b], "when") for a, b in powers]
            defaults = [span for span, when in zip(powers, whens)
                        if when is None and attribute(text[span[0]:span[1]], "related_pin") is None]
            conditions = [when for when in whens if when is not None]
            if defaults and conditions and complete(conditions):
                cuts.extend(defaults)
                pin = re.match(r"pin\s*\(\s*\"?([^\")]+)", pin_text).group(1)
                changed.append(f"{cell}/{pin}")
    for start, end in sorted(cuts, reverse=True):
        text = text[:start] + text[end:]
    return text, changed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: power_groups.py KIT.lib OUT.lib")
    text, changed = without_counted_defaults(Path(sys.argv[1]).read_text())
    if not any(name.startswith("sg13g2_dfrbpq_1/") for name in changed):
        sys.exit(f"no counted default group on sg13g2_dfrbpq_1 in {sys.argv[1]}")
    Path(sys.argv[2]).write_text(text)
    print(f"default groups dropped on {len(changed)} pins: " + " ".join(changed))


if __name__ == "__main__":
    main()
