"""Deck templates and rendering"""

import string
from pathlib import Path

HERE = Path(__file__).parent

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class DeckError(Exception):
    pass


class DeckTemplate(string.Template):
    # ngspice uses braces and $ itself
    delimiter = "@"


def render(name, **values):
    text = (HERE / f"{name}.sp").read_text()
    try:
        deck = DeckTemplate(text).substitute(values)
    except KeyError as missing:
        raise DeckError(f"{name}.sp: no value for @{missing.args[0]}") from None
    except ValueError as error:
        raise DeckError(f"{name}.sp: {error}") from None
    if not deck.startswith("* "):
        raise DeckError(f"{name}.sp: a deck must start with its title line")
    return deck


def node(pin):
    return SUPPLY_NODES.get(pin, pin.lower())


def instance(cell, ports):
    return " ".join(node(pin) for pin in ports) + f" {cell}"


def number(value):
    return f"{value:.9g}"


def pwl(points):
    """A PWL source body from (time in s, volts) pairs; ngspice only warns on times that do not increase."""
    if not points:
        raise DeckError("a PWL source needs points")
    times = [time for time, _ in points]
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise DeckError(f"PWL times must increase: {earlier:.6g} s is followed by {later:.6g} s")
    if times[0] < 0:
        raise DeckError("PWL times must not be negative")
    return "pwl(" + " ".join(f"{number(time)} {number(volts)}" for time, volts in points) + ")"


def spice_list(values):
    return " ".join(number(value) for value in values)
