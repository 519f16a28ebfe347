"""Reads the figures that a bench printed: every line `name = number` (ngspice's meas and print,
a script's print, the model's $display), the last value of a name winning."""
import re

LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(text):
    """{name: value} of every `name = number` line in text."""
    return {m.group(1): float(m.group(2)) for m in LINE.finditer(text)}
