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


# Bias row

def one_net(plan, net, *xs):
    for x in xs:
        plan.riser(net, x, 0, f"{net}.{x}")


@pytest.mark.parametrize("order", [0, 1])
def test_bias_tracks_just_clear_share_a_row_and_one_unit_closer_do_not(order):
    # a net's track runs 10 past its riser's metal on either side
    reach = lna_core.M3_HALF + 10
    apart = 2 * reach + lna_core.BIAS_TRACK_SPACE
    for gap, rows in ((apart, 1), (apart - 1, 2)):
        plan = lna_core.Plan(lna_core.BIAS_TRACK_HALF)
        nets = [("A", 0), ("B", gap)]
        for net, x in (nets[::-1] if order else nets):
            one_net(plan, net, x)
        track_y = lna_core.pack_tracks(plan, 0)
        assert len(set(track_y.values())) == rows
        assert max(track_y.values()) == -lna_core.BIAS_TRACK_HALF


def test_overlapping_bias_nets_take_rows_and_a_later_net_reuses_the_first():
    plan = lna_core.Plan(lna_core.BIAS_TRACK_HALF)
    one_net(plan, "A", 0, 1000)
    one_net(plan, "B", 500)
    one_net(plan, "C", 2000)
    plan.strap("VDD", 3000, 0, 500, "strap", lna_core.M3_HALF)
    track_y = lna_core.pack_tracks(plan, 0)
    pitch = 2 * lna_core.BIAS_TRACK_HALF + lna_core.BIAS_TRACK_SPACE
    assert track_y == {"A": -lna_core.BIAS_TRACK_HALF, "B": -lna_core.BIAS_TRACK_HALF - pitch,
                       "C": -lna_core.BIAS_TRACK_HALF}


def test_a_riser_down_may_pass_under_a_strap_wholly_above_it():
    plan = lna_core.Plan()
    plan.strap("VDD", 0, 1000, 2000, "strap", lna_core.M3_HALF)
    highest = 1000 - 2 * lna_core.RISER_END - lna_core.M3_SPACE
    assert plan.free_x([0], "riser", below=highest) == 0
    with pytest.raises(magic.MagicError):
        plan.free_x([0], "riser", below=highest + 1)
    with pytest.raises(magic.MagicError):
        plan.free_x([0], "riser")


def test_to_rail_refuses_a_net_without_a_rail_and_plans_vdd_metal3():
    rails = {"VSS": ("metal2", (0, 100)), "VDD": ("metal3", (200, 300))}
    plan = lna_core.Plan()
    with pytest.raises(magic.MagicError):
        lna_core.to_rail(magic.Script("cell"), plan, "NB", 0, -500, "M.d", rails)
    lna_core.to_rail(magic.Script("cell"), plan, "VSS", 0, -500, "M.s", rails)
    assert plan.risers == []
    lna_core.to_rail(magic.Script("cell"), plan, "VDD", 0, -500, "M.s", rails)
    assert plan.risers[0]["span"] == (-500, 200)


def test_bias_devices_follow_the_description_and_refuse_a_capacitor():
    cells, _ = design.load()
    committed = cells["lna_core"]["devices"]
    names = lna_core.bias_devices(committed)
    assert names[0] == "MC1" and names[-1] == "MCB" and len(names) == 26
    with pytest.raises(magic.MagicError):
        lna_core.bias_devices({**committed, "CX": dict(committed["CN0"])})


def test_bias_row_starts_one_gap_right_of_the_drop(drawn):
    cell, geos, _, place = drawn
    described = cell["devices"]
    head = geos[devices.key(described["RB1"])].ends[0]
    drop = place["RB1"][0] + (head[0] + head[2]) // 2
    assert lna_core.bias_left(described, geos, place) == drop + lna_core.BIAS_GAP
    on_track = {**described, "RB1": dict(described["RB1"], p="RFIN")}
    assert lna_core.bias_left(on_track, geos, place) == lna_core.ROW_START


def bias_mos(drawn, name, **changes):
    cell, geos, _, _ = drawn
    geo = geos[devices.key(cell["devices"][name])]
    device = dict(cell["devices"][name], **changes)
    rails = {"VSS": ("metal2", (0, 100)), "VDD": ("metal3", (200, 300))}
    plan = lna_core.Plan(lna_core.BIAS_TRACK_HALF)
    lna_core.wire_bias_mos(magic.Script("cell"), plan, name, device, geo, 0, -5000, rails)
    return plan


