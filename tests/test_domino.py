import collections

import pytest

from warden import pcells
from warden import template as t
from warden.layout import domino

parallel, series = domino.parallel, domino.series
# the later networks of the architecture's cell table, drawn by the same generator
NETWORKS = {
    "OR2": parallel("A", "B"),
    "OR4": parallel("A", "B", "C", "D"),
    "OR8": parallel(*[f"A{index}" for index in range(8)]),
    "AO21": parallel(series("A", "B"), "C"),
    "MAJ3": parallel(series(parallel("A", "B"), "C"), series("A", "B")),
}


def device_key(name, upper, lower):
    return (name, frozenset((upper, lower)))


@pytest.mark.parametrize("network", NETWORKS.values(), ids=NETWORKS.keys())
def test_chains_hold_every_device_once(network):
    devices = domino.network_devices(network)
    found = []
    for nets, inputs in domino.network_chains(devices):
        assert len(nets) == len(inputs) + 1
        found += [device_key(name, upper, lower) for name, upper, lower in zip(inputs, nets, nets[1:])]
    assert collections.Counter(found) == collections.Counter(device_key(*device) for device in devices)


@pytest.mark.parametrize("name", ["OR2", "OR4", "OR8", "AO21"])
def test_single_chain_starts_on_n_foot(name):
    chains = domino.network_chains(domino.network_devices(NETWORKS[name]))
    assert len(chains) == 1
    assert chains[0][0][0] == "N_FOOT"


def test_series_group_makes_inner_node():
    devices = domino.network_devices(NETWORKS["AO21"])
    assert ("A", "N_DYN", "N_SERIES1") in devices
    assert ("B", "N_SERIES1", "N_FOOT") in devices
    assert ("C", "N_DYN", "N_FOOT") in devices


def test_two_odd_pairs_give_two_chains():
    devices = [("A", "N_DYN", "N_FOOT"), ("B", "N_DYN", "N_SERIES1"), ("C", "N_DYN", "N_SERIES2")]
    chains = domino.network_chains(devices)
    assert len(chains) == 2
    assert chains[0][0][0] == "N_FOOT"
    assert sum(len(inputs) for _, inputs in chains) == len(devices)


@pytest.mark.parametrize("group", [("parallel", ()), ("series", ())], ids=["empty_parallel", "empty_series"])
def test_empty_group_raises(group):
    with pytest.raises(pcells.LayoutError, match="empty"):
        domino.network_devices(group)


def test_unknown_group_raises():
    with pytest.raises(pcells.LayoutError, match="parallel or series, not 'nokit'"):
        domino.network_devices(("nokit", ("A", "B")))


def test_network_without_n_foot_chain_raises():
    with pytest.raises(pcells.LayoutError, match="no chain that starts on N_FOOT"):
        domino.pdn_chains(NETWORKS["MAJ3"])


@pytest.mark.parametrize("generator", [domino.dom, domino.sdom], ids=["DOM_OR2", "SDOM_OR2"])
def test_dynamic_diffusions_span_the_row(generator, load):
    cell = load(generator.__name__.upper() + "_OR2")
    names = {text.string: (text.x, text.y) for text in cell.texts("Metal1.text")}
    activ = cell.region("Activ") - cell.region("NWell") - cell.region("pSD")
    for net in ("N_DYN", "N_FOOT"):
        x, y = names[net]
        box = next(polygon.bbox() for polygon in activ.each() if polygon.bbox().contains(x, y))
        assert (box.bottom, box.top) == (t.NMOS_BOTTOM, t.NMOS_TOP)


def test_inner_net_on_two_columns_raises(monkeypatch):
    chain = (["N_FOOT", "N_SERIES1", "N_DYN", "N_SERIES1"], ["A", "B", "C"])
    monkeypatch.setattr(domino, "network_chains", lambda devices: [chain])
    with pytest.raises(pcells.LayoutError, match="N_SERIES1 lie on two columns"):
        domino.pdn_chains(NETWORKS["OR2"])


def test_short_keeper_raises():
    sizes = dict(domino.SIZES, keeper_length=300)
    with pytest.raises(pcells.LayoutError, match="does not reach over MN3"):
        domino.sdom(sizes=sizes)


