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


def finger_lines(count):
    return "".join(f"X{index} d g s s sg13_hv_nmos ad=2p as=3p pd=4u ps=5u w=24u l=0.45u\n" for index in range(count))


def test_fingers_past_a_drawn_device_are_dealt_into_drawn_devices():
    merged = devices(fingers.merge(HEADER + finger_lines(32) + ".ends core\n"))
    assert [words[0] for words in merged] == ["X0", "X0_1"]
    for words in merged:
        values = fields(words)
        assert words[1:6] == ["d", "g", "s", "s", "sg13_hv_nmos"]
        assert values["ng"] == "16"
        assert float(values["w"]) == pytest.approx(384e-6)
        assert float(values["ad"]) == pytest.approx(32e-12)
        assert float(values["ps"]) == pytest.approx(80e-6)


def test_a_drawn_device_keeps_its_fingers_together():
    merged = devices(fingers.merge(HEADER + finger_lines(16) + ".ends core\n"))
    assert len(merged) == 1
    assert fields(merged[0])["ng"] == "16"


def test_fingers_that_fill_no_whole_device_fail():
    with pytest.raises(fingers.NetlistError, match="no whole number"):
        fingers.merge(HEADER + finger_lines(24) + ".ends core\n")


def drawn_folder(path, counts):
    for index, count in enumerate(counts):
        (path / f"sg13_hv_nmos_CELL{index}.mag").write_text(
            f"magic\nstring parameters w 24 l 0.45 m 1 nf {count} guard 1\n")
    return str(path)


def test_drawn_devices_within_the_finger_bound_pass(tmp_path):
    fingers.check_drawn(drawn_folder(tmp_path, [1, 8, 16]))


@pytest.mark.parametrize("counts, message", [([16, 32], "more than 16"), ([], "no drawn MOS cell")])
def test_drawn_devices_past_the_bound_or_missing_fail(tmp_path, counts, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.check_drawn(drawn_folder(tmp_path, counts))


def test_command_fails_on_missing_file(tmp_path, capsys):
    drawn = drawn_folder(tmp_path, [16])
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"), drawn]) == 1
    assert "fingers failed" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_without_drawn_cells(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text(HEADER + finger_lines(2) + ".ends core\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice"), str(tmp_path)]) == 1
    assert "no drawn MOS cell" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