@pytest.mark.parametrize("name, changes", [
    ("MC2", {"g": "VDD"}),
    ("MC2", {"s": "VDD", "d": "VSS"}),
    ("MC2", {"b": "NB"}),
    ("MU2", {"s": "NS"}),
    ("MU2", {"nf": 2}),
])
def test_bias_mos_refuses_what_it_cannot_wire(drawn, name, changes):
    with pytest.raises(magic.MagicError):
        bias_mos(drawn, name, **changes)


def test_bias_mos_puts_the_supply_terminal_on_top(drawn):
    # MSR's drain is on VSS and its source carries its own well, so only the source and gate come down
    plan = bias_mos(drawn, "MSR")
    assert sorted(r["name"] for r in plan.risers) == ["MSR.g", "MSR.s"]
    plan = bias_mos(drawn, "MC2")
    assert sorted((r["name"], r["net"]) for r in plan.risers) == [("MC2.d", "PG"), ("MC2.g", "NG"), ("MC2.s", "NS")]


@pytest.mark.parametrize("nets, risers", [({"p": "NS", "n": "VSS"}, ["RC.p"]), ({"p": "VSS", "n": "NS"}, ["RC.n"])])
def test_bias_resistor_takes_its_supply_end_on_top(drawn, nets, risers):
    cell, geos, _, _ = drawn
    device = dict(cell["devices"]["RC"], **nets)
    geo = geos[devices.key(device)]
    plan = lna_core.Plan(lna_core.BIAS_TRACK_HALF)
    rails = {"VSS": ("metal2", (0, 100)), "VDD": ("metal3", (200, 300))}
    lna_core.wire_bias_resistor(magic.Script("cell"), plan, "RC", device, geo, 0, -5000, rails)
    assert [r["name"] for r in plan.risers] == risers
    assert plan.risers[0]["y"] < -5000 + geo.height // 2


@pytest.mark.parametrize("nets", [{"b": "NS"}, {"p": "VDD", "n": "VSS"}])
def test_bias_resistor_refuses_a_body_off_vss_or_two_supplies(drawn, nets):
    cell, geos, _, _ = drawn
    device = dict(cell["devices"]["RC"], **nets)
    rails = {"VSS": ("metal2", (0, 100)), "VDD": ("metal3", (200, 300))}
    with pytest.raises(magic.MagicError):
        lna_core.wire_bias_resistor(magic.Script("cell"), lna_core.Plan(), "RC", device, geos[devices.key(device)],
                                    0, -5000, rails)


@pytest.fixture(scope="module")
def bias_drawn(drawn):
    cell, geos, _, _ = drawn
    bias = lna_core.Plan(lna_core.BIAS_TRACK_HALF)
    place = lna_core.draw(magic.Script("lna_core"), cell, geos, lna_core.Plan(), bias)
    return cell, geos, bias, place


def test_bias_row_hangs_under_the_rails_over_its_own_channel(bias_drawn):
    cell, geos, bias, place = bias_drawn
    names = lna_core.bias_devices(cell["devices"])
    tops = [place[name][1] + geos[devices.key(cell["devices"][name])].height for name in names]
    assert max(tops) < -magic.um(6.5)
    bottom = min(place[name][1] for name in names)
    track_y = lna_core.pack_tracks(bias, bottom - magic.um(1.0))
    assert max(track_y.values()) + lna_core.BIAS_TRACK_HALF < bottom
    assert lna_core.clashes(bias.risers, track_y, bias.track_half) == []
    by_row = {}
    for net, y in track_y.items():
        by_row.setdefault(y, []).append(lna_core.track_span(bias, net, track_y))
    for spans in by_row.values():
        spans.sort()
        assert all(a[2] + lna_core.BIAS_TRACK_SPACE <= b[0] for a, b in zip(spans, spans[1:]))


def test_nb_drops_from_rb1_and_iref_is_at_mu1(bias_drawn):
    _, _, bias, _ = bias_drawn
    assert [r["name"] for r in bias.risers if r["net"] == "NB"][0] == "RB1.p"
    assert lna_core.first_riser(bias, "IREF") == "MU1.d"
    with pytest.raises(magic.MagicError):
        lna_core.first_riser(bias, "RFIN")


def test_a_port_on_no_drawn_metal_fails(drawn):
    cell, geos, _, _ = drawn
    with pytest.raises(magic.MagicError, match="EXTRA"):
        lna_core.draw(magic.Script("lna_core"), dict(cell, ports=[*cell["ports"], "EXTRA"]), geos)


# The lever search met a CN0 of 7.63 um a side, too small for a wide RFIN riser beside its VSS tongue
def test_a_small_cn0_is_drawn(tmp_path):
    from baflin.layout import build
    build.script_text("lna_core", design.ROOT / "tests" / "cases" / "sizings" / "small_cn0.json", tmp_path)
