import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _microns(text):
    value = re.fullmatch(r"([\d.]+)u", text)
    assert value, f"{text} is not a size in microns"
    return float(value[1])


def test_tail_probe_is_one_tail_finger():
    bench = (ROOT / "benches/prbs.sp").read_text()
    circuit = (ROOT / "circuit/ricsel_driver.sp").read_text()
    tail = re.search(r"^xtail tail imod (\S+) vss (\S+) w=(\S+) l=(\S+) ng=(\d+)", circuit, re.M)
    probe = re.search(r"^xtail_probe probe_drain probe_gate probe_source 0 (\S+) w=(\S+) l=(\S+) ng=1\b", bench, re.M)
    source = re.search(r"^eprobe_source probe_source 0 (\S+) 0 1$", bench, re.M)
    assert tail and probe and source, "the probe's or the tail's line is not where this test reads it"
    net, model, width, length, fingers = tail.groups()
    assert probe[1] == model
    assert abs(_microns(probe[2]) - _microns(width) / int(fingers)) < 0.001
    assert _microns(probe[3]) == _microns(length)
    assert source[1] == ("0" if net == "vss" else f"xdut.xdriver.{net}")
    assert set(re.findall(r"@n\.xtail_probe\.(\w+)\[", bench)) == {"n" + model}
