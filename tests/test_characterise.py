import re
from pathlib import Path

import pytest

from ifmux_forge import catalogue
from ifmux_forge.characterise import arcs, liberty, run, spice, tables
from ifmux_forge.characterise.decks import Cell, Edge, TransitionDeck
from ifmux_forge.characterise.tables import Point
from ifmux_forge.errors import ForgeError

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = catalogue.load(ROOT / "cells/catalogue.toml")


def arc_labels(name):
    return [arc.label() for arc in arcs.arcs_of(ENTRIES[name])]


# Measures read back

OUTPUT = """
Circuit: * ifx_fsf1_1 typ_1p20V_25C A at 0.3294 ns
Warning: Model issue on line 344 :
d0_0                =  8.187048e-10 targ=  1.293205e-09 trig=  4.745000e-10
S0_0                =  2.149449e-10 targ=  9.000000e-10 trig=  6.850551e-10
q0_0_vdd0           =   -3.65150e-13 from=  1.02000e-08 to=  2.00000e-08
"""


def test_measures_are_read_by_name():
    values = spice.parse(OUTPUT)
    assert values["d0_0"] == 8.187048e-10
    assert values["s0_0"] == 2.149449e-10
    assert spice.measured(values, ["q0_0_vdd0", "D0_0"]) == [-3.65150e-13, 8.187048e-10]


@pytest.mark.parametrize("line", ["d0_3 = failed", "d0_3                =  failed"])
def test_failed_measure_is_named(line):
    with pytest.raises(spice.SpiceError, match="measure d0_3 not taken"):
        spice.parse(OUTPUT + line + "\n", "fsf1.cir")


def test_error_line_fails():
    with pytest.raises(spice.SpiceError, match="Error: unknown subckt"):
        spice.parse(OUTPUT + "Error: unknown subckt: x0 out0 in vdd0 vss ifx_nocell_1\n")


def test_exit_status_fails():
    with pytest.raises(spice.SpiceError, match="exit status 1"):
        spice.parse(OUTPUT, "fsf1.cir", 1)


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="measure b0_0_vdd0 not printed"):
        spice.measured(spice.parse(OUTPUT), ["d0_0", "b0_0_vdd0"])


def test_garbled_output_fails_where_measures_are_expected():
    values = spice.parse("Segmentation fault in the output stage\n%%%%\n")
    assert values == {}
    with pytest.raises(spice.SpiceError, match="measure d0_0, s0_0 not printed"):
        spice.measured(values, ["d0_0", "s0_0"])


def test_kit_without_models_is_refused(tmp_path):
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    with pytest.raises(spice.SpiceError, match="MOS corner library is missing"):
        spice.header(corner, tmp_path / "nokit")
    with pytest.raises(spice.SpiceError, match="PSP model library is missing"):
        spice.spiceinit(tmp_path / "nokit")


# Corners of the limits file