@pytest.mark.parametrize("length", [t.POLY_WIDTH, 260, 400])
def test_clock_track_fits_every_delay_length(length):
    sizes = dict(domino.SIZES, delay_length=length)
    builder = domino.sdom(sizes=sizes)
    assert builder.width % t.SITE_WIDTH == 0


def test_pin_pad_off_track_raises(monkeypatch):
    monkeypatch.setattr(domino, "nearest_track", lambda x: x + 1)
    with pytest.raises(pcells.LayoutError, match="Metal2 tracks"):
        domino.dom()


def footer_devices(nets, gates):
    return collections.Counter(device_key(gate, upper, lower) for gate, upper, lower in zip(gates, nets, nets[1:]))


def test_single_fingers_keep_the_footer_strip():
    assert domino.footer_order(1, 1) == (["N_STACK", "N_FOOT", "N_STACK", "VSS"], ["Y", "CLK", "CLK"])


@pytest.mark.parametrize("clock, stack", [(1, 2), (2, 1), (2, 2), (3, 2), (2, 3), (4, 4)])
def test_footer_strip_holds_every_finger_once(clock, stack):
    nets, gates = domino.footer_order(clock, stack)
    assert gates == ["Y"] + ["CLK"] * (clock + stack)
    assert footer_devices(nets, gates) == collections.Counter({
        device_key("Y", "N_STACK", "N_FOOT"): 1,
        device_key("CLK", "N_FOOT", "N_STACK"): clock,
        device_key("CLK", "N_STACK", "VSS"): stack,
    })


def test_trail_from_an_even_net_with_odd_ones_is_refused():
    edges = [("CLK", "N_FOOT", "N_STACK"), ("CLK", "N_STACK", "VSS")]
    assert domino.euler_trail(edges, "N_STACK") is None
    assert domino.euler_trail(edges, "N_FOOT") == ["N_STACK", "VSS"]
    assert domino.euler_trail(edges, "VSS") == ["N_STACK", "N_FOOT"]


def test_trail_over_two_pieces_is_refused():
    edges = [("CLK", "N_FOOT", "N_STACK"), ("CLK", "VSS", "N_BUF"), ("CLK", "VSS", "N_BUF")]
    assert domino.euler_trail(edges, "N_FOOT") is None


@pytest.mark.parametrize("fingers, message", [
    ({"MN5": 2}, "not of MN5"),
    ({"MNA": 2, "MN2": 2}, "not of MNA"),
    ({"MN2": 0}, "MN2 must be whole numbers"),
    ({"MPO": 1.5}, "MPO must be whole numbers"),
])
def test_fingers_the_generator_cannot_draw_raise(fingers, message):
    with pytest.raises(pcells.LayoutError, match=message):
        domino.sdom(fingers=fingers)


def gate_count(cell):
    return len(list((cell.region("GatPoly") & cell.region("Activ")).each()))


FINGERED = [{"MN4": 2}, {"MN2": 2, "MN4": 2}, {"MN2": 2, "MN4": 1}, {"MN2": 3, "MN4": 2},
            {"MN2": 2, "MN4": 2, "MPO": 2}, {"MPO": 3}]


@pytest.mark.parametrize("fingers", FINGERED, ids=lambda fingers: "_".join(f"{k}{v}" for k, v in fingers.items()))
def test_fingered_stage_draws_each_finger_with_clean_implant_and_metal1(fingers, tmp_path):
    from conftest import CellLayout
    path = tmp_path / "SDOM_OR2.gds"
    domino.sdom(fingers=fingers).write(path)
    cell = CellLayout(path, "SDOM_OR2")
    assert gate_count(cell) == 18 + sum(count - 1 for count in fingers.values())
    implant = cell.region("pSD")
    assert implant.space_check(t.PSD_SPACE).is_empty()
    assert implant.notch_check(t.PSD_SPACE).is_empty()
    assert cell.region("Metal1").space_check(t.METAL1_SPACE).is_empty()
    assert cell.region("Metal1").notch_check(t.METAL1_SPACE).is_empty()
