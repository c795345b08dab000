import pytest

from baflin import design
from baflin.layout import devices, lna_core, magic

TRACKS = {"A": 1000, "B": 2000}
CLEAR = 2 * lna_core.M3_HALF + lna_core.M3_SPACE


def riser(net, x, y, name):
    return {"net": net, "x": x, "y": y, "name": name}


def test_risers_apart_pass():
    risers = [riser("A", 0, 0, "a"), riser("B", CLEAR, 0, "b")]
    assert lna_core.clashes(risers, TRACKS) == []


@pytest.mark.parametrize("order", [0, 1])
def test_risers_one_unit_too_close_clash(order):
    risers = [riser("A", 0, 0, "a"), riser("B", CLEAR - 1, 0, "b")]
    if order:
        risers.reverse()
    assert len(lna_core.clashes(risers, TRACKS)) == 1


def test_risers_of_one_net_may_touch():
    assert lna_core.clashes([riser("A", 0, 0, "a"), riser("A", 10, 0, "b")], TRACKS) == []


def test_risers_far_apart_in_y_pass_and_near_clash():
    # a rises 0..1000 to track A, b comes down from 3000 to track B at 2000
    reach = 2 * lna_core.RISER_END + lna_core.M3_SPACE
    apart = [riser("A", 0, 0, "a"), riser("B", 0, 3000, "b")]
    assert lna_core.clashes(apart, TRACKS) == []
    near = [riser("A", 0, 2000 - reach + 1, "a"), riser("B", 0, 3000, "b")]
    assert lna_core.clashes(near, {"A": 1000, "B": 2000}) == [("a", "b")]


def test_riser_without_track_fails():
    with pytest.raises(magic.MagicError):
        lna_core.clashes([riser("C", 0, 0, "c")], TRACKS)


def test_free_x_skips_taken_places():
    plan = lna_core.Plan()
    plan.riser("A", 1000, 0, "a")
    assert plan.free_x([1000, 1000 + CLEAR - 1, 1000 + CLEAR], "b") == 1000 + CLEAR
    with pytest.raises(magic.MagicError):
        plan.free_x([1000], "b")


def test_via_under_least_size_fails():
    script = magic.Script("cell")
    with pytest.raises(magic.MagicError):
        script.via("via1", 0, 0, 51, 100)
    script.via("via1", 0, 0, 52, 52)


def test_missing_or_garbled_mag_fails(tmp_path):
    with pytest.raises(OSError):
        devices.geometry("nfet_01v8_lvt", tmp_path / "none.mag", (0, 0, 10, 10))
    garbled = tmp_path / "garbled.mag"
    garbled.write_text("magic\n<< metal1 >>\nrect 0 0 10 10\n")
    with pytest.raises((magic.MagicError, ValueError, KeyError)):
        devices.geometry("nfet_01v8_lvt", garbled, (0, 0, 10, 10))


def test_magic_failure_is_an_error(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("no_such_command\nquit -noprompt\n")
    with pytest.raises(magic.MagicError):
        magic.run(script, tmp_path)


@pytest.mark.parametrize("first, second", [("CN1", "CN0"), ("CN0", "CN1")])
def test_probe_again_with_other_sizes_matches_a_fresh_probe(tmp_path, first, second):
    cells, _ = design.load()
    committed = cells["lna_core"]["devices"]

    def resized(name):
        return [dict(device, w=21.1, l=21.1) if key == name else device for key, device in committed.items()]

    devices.probe(resized(first), tmp_path / "again")
    again = devices.probe(resized(second), tmp_path / "again")
    fresh = devices.probe(resized(second), tmp_path / "fresh")
    assert {key: (geo.width, geo.height) for key, geo in again.items()} == \
        {key: (geo.width, geo.height) for key, geo in fresh.items()}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cells, _ = design.load()
    cell = cells["lna_core"]
    geos = devices.probe(list(cell["devices"].values()), tmp_path_factory.mktemp("probe"))
    script = magic.Script("lna_core")
    plan = lna_core.Plan()
    place = lna_core.draw(script, cell, geos, plan)
    return cell, geos, plan, place


def test_each_switched_capacitor_has_a_full_width_strap_to_its_switch(drawn):
    cell, geos, plan, place = drawn
    pairs = lna_core.switches(cell["devices"])
    assert pairs == {"CN1": "MS1", "CN2": "MS2"}
    for capacitor, switch in pairs.items():
        net = cell["devices"][capacitor]["bot"]
        straps = [r for r in plan.risers if r["net"] == net]
        assert len(straps) == 1 and "span" in straps[0]
        assert 2 * straps[0]["half"] == lna_core.SWITCH_STRAP
        width = geos[devices.key(cell["devices"][switch])].width
        assert place[switch][0] < straps[0]["x"] < place[switch][0] + width


def test_every_ml2_finger_has_a_gate_contact_at_both_ends(drawn):
    cell, geos, _, _ = drawn
    geo = geos[devices.key(cell["devices"]["ML2"])]
    for finger in geo.fingers:
        for row in (geo.gates_top, geo.gates_bottom):
            assert any(pad[0] < finger[2] and finger[0] < pad[2] for pad in row)
