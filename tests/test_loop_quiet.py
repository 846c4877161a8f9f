import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def elements(lines):
    """Instance and capacitor lines as {name: what}, the cell or the value being the last token."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xc":
            found[words[0]] = words[-1]
    return found


def test_quiet_loop_deck_keeps_every_element_of_ldo_open():
    with open(os.path.join(ROOT, "cells", "ldo.spice")) as handle:
        text = handle.read()
    body = text.split(".subckt ldo_open", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    with open(os.path.join(ROOT, "benches", "loop_cg_quiet.sp")) as handle:
        deck = handle.read()
    joined = deck.split("* the cells of ldo_open", 1)[1].split("cload", 1)[0].splitlines()[1:]
    assert elements(joined) == elements(body)
    assert elements(body)


def test_elements_tells_a_missing_one():
    assert elements(["xa 1 2 cell", "cwire a 0 0.3p"]) != elements(["xa 1 2 cell"])
