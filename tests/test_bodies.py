# Resistor body tests

from pathlib import Path

import pytest

from chipnotchmixer.bodies import BodyError, join_bodies, spice_value

CASE = Path(__file__).resolve().parent / "cases" / "bodies_core.spice"


def joined(text=None):
    return join_bodies(text if text is not None else CASE.read_text())


def capacitors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Cw"):
            key = tuple(sorted(tokens[1:3]))
            found[key] = found.get(key, 0.0) + float(tokens[3])
    return found


def test_each_body_joins_its_resistor():
    text, joins = joined()
    print(joins)

    assert {join.body: (join.resistor, join.node) for join in joins} == {
        "net_10_0_5_0_m4": ("R1", "a_p"),
        "net_20_0_5_0_m5": ("R2", "m_p"),
        "net_30_0_0_5_m3": ("R3", "vss"),
        "net_30_0_n1_5_m3": ("R4", "vss"),
    }
    by_body = {join.body: join.farads for join in joins}
    assert by_body["net_20_0_5_0_m5"] == pytest.approx(15.3e-15)
    assert by_body["net_10_0_5_0_m4"] == pytest.approx(6.15e-15)


def test_floating_share_of_each_body():
    _, joins = joined()
    lost = {join.body: join.lost for join in joins}

    # RM's body reaches its own terminals through 0.3 fF and the rest through 15 fF
    assert lost["net_20_0_5_0_m5"] == pytest.approx(15e-15 ** 2 / 15.3e-15)
    assert lost["net_10_0_5_0_m4"] == pytest.approx(6e-15 ** 2 / 6.15e-15)


def test_shielded_body_hides_little():
    text = CASE.read_text().replace("Cw5 net_20_0_5_0_m5 xnotch_tp 3e-16", "Cw5 net_20_0_5_0_m5 xnotch_tp 5e-14")
    text = text.replace("Cw4 net_20_0_5_0_m5 vss 1.3e-14", "Cw4 net_20_0_5_0_m5 vss 3e-15")
    _, joins = joined(text)
    lost = {join.body: join.lost for join in joins}

    assert lost["net_20_0_5_0_m5"] == pytest.approx(5e-15 ** 2 / 55e-15)
    assert lost["net_20_0_5_0_m5"] < 1e-15


def test_joined_capacitance_lands_on_the_pins():
    text, _ = joined()
    found = capacitors(text)

    assert found[("m_p", "vss")] == pytest.approx(13e-15)
    assert found[("a_p", "m_p")] == pytest.approx(2e-15)
    assert found[("a_p", "vss")] == pytest.approx(9e-15)
    assert found[("vss", "xnotch_tp")] == pytest.approx(0.4e-15)
    assert not any("net_" in net for key in found for net in key)
    assert "Rfloat" not in text


def test_netlist_without_bodies_is_unchanged():
    plain = "\n".join(line for line in CASE.read_text().splitlines()
                      if "net_" not in line) + "\n"
    text, joins = joined(plain)

    assert joins == []
    assert capacitors(text) == capacitors(plain)


def test_floating_net_of_no_resistor_fails():
    text = CASE.read_text().replace(".ends", "Cw10 stray vss 1e-15\nRfloat4 stray 0 1e15\n.ends")

    with pytest.raises(BodyError, match="stray"):
        joined(text)


def test_body_without_coupling_fails():
    text = CASE.read_text().replace("Cw7 net_30_0_0_5_m3 xnotch_tp 4e-16", "Cw7 net_30_0_0_5_m3 vg 4e-16")

    with pytest.raises(BodyError, match="alike"):
        joined(text)


def test_garbled_capacitor_fails():
    text = CASE.read_text().replace("Cw4 net_20_0_5_0_m5 vss 1.3e-14", "Cw4 net_20_0_5_0_m5 vss 1.3x")

    with pytest.raises(BodyError):
        joined(text)


def test_missing_cell_fails():
    with pytest.raises(BodyError, match="no subcircuit"):
        join_bodies(CASE.read_text(), cell="missing_core")


@pytest.mark.parametrize("text, value", [("1.3e-14", 1.3e-14), ("13f", 13e-15), ("2meg", 2e6), ("0.5p", 0.5e-12)])
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value)
