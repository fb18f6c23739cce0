from functools import lru_cache
from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit
from ifmux_forge.characterise import run, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
NAME = "ifx_testinv_1"
ENTRY = catalogue.Entry(NAME, "tests/cases/char/ifx_testinv_1.spice", "Y", "!A", "", (), (), "sg13g2_inv_1")
NETLIST = CASES / f"{NAME}.spice"

# table point of the delay and energy checks: slew 0.3294 ns, the top load
SLEW, LOAD = 3, 6


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return tmp_path_factory.mktemp("char")


@lru_cache(maxsize=None)
def characterised(folder):
    """The test inverter characterised once at the typ corner; no ngspice or kit fails every caller."""
    spice.ngspice()
    kit_root = kit.root()
    (corner,) = run.corners(ROOT / "signoff/ifx.limits.toml", ["typ"])
    runner = run.Runner(folder / "runs", str(kit_root), 1)
    data = run.characterise([NAME], corner, {NAME: ENTRY}, CASES, runner)[NAME]
    return corner, str(kit_root), data


def table(data, output):
    (found,) = [item for item in data["tables"] if item["pin"] == "A" and item["output"] == output]
    return found


def own_run(folder, name, corner, kit_root, body):
    deck = "\n".join([f"* {NAME} {name}", *spice.header(corner, kit_root), f".include {NETLIST}", *body, ".end"])
    return spice.run(deck + "\n", folder / "own", kit_root, name)


@lru_cache(maxsize=None)
def ramps(folder):
    """Delays and supply charge of one instance at the checked table point, at a 1 ps step."""
    corner, kit_root, data = characterised(folder)
    vdd, slew = corner.vdd, data["tables"][0]["slews"][SLEW]
    load = data["tables"][0]["loads"][LOAD]
    ramp, half = slew / 0.6, vdd / 2
    return own_run(folder, "ramps", corner, kit_root, [
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VA a 0 PWL(0n 0 0.2n 0 {0.2 + ramp}n {vdd} 10.2n {vdd} {10.2 + ramp}n 0)",
        f"X0 y a vdd vss {NAME}",
        f"CL y 0 {load}p",
        ".tran 1p 20.2n 0 1p",
        f".meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
        f".meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
        ".meas tran qfall integ i(vdd) from=0.2n to=10.2n",
        ".meas tran qrise integ i(vdd) from=10.2n to=20.2n",
    ]), vdd, load


def test_delay_against_own_deck(scratch):
    _, _, data = characterised(scratch)
    own, _, _ = ramps(scratch)
    fall = table(data, "fall")["delay"][SLEW][LOAD]
    rise = table(data, "rise")["delay"][SLEW][LOAD]

    # the two edges must differ by more than the tolerance, or a swap would pass
    assert own["rise"] > 1.1 * own["fall"]
    assert fall == pytest.approx(own["fall"] * 1e9, rel=0.05)
    assert rise == pytest.approx(own["rise"] * 1e9, rel=0.05)


def test_pin_capacitance_against_constant_current(scratch):
    # A 1 uA source drives the input through its whole swing, so C = I t / VDD is the same full-swing
    # charge over VDD that the characterisation reads from its fast ramp, and includes the Miller charge.
    corner, kit_root, data = characterised(scratch)
    vdd = corner.vdd
    own = own_run(scratch, "current", corner, kit_root, [
        f"VDD0 vdd0 0 {vdd}",
        f"VDD1 vdd1 0 {vdd}",
        "VSS vss 0 0",
        "IA0 0 a0 PULSE(0 1u 0.1n 1p 1p 100n)",
        "IA1 a1 0 PULSE(0 1u 0.1n 1p 1p 100n)",
        f"X0 y0 a0 vdd0 vss {NAME}",
        f"X1 y1 a1 vdd1 vss {NAME}",
        "C0 y0 0 0.001p",
        "C1 y1 0 0.001p",
        f".ic v(a0)=0 v(a1)={vdd}",
        ".tran 1p 8n 0 5p",
        f".meas tran rise when v(a0)={vdd} rise=1",
        ".meas tran fall when v(a1)=0 fall=1",
    ])
    start = 0.1e-9 + 0.5e-12
    capacitance = data["capacitance_pf"]["A"]
    assert capacitance["rise"][""] == pytest.approx(1e-6 * (own["rise"] - start) / vdd * 1e12, rel=0.05)
    assert capacitance["fall"][""] == pytest.approx(1e-6 * (own["fall"] - start) / vdd * 1e12, rel=0.05)


def test_leakage_against_operating_point(scratch):
    corner, kit_root, data = characterised(scratch)
    vdd = corner.vdd
    own = own_run(scratch, "leakage", corner, kit_root, [
        f"VDD0 vdd0 0 {vdd}",
        f"VDD1 vdd1 0 {vdd}",
        "VSS vss 0 0",
        "VA0 a0 0 0",
        f"VA1 a1 0 {vdd}",
        f"X0 y0 a0 vdd0 vss {NAME}",
        f"X1 y1 a1 vdd1 vss {NAME}",
        ".control",
        "op",
        f"let low = -{vdd} * i(vdd0) * 1e12",
        f"let high = -{vdd} * (i(vdd1) + i(va1)) * 1e12",
        "print low high",
        ".endc",
    ])
    assert data["leakage_pw"]["A=0"] == pytest.approx(own["low"], rel=0.1)
    assert data["leakage_pw"]["A=1"] == pytest.approx(own["high"], rel=0.1)


def test_energy_against_own_deck(scratch):
    # Leakage over the 10 ns window is below 0.001 fJ, so the supply charge is taken as it is.
    _, _, data = characterised(scratch)
    own, vdd, load = ramps(scratch)
    rising = -vdd * own["qrise"] - load * 1e-12 * vdd ** 2
    falling = -vdd * own["qfall"]

    # The load's C V^2 is large against the internal energy, so a missed or doubled one is far out.
    assert load * vdd ** 2 > 10 * rising * 1e12
    assert table(data, "rise")["energy"][SLEW][LOAD] == pytest.approx(rising * 1e12, rel=0.1)
    assert table(data, "fall")["energy"][SLEW][LOAD] == pytest.approx(falling * 1e12, rel=0.1)


def test_measure_not_taken_is_named(scratch):
    spice.ngspice()
    kit_root = str(kit.root())
    deck = "* measure out of reach\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 1p 2n\n" \
           ".meas tran never when v(b)=5 rise=1\n.meas tran reached find v(b) at=1n\n.end\n"
    with pytest.raises(spice.SpiceError, match="never"):
        spice.run(deck, scratch / "failed", kit_root, "failed")