TWO_CORNERS = """
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_of_the_limits_file():
    found = run.corners(ROOT / "signoff/ifx.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("typ_1p20V_25C", "tt", 1.2, 25.0), ("slow_1p08V_125C", "ss", 1.08, 125.0)]
    assert found[0].library == "ifx_typ_1p20V_25C"


@pytest.mark.parametrize("chosen, names", [
    (["typ"], ["typ_1p20V_25C"]),
    (["slow"], ["slow_1p08V_125C"]),
    (["slow", "typ"], ["typ_1p20V_25C", "slow_1p08V_125C"]),
    (None, ["typ_1p20V_25C", "slow_1p08V_125C"]),
])
def test_corners_picked_by_first_word(tmp_path, chosen, names):
    assert [corner.name for corner in run.corners(limits(tmp_path, TWO_CORNERS), chosen)] == names


def test_unknown_corner_is_named(tmp_path):
    with pytest.raises(ForgeError, match="no corner named fast; it has typ_1p20V_25C, slow_1p08V_125C"):
        run.corners(limits(tmp_path, TWO_CORNERS), ["typ", "fast"])


def test_limits_without_corner_fail(tmp_path):
    with pytest.raises(ForgeError, match=r"no \[\[corner\]\] to characterise"):
        run.corners(limits(tmp_path, 'kind = "cells"\n'))


def test_garbled_limits_fail(tmp_path):
    with pytest.raises(ForgeError, match="garbled limits file"):
        run.corners(limits(tmp_path, TWO_CORNERS + "[[corner]\nname = \n"))


def test_corner_without_vdd_fails(tmp_path):
    with pytest.raises(ForgeError, match="vdd"):
        run.corners(limits(tmp_path, TWO_CORNERS.replace("vdd = 1.08\n", "")))


# Arcs of the catalogue cells

ARCS = {
    "ifx_einvn_1": [
        "A rise combinational fall (TE_B=0)", "A fall combinational rise (TE_B=0)",
        "TE_B rise disable fall (A=0)", "TE_B fall enable rise (A=0)",
        "TE_B rise disable rise (A=1)", "TE_B fall enable fall (A=1)"],
    "ifx_ebufn_2": [
        "A rise combinational rise (TE_B=0)", "A fall combinational fall (TE_B=0)",
        "TE_B rise disable rise (A=0)", "TE_B fall enable fall (A=0)",
        "TE_B rise disable fall (A=1)", "TE_B fall enable rise (A=1)"],
    "ifx_fsf1_1": [
        "A rise combinational fall (B=1)", "A fall combinational rise (B=1)",
        "B rise combinational rise (A=0)", "B fall combinational fall (A=0)"],
    "ifx_fsf2_1": [
        "A rise combinational fall (B=0)", "A fall combinational rise (B=0)",
        "B rise combinational rise (A=1)", "B fall combinational fall (A=1)"],
    "ifx_gdimux2_1": [
        "A0 rise combinational rise (A1=0 S=0)", "A0 fall combinational fall (A1=0 S=0)",
        "A0 rise combinational rise (A1=1 S=0)", "A0 fall combinational fall (A1=1 S=0)",
        "A1 rise combinational rise (A0=0 S=1)", "A1 fall combinational fall (A0=0 S=1)",
        "A1 rise combinational rise (A0=1 S=1)", "A1 fall combinational fall (A0=1 S=1)",
        "S rise combinational rise (A0=0 A1=1)", "S fall combinational fall (A0=0 A1=1)",
        "S rise combinational fall (A0=1 A1=0)", "S fall combinational rise (A0=1 A1=0)"],
}


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_arcs_of_every_catalogue_cell(name):
    assert name in ARCS, f"{name} is new in the catalogue; list its arcs here"
    assert arc_labels(name) == ARCS[name]


@pytest.mark.parametrize("name", ["ifx_einvn_1", "ifx_ebufn_2"])
def test_three_state_arcs(name):
    found = arcs.arcs_of(ENTRIES[name])
    enable = [arc for arc in found if arc.kind == "enable"]
    disable = [arc for arc in found if arc.kind == "disable"]

    # TE_B low drives the output, so enabling is its fall
    assert len(enable) == len(disable) == 2
    assert {(arc.pin, arc.edge) for arc in enable} == {("TE_B", "fall")}
    assert {(arc.pin, arc.edge) for arc in disable} == {("TE_B", "rise")}

    # An enable arc is named by the level it reaches and a disable arc by the level it leaves, as in
    # Liberty, where cell_rise of a disable group is 0 to Z.
    for arc in enable + disable:
        level = arcs.output_of(ENTRIES[name], {**arc.state, "TE_B": False})
        reached, left = ("rise", "fall") if level else ("fall", "rise")
        assert arc.output == (reached if arc.kind == "enable" else left)


@pytest.mark.parametrize("name, pin, expected", [
    ("ifx_fsf1_1", "B", "positive_unate"),
    ("ifx_fsf1_1", "A", "negative_unate"),
    ("ifx_ebufn_2", "A", "positive_unate"),
    ("ifx_einvn_1", "A", "negative_unate"),
    ("ifx_gdimux2_1", "A0", "positive_unate"),
    ("ifx_gdimux2_1", "S", "non_unate"),
])
def test_sense(name, pin, expected):
    found = [arc for arc in arcs.arcs_of(ENTRIES[name]) if arc.pin == pin and arc.kind == "combinational"]
    assert arcs.sense(found) == expected


# Side states

@pytest.mark.parametrize("order", ["slower delay first", "slower delay second"])
def test_each_entry_keeps_its_own_largest_in_either_order(order):
    # the state with the shorter delay has the longer transition and the larger energy
    first, second = Point(0.41, 0.018, 0.0155), Point(0.37, 0.030, 0.0172)
    if order == "slower delay second":
        first, second = second, first
    table = tables.Table("S", "combinational", "rise", list(tables.SLEWS), [0.001])
    table.keep(6, 0, first)
    table.keep(6, 0, second)
    assert (table.delay[6][0], table.transition[6][0], table.energy[6][0]) == (0.41, 0.030, 0.0172)


def test_every_side_state_gets_the_full_table(tmp_path, monkeypatch):
    # odd deck groups are slower, even ones have the longer transitions
    def crossed(name, text):
        found = fake_values(name, text)
        group = re.search(r"_(?:corner|full)_(\d+)_", name)
        if group is None:
            return found
        group = int(group.group(1))
        for key in found:
            if key.startswith("d"):
                found[key] = 2e-10 if group % 2 else 1e-10
            elif key.startswith("s"):
                found[key] = 1e-9 if group % 2 else 2e-9
        return found

    records, _ = fake_flow(tmp_path, monkeypatch, crossed)
    found = {(table["pin"], table["output"]): table for table in records["ifx_gdimux2_1"]["tables"]}
    assert sorted(found[("S", "rise")]["sides"]) == ["A0=0 A1=1", "A0=1 A1=0"]
    for table in found.values():
        assert len(table["sides"]) == 2
        assert {value for row in table["delay"] for value in row} == {0.2}
        assert {value for row in table["transition"] for value in row} == {2.0}


# Load axis

LIMIT = tables.SLEWS[-1]


def straight(first, last, top, load):
    return first + (last - first) * (load - tables.FIRST_LOAD) / (top - tables.FIRST_LOAD)


def test_top_kept_at_the_limit():
    assert tables.fit_top(0.3, 1.1, LIMIT) == 0.3


def test_top_shrunk_just_past_the_limit():
    first, last = 1.1, LIMIT + 0.01
    top = tables.fit_top(0.3, first, last)
    assert top < 0.3
    assert top == pytest.approx(round(top, 3), abs=1e-12)
    assert straight(first, last, 0.3, top) <= LIMIT
    assert top == pytest.approx(0.291)


@pytest.mark.parametrize("first, last", [(3.0, 2.6), (LIMIT + 0.1, LIMIT + 0.5), (LIMIT + 0.005, LIMIT + 0.5)])
def test_transition_past_the_limit_at_the_first_load_fails(first, last):
    with pytest.raises(ForgeError, match="past the last input index"):
        tables.fit_top(0.3, first, last)


def test_transition_at_the_limit_at_the_first_load_fits():
    assert tables.fit_top(0.3, LIMIT, LIMIT + 0.5) == 0.001


@pytest.mark.parametrize("name, drive, axis", [
    ("ifx_gdimux2_1", 1, [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]),
    ("ifx_ebufn_2", 2, [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]),
])
def test_load_axis(name, drive, axis):
    assert tables.drive(name) == drive
    assert tables.first_top(name) == pytest.approx(0.3 * drive)
    assert tables.load_axis(tables.first_top(name)) == pytest.approx(axis)


# Deck count

def fake_values(name, text):
    """Measures of one deck, made up so that every side state is kept and the top load is shrunk every round."""
    group = re.search(r"_(?:corner|full)_(\d+)_", name)
    found = {}
    for measure in re.findall(r"^\.meas tran (\S+)", text, re.MULTILINE):
        load = re.match(r"[ds]\d+_(\d+)", measure)
        if measure.startswith("d"):
            slower = int(load.group(1)) % 2 == int(group.group(1)) % 2
            found[measure] = 2e-10 if slower else 1e-10
        elif measure.startswith("s"):
            found[measure] = 3e-9 if int(load.group(1)) else 1e-9
        elif measure.startswith("on"):
            found[measure] = -1e-4
        elif measure.startswith("off"):
            found[measure] = 1e-9
        elif measure.startswith("l_"):
            found[measure] = -1e-11
        else:
            found[measure] = -1e-15 if measure.startswith("q") else -1e-9
    return found


def fake_flow(tmp_path, monkeypatch, answer, written=None):
    """A run of characterise over the catalogue without ngspice; returns the decks each cell wrote."""
    models = tmp_path / "kit/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* models\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name, entry in ENTRIES.items():
        line = next(line for line in (ROOT / entry.source).read_text().splitlines() if line.lower().startswith(".subckt"))
        (extracted / f"{name}.spice").write_text(f"{line}\n.ends {name}\n")

    written = {} if written is None else written

    def fake_map(self, decks):
        for name, _ in decks:
            cell = next(cell for cell in ENTRIES if name.startswith(cell + "_"))
            written[cell] = written.get(cell, 0) + 1
        return [answer(name, text) for name, text in decks]

    monkeypatch.setattr(run.Runner, "map", fake_map)
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    runner = run.Runner(tmp_path / "runs", str(tmp_path / "kit"), 1)
    return run.characterise(sorted(ENTRIES), corner, ENTRIES, extracted, runner), written


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_deck_bound_is_150_a_corner(name):
    assert tables.deck_bound(ENTRIES[name], 1.2) <= 150


def test_decks_written_meet_the_bound(tmp_path, monkeypatch):
    # counted in a full run of characterise with Runner.map replaced; the fake measures keep every side
    # state and push the top load down in every round, so each cell writes its most full decks, and the
    # run then fails before the two decks of pin charge and leakage
    written = {}
    with pytest.raises(ForgeError, match=r"still 3 ns after 3 rounds, past the last input index of 2.5074 ns"):
        fake_flow(tmp_path, monkeypatch, fake_values, written)
    for name, entry in ENTRIES.items():
        assert written[name] == tables.deck_bound(entry, 1.2) - 2, name


def test_a_top_load_that_fits_ends_the_rounds(tmp_path, monkeypatch):
    def fitting(name, text):
        found = fake_values(name, text)
        return {key: min(value, 2e-9) if key.startswith("s") else value for key, value in found.items()}

    written = {}
    records, _ = fake_flow(tmp_path, monkeypatch, fitting, written)
    assert set(records) == set(ENTRIES)
    for name, entry in ENTRIES.items():
        groups = len(tables.deck_groups(entry, 1.2))
        assert written[name] == groups * 2 + groups * len(tables.SLEWS) + 2, name


def test_run_without_measures_fails_the_flow(tmp_path, monkeypatch):
    with pytest.raises(ForgeError, match="not printed"):
        fake_flow(tmp_path, monkeypatch, lambda name, text: {})


# Transition decks

CELL = Cell("ifx_fsf1_1", ["Y", "A", "B", "VDD", "VSS"], "Y", "/cells/ifx_fsf1_1.spice")


def test_enable_deck_from_a_floating_output_is_refused():
    entry = ENTRIES["ifx_einvn_1"]
    enable = next(arc for arc in arcs.arcs_of(entry) if arc.kind == "enable")
    cell = Cell("ifx_einvn_1", ["Z", "A", "TE_B", "VDD", "VSS"], "Z", "/cells/ifx_einvn_1.spice", True)
    deck = TransitionDeck(cell, 1.2, "TE_B", enable.state, [0.001], [Edge(enable, 0.2, 0.1, 2.0)])
    with pytest.raises(ForgeError, match="floating output"):
        deck.text([])

    deck.initial = 0.0
    assert ".ic v(out0)=0" in deck.text([])


def measures(deck, values):
    """Every measure of the deck, each set by the first prefix of values it starts with."""
    return {name: next(value for prefix, value in values.items() if name.startswith(prefix)) for name in deck.names()}


def test_energy_by_hand():
    rise, fall = [arc for arc in arcs.arcs_of(ENTRIES["ifx_fsf1_1"]) if arc.pin == "A"]
    assert (rise.output, fall.output) == ("fall", "rise")
    deck = TransitionDeck(CELL, 1.2, "A", {"B": True}, [0.01], [Edge(rise, 0.2, 1.0, 2.0), Edge(fall, 2.2, 1.0, 2.0)])
    values = measures(deck, {
        "d": 1e-10, "s": 2e-10,
        "q0_0_vdd0": -5e-14, "a0_0_vdd0": -1e-6, "b0_0_vdd0": -2e-6,
        "q1_0_vdd0": -5e-14, "a1_0_vdd0": -1e-6, "b1_0_vdd0": -2e-6,
        "q0_0_vh0_b": -1e-14, "a0_0_vh0_b": -1e-7, "b0_0_vh0_b": 0.0,
        "q1_0_vh0_b": -1e-14, "a1_0_vh0_b": -1e-7, "b1_0_vh0_b": 0.0,
    })

    # Statics run 0.5 ns before the input's middle and 1.5 ns after it.
    # VDD: 1.2 V * (50 fC - 0.5 fC - 3 fC) = 55.8 fJ
    # B held high: 1.2 V * (10 fC - 0.05 fC) = 11.94 fJ
    # a rising output then gives up the load's 10 fF * 1.44 V^2 = 14.4 fJ
    (_, _, delay, transition, falling), (_, _, _, _, rising) = deck.results(values)
    assert (delay, transition) == pytest.approx((0.1, 0.2))
    assert falling == pytest.approx(0.06774)
    assert rising == pytest.approx(0.05334)


def test_energy_counts_only_sources_held_high():
    rise = arcs.arcs_of(ENTRIES["ifx_fsf1_1"])[0]
    deck = TransitionDeck(CELL, 1.2, "A", {"B": False}, [0.01], [Edge(rise, 0.2, 1.0, 2.0)])
    values = measures(deck, {"d": 1e-10, "s": 2e-10, "q": -5e-14, "a": 0.0, "b": 0.0})
    assert deck.sources(0) == ["vdd0"]
    assert deck.results(values)[0][4] == pytest.approx(0.06)


# Liberty

@pytest.mark.parametrize("state, condition", [("A=0 B=1", "!A&B"), ("A0=1 A1=0 S=1", "A0&!A1&S")])
def test_when(state, condition):
    assert liberty.when(state) == condition
