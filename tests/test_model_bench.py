import re

import numpy
import pytest

from ricsel import eye, model_bench, prbs

HEADER = """* tt
.lib /somewhere/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.param vddh=3.3
"""


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    return path


def test_header_values_come_last_without_the_models(header):
    deck = model_bench.pattern_deck(header, "* macro")
    assert deck.splitlines()[-5:] == [".option seed=1 reltol=1e-4", ".temp 27", ".param vdd=1.2", ".param vddh=3.3", ".end"]
    assert ".lib" not in deck


def test_pattern_deck_follows_the_match_bench(header):
    deck = model_bench.pattern_deck(header, "* macro")
    match = model_bench.MATCH.read_text()
    assert re.findall(r"(?m)^tran .*$", deck) == re.findall(r"(?m)^tran .*$", match)
    assert "* macro" in deck and "../circuit/ricsel.sp" not in deck
    assert f'.include "{model_bench.ROOT / "benches/stimulus/match.inc"}"' in deck


def test_model_card_names_every_value():
    card = model_bench.model_card({"tail_current": 3.3e-3, "steer_voltage": 0.1})
    assert card.splitlines()[0] == ".model ricsel_fit ricsel tail_current=0.0033 steer_voltage=0.1"
    assert "nmodel inp inn pd iref out vdda vddh vss ricsel_fit" in card


def test_vcsel_capacitance_of_the_parts():
    assert model_bench.vcsel_capacitance() == pytest.approx(850e-15)


def test_wiring_leaves_out_the_named_blocks():
    lines = model_bench.wiring(model_bench.BIAS | {"xdriver"})
    assert [line.split()[0] for line in lines] == ["xrail", "xinbuf", "xpreamp"]


def test_bias_instances_are_the_core_and_the_tap():
    lines = [line for line in model_bench.wiring(set()) if line.split()[0] in model_bench.BIAS]
    assert [line.split()[-1] for line in lines] == ["ricsel_core", "ricsel_tap"]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.modulation(tmp_path, model_bench.ROOT / "benches/stimulus/match.inc")


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "match_wave.txt").write_text("time ivcsel\n0 1e-3\n1e-9 nonsense\n2e-9 2e-3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.modulation(tmp_path, model_bench.ROOT / "benches/stimulus/match.inc")


def write_square_current(folder, flipped=None):
    period, first, bits = model_bench.read_stimulus(model_bench.ROOT / "benches/stimulus/match.inc")
    if flipped is not None:
        bits = list(bits)
        bits[flipped] = 1 - bits[flipped]
    time = numpy.arange(0, first + (len(bits) + 8) * period, 5e-12)
    index = numpy.clip(((time - first) // period).astype(int), 0, len(bits) - 1)
    level = numpy.where(numpy.array(bits)[index] == 1, 4.65e-3, 1.35e-3)
    level = numpy.convolve(level, numpy.ones(12) / 12, mode="same")  # 60 ps edges
    lines = ["time ivcsel"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time, level)]
    (folder / "match_wave.txt").write_text("\n".join(lines) + "\n")


def test_modulation_of_a_square_current(tmp_path):
    write_square_current(tmp_path)
    assert model_bench.modulation(tmp_path, model_bench.ROOT / "benches/stimulus/match.inc")["imod_ma"] == pytest.approx(3.3, abs=1e-3)


def test_current_that_misses_a_bit_fails(tmp_path):
    write_square_current(tmp_path, flipped=7)
    with pytest.raises(model_bench.BenchError, match="misses 1 bits"):
        model_bench.modulation(tmp_path, model_bench.ROOT / "benches/stimulus/match.inc")


def test_simulation_error_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\ntran 1n 10n\nlet x = v(nothere)\n"
                             "wrdata x.txt x\nquit\n.endc\n.end\n")


def test_release_time_of_the_wakeup_bench(tmp_path):
    assert eye.release_time(eye.WAKEUP) == pytest.approx(20e-9)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nvpd pd 0 0\n")
    with pytest.raises(model_bench.BenchError):
        eye.release_time(deck)


def test_folded_eye_puts_crossings_at_half_bits():
    period, first, bits = prbs.BIT_PERIOD, 1e-9, prbs.prbs7()
    time = numpy.arange(0, first + len(bits) * period, 1e-12)
    index = numpy.clip(((time - first - 100e-12) // period).astype(int), 0, len(bits) - 1)
    current = numpy.where(numpy.array(bits)[index] == 1, 4.65e-3, 1.35e-3)
    phase, folded = eye.folded(time, current, period, first, len(bits))
    steps = numpy.nonzero(numpy.abs(numpy.diff(folded)) > 1e-3)[0]
    assert len(steps) > 50
    distance = numpy.minimum(numpy.abs(phase[steps] - 160e-12), numpy.abs(phase[steps] - 480e-12))
    assert numpy.max(distance) < 3e-12


def test_prbs15_is_maximal():
    bits = prbs.prbs15()
    assert len(bits) == 32767 and sum(bits) == 16384
    runs = prbs.runs(bits)
    assert max(length for bit, _, length in runs if bit == 1) == 15
    assert max(length for bit, _, length in runs if bit == 0) == 14
    with pytest.raises(ValueError):
        prbs.prbs15(state=0)


def test_folded_flat_current_has_no_eye():
    time = numpy.arange(0, 50e-9, 1e-12)
    with pytest.raises(model_bench.BenchError):
        eye.folded(time, numpy.full(len(time), 3e-3), prbs.BIT_PERIOD, 1e-9, 127)


def test_model_is_loaded_before_the_circuit(monkeypatch, tmp_path):
    compiled = tmp_path / "ricsel.osdi"
    compiled.write_text("")
    monkeypatch.setattr(eye, "OSDI", compiled)
    deck = eye.loading_model("title\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    assert deck.splitlines()[2:4] == [".control", f"pre_osdi {compiled}"]
    monkeypatch.setattr(eye, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(model_bench.BenchError):
        eye.loading_model(deck)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert model_bench.main() == 1
