import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

HEADER = [".subckt core a b c vdd vss\n"]
END = [".ends core\n"]


def fet(name, drain, gate, source, ad, as_, w=14, l=0.75):
    return (f"{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8_lvt"
            f" ad={ad} pd={2 * ad} as={as_} ps={2 * as_} w={w} l={l}\n")


def devices(lines):
    return [line.split() for line in lines if "fet_" in line]


def test_flipped_fingers_join_with_their_areas_on_the_right_side():
    lines = HEADER + [fet("X0", "a", "b", "vdd", 4.0, 2.0), fet("X1", "vdd", "b", "a", 1.0, 3.0)] + END
    (device,) = devices(merge_fingers.merge(lines))
    values = dict(field.split("=") for field in device[6:])
    assert device[1:4] == ["a", "b", "vdd"]
    assert float(values["w"]) == 28 and float(values["nf"]) == 2
    assert float(values["ad"]) == 7.0 and float(values["as"]) == 3.0
    assert float(values["pd"]) == 14.0 and float(values["ps"]) == 6.0


def test_devices_on_other_nets_or_sizes_stay_apart():
    lines = HEADER + [fet("X0", "a", "b", "vdd", 1, 1), fet("X1", "c", "b", "vdd", 1, 1),
                      fet("X2", "a", "b", "vdd", 1, 1, l=1)] + END
    assert len(devices(merge_fingers.merge(lines))) == 3


def test_capacitors_and_ends_are_kept_in_place():
    lines = HEADER + ["C0 a vss 1.5f\n", fet("X0", "a", "b", "vdd", 1, 1)] + END
    merged = merge_fingers.merge(lines)
    assert merged[1] == "C0 a vss 1.5f\n" and merged[-1] == END[0]


def test_garbled_parameter_fails():
    lines = HEADER + [fet("X0", "a", "b", "vdd", 1, 1).replace("w=14", "w=fourteen")] + END
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + [fet("X0", "a", "b", "vdd", 1, 1)])
