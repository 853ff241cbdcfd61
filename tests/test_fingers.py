# ---------------------------------------------------------------------------
# test_fingers.py   merging of extracted fingers and capacitors
# ---------------------------------------------------------------------------

import pytest

from lastune import fingers

HEADER = ".subckt core d g s vss\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


def fields(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_two_fingers_become_one():
    text = HEADER + ("X0 d g s vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=24u l=0.13u\n"
                     "X1 d g s vss sg13_lv_nmos ad=4p pd=20u as=5p ps=22u w=24u l=0.13u\n.ends core\n")
    merged = devices(fingers.merge(text))
    assert len(merged) == 1
    values = fields(merged[0])
    assert merged[0][:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(48e-6)
    assert values["l"] == "0.13u"
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(8e-12)
    assert float(values["pd"]) == pytest.approx(30e-6)
    assert float(values["ps"]) == pytest.approx(34e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_reversed_finger_swaps_its_areas(order):
    lines = ["X0 d g s vss sg13_hv_nmos ad=1p as=7p pd=1u ps=7u w=48u l=0.45u",
             "X1 s g d vss sg13_hv_nmos ad=2p as=9p pd=2u ps=9u w=48u l=0.45u"]
    if order:
        lines.reverse()
    merged = devices(fingers.merge(HEADER + "\n".join(lines) + "\n.ends core\n"))
    assert len(merged) == 1
    values = fields(merged[0])
    drain, source = merged[0][1], merged[0][3]
    # the drain side of the kept orientation collects 1p and 9p, or 2p and 7p
    expected = {"d": (10e-12, 9e-12), "s": (9e-12, 10e-12)}[drain]
    assert source == ("s" if drain == "d" else "d")
    assert float(values["ad"]) == pytest.approx(expected[0])
    assert float(values["as"]) == pytest.approx(expected[1])


def test_different_nets_model_or_length_stay_apart():
    text = HEADER + ("X0 d g s vss sg13_lv_nmos w=1u l=0.13u\n"
                     "X1 d g vss vss sg13_lv_nmos w=1u l=0.13u\n"
                     "X2 d g s vss sg13_hv_nmos w=1u l=0.45u\n"
                     "X3 d g s vss sg13_lv_nmos w=1u l=0.26u\n.ends core\n")
    assert len(devices(fingers.merge(text))) == 4


@pytest.mark.parametrize("first, second", [("a b", "b a"), ("b a", "a b")])
def test_parallel_capacitors_add(first, second):
    text = HEADER + f"C0 {first} 1f\nC1 {second} 2.5f\nC2 a vss 4f\nC3 a a 9f\n.ends core\n"
    capacitors = [line.split() for line in fingers.merge(text).splitlines() if line.startswith("C")]
    assert len(capacitors) == 2
    assert float(capacitors[0][3]) == pytest.approx(3.5e-15)
    assert float(capacitors[1][3]) == pytest.approx(4e-15)


def test_other_devices_and_continuations_are_kept():
    text = HEADER + "X5 a b vss rhigh l=34u\n+ w=0.5u\nX9 d vss cap_cmim l=8.2u w=8.2u\n.ends core\n"
    merged = fingers.merge(text)
    assert "X5 a b vss rhigh l=34u w=0.5u" in merged
    assert "X9 d vss cap_cmim l=8.2u w=8.2u" in merged


@pytest.mark.parametrize("text, message", [
    ("X0 d g s vss sg13_lv_nmos w=1u l=0.13u\n", "no subcircuit"),
    (HEADER + "X0 d g sg13_lv_nmos w=1u l=0.13u\n", "four nets and a model"),
    (HEADER + "X0 d g s vss sg13_lv_nmos w=1u\n", "w or l is missing"),
    (HEADER + "X0 d g s vss sg13_lv_nmos w=one l=0.13u\n", "not a number"),
    (HEADER + "C0 a b lots\n", "not a number"),
    ("+ w=1u\n" + HEADER, "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(text)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "fingers failed" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
