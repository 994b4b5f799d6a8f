import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^X?(M\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)
UNITS = {"u": 1e3, "n": 1.0}


class NetlistError(ValueError):
    pass


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+)([un])", text)
    if not match:
        raise NetlistError(f"size {text!r} is not in u or n")
    return round(float(match.group(1)) * UNITS[match.group(2)])


def devices(text, subckt):
    """{device: (model, w, l)} of one subcircuit, in nm."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", subckt] or words[:2] == [".subckt", subckt]:
            inside = True
        elif words and words[0].lower() == ".ends":
            if inside:
                break
        elif inside and words and not line.startswith("*"):
            match = DEVICE.match(line)
            if not match:
                raise NetlistError(f"{subckt}: unread line {line!r}")
            name, model, width, length = match.groups()
            found[name] = (model, nanometres(width), nanometres(length))
    if not found:
        raise NetlistError(f"no devices of {subckt}")
    return found


CELL = (ROOT / "cells" / "SDOM_OR2.cdl").read_text()
STAGES = (ROOT / "benches" / "domino" / "stages.inc").read_text()


@pytest.mark.parametrize("subckt", ["OR2_NINE_DEVICE", "OR2_MN5_ON_CLK"])
def test_bench_stages_follow_the_cell(subckt):
    cell = devices(CELL, "SDOM_OR2")
    stage = devices(STAGES, subckt)
    assert set(stage) <= set(cell)
    assert {name: cell[name] for name in stage} == stage


def test_size_mismatch_is_seen():
    changed = re.sub(r"^(MPK .* l=)\S+", r"\g<1>2u", CELL, flags=re.MULTILINE)
    assert changed != CELL
    assert devices(changed, "SDOM_OR2")["MPK"] != devices(CELL, "SDOM_OR2")["MPK"]


@pytest.mark.parametrize("text, match", [
    ("", "no devices"),
    (".SUBCKT SDOM_OR2 A\nMPK a b c d sg13_lv_pmos w=1.12 l=600n\n.ENDS\n", "not in u or n"),
    (".SUBCKT SDOM_OR2 A\nMPK a b c sg13_lv_pmos\n.ENDS\n", "unread line"),
], ids=["empty", "size_without_unit", "garbled_line"])
def test_bad_netlist_raises(text, match):
    with pytest.raises(NetlistError, match=match):
        devices(text, "SDOM_OR2")
