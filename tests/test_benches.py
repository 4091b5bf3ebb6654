import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _microns(text):
    value = re.fullmatch(r"([\d.]+)u", text)
    assert value, f"{text} is not a size in microns"
    return float(value[1])


def test_tail_probe_is_one_tail_finger():
    bench = (ROOT / "benches/prbs.sp").read_text()
    width = re.search(r"^\.param tail_finger_w=(\S+) tail_l=(\S+)$", bench, re.M)
    tail = re.search(r"^xtail tail imod tail_s vss sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+)", (ROOT / "circuit/ricsel_driver.sp").read_text(), re.M)
    assert width and tail, "the probe's or the tail's size is not where this test reads it"
    assert abs(_microns(width[1]) - _microns(tail[1]) / int(tail[3])) < 1e-9
    assert _microns(width[2]) == _microns(tail[2])
