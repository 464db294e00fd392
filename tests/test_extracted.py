# ============================================================================
# test_extracted.py  tests of the signed-off netlist of the extracted core
# ============================================================================

from pathlib import Path

import pytest

from layout import extracted

CASE = Path(__file__).parent / "cases" / "extracted_core.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_every_mos_device_restored():
    text, count, _ = extracted.restored(CASE.read_text())
    assert count == 7
    assert "pre_layout=0" not in text
    assert all(parameters(line)["pre_layout"] == "1" for name, line in devices(text).items()
               if "sg13_" in line)


def test_equal_capacitor_fingers_merge_into_one_device():
    text, _, merged = extracted.restored(CASE.read_text())
    found = devices(text)
    assert merged == [("gate", 3)]
    assert "X5" not in found and "X6" not in found
    first = parameters(found["X1"])
    assert first["m"] == "3"
    # mean of 1.36, 0 and 4.08 pF of area, of 8.68, 0 and 17.36 um of perimeter
    assert float(first["as"]) == pytest.approx(1.8133e-12, rel=1e-4)
    assert float(first["ps"]) == pytest.approx(8.68e-6, rel=1e-4)
    assert float(first["ad"]) == pytest.approx(1.36e-12, rel=1e-4)
    assert first["rfmode"] == "1" and first["w"] == "4u"


def test_capacitors_on_another_gate_or_of_another_size_stay_apart():
    found = devices(extracted.restored(CASE.read_text())[0])
    assert "m" not in parameters(found["X7"])
    assert "m" not in parameters(found["X8"])
    assert found["X7"].split()[2] == "vss"
    assert parameters(found["X8"])["w"] == "2u"


def test_transistor_fingers_stay_apart():
    found = devices(extracted.restored(CASE.read_text())[0])
    assert "m" not in parameters(found["X2"]) and "m" not in parameters(found["X9"])


def test_other_lines_untouched():
    source = CASE.read_text()
    text = extracted.restored(source)[0]
    for line in source.splitlines():
        if "sg13_" not in line:
            assert line in text.splitlines()


def test_netlist_without_mos_devices_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.restored(".subckt cell a b\nX1 a b cap_cmim l=5u w=5u\n.ends\n")


def test_mos_device_without_the_flag_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.restored(".subckt cell a b\nX1 a b a a sg13_hv_pmos w=4u l=0.4u\n.ends\n")


@pytest.mark.parametrize("line", [
    "X1 a b a sg13_hv_pmos w=4u l=0.4u pre_layout=0",
    "X1 a b a a sg13_hv_pmos w=4u l=0.4u pre_layout=0 rfmode",
    "X1 a b a a sg13_hv_pmos w=4u l=0.4u pre_layout=0 m=2",
    "X1 a b a a sg13_hv_pmos w=4u pre_layout=0",
    "X1 a b a a sg13_hv_pmos w=4u l=0.4u as=1.3x pre_layout=0\nX2 a b a a sg13_hv_pmos w=4u l=0.4u pre_layout=0",
])
def test_garbled_mos_line_fails(line):
    with pytest.raises(extracted.ExtractionError):
        extracted.restored(f".subckt cell a b\n{line}\n.ends\n")


def test_continued_mos_line_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.restored(".subckt cell a b\nX1 a b a a sg13_hv_pmos w=4u l=0.4u pre_layout=0\n+ rfmode=1\n.ends\n")


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00 not a netlist")
    assert extracted.main([str(garbled), str(tmp_path / "out.spice")]) == 1
    assert extracted.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_written_copy(tmp_path):
    target = tmp_path / "out.spice"
    assert extracted.main([str(CASE), str(target)]) == 0
    assert target.read_text() == extracted.restored(CASE.read_text())[0]


def test_unmerged_copy_keeps_every_finger(tmp_path):
    target = tmp_path / "out.spice"
    assert extracted.main(["--unmerged", str(CASE), str(target)]) == 0
    found = devices(target.read_text())
    assert {"X1", "X5", "X6", "X7", "X8"} <= set(found)
    assert "m=" not in target.read_text()
