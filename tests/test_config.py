"""Configuration word encoder and its d_source stimulus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aquaslope import config

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# Fields as printed by the Icarus testbench
REPORT = re.compile(r"(before release|after release): (.*)")

# Every field away from its reset value
CHANGED = dict(code1=90, code2=201, rng=1, timeout=9, compensate=3, null=2, feedback=5,
               settle=7, open=2, release=6, arm=3, dead=37, tp=1)


def rising_edges(rows):
    """(time, sdata) at every rising edge of sclk."""
    return [(row[0], row[2]) for before, row in zip(rows, rows[1:]) if not before[1] and row[1]]


# Known answers

def test_reset_word():
    # 134, 176, 0, 4 above bit 37 make 0x21ac04, 2 1 4 10 1 11 1 at bits 36:9 make 0x214a1b1,
    # and dead and tp are 0
    assert config.encode() == 0x21AC04 << 37 | 0x214A1B1 << 9 == 0x435808429436200


def test_range_word():
    assert config.encode(rng=1) == 0x435848429436200


def test_width_and_ends():
    zeros = {name: 0 for name in config.NAMES}
    assert config.WIDTH == 59
    assert config.encode(**{**zeros, "tp": 1}) == 1
    assert config.encode(**{**zeros, "dead": 1}) == 1 << 1
    assert config.encode(**{**zeros, "dead": 0x80}) == 1 << 8
    assert config.encode(**{**zeros, "arm": 1}) == 1 << 9
    assert config.encode(**{**zeros, "code1": 0x80}) == 1 << 58
    assert config.encode(**{**zeros, "timeout": 1}) == 1 << 37
    assert config.encode(code1=255, code2=255, rng=1, timeout=31, compensate=15, null=15,
                         feedback=15, settle=15, open=15, release=15, arm=15, dead=255,
                         tp=1) == (1 << 59) - 1


def test_new_fields_reset_values():
    fields = config.decode(config.encode())
    assert (fields["timeout"], fields["dead"], fields["tp"]) == (4, 0, 0)
    assert config.NAMES[-3:] == ("arm", "dead", "tp")


def test_decode_inverts_encode():
    assert config.decode(config.encode(**CHANGED)) == CHANGED
    assert config.decode(config.encode()) == {field.name: field.reset for field in config.FIELDS}


# Errors

@pytest.mark.parametrize("field", config.FIELDS, ids=lambda field: field.name)
def test_field_out_of_range(field):
    config.encode(**{field.name: (1 << field.width) - 1})
    with pytest.raises(ValueError):
        config.encode(**{field.name: 1 << field.width})
    with pytest.raises(ValueError):
        config.encode(**{field.name: -1})


def test_unknown_field():
    with pytest.raises(ValueError):
        config.encode(code3=1)


def test_field_not_an_integer():
    with pytest.raises(ValueError):
        config.encode(settle=2.5)


def test_decode_out_of_range():
    with pytest.raises(ValueError):
        config.decode(1 << 59)


# Stimulus file

def test_stimulus_edges():
    word = config.encode(**CHANGED)
    rows = config.read_stimulus(config.stimulus(word))
    edges = rising_edges(rows)
    assert len(edges) == 59
    assert [bit for _, bit in edges] == config.bits(word)
    assert config.bits(word)[0] == CHANGED["code1"] >> 7
    assert config.bits(word)[-1] == CHANGED["tp"]
    assert [time for time, _ in edges] == [50.0 + 4.0 * index for index in range(59)]
    assert edges[-1][0] == 282.0

    # sdata changes 1 ns before a rising edge that takes a new bit, and never closer
    changes = [row[0] for before, row in zip(rows, rows[1:]) if row[2] != before[2]]
    previous = 0
    for time, bit in edges:
        setup = time - max(change for change in [0.0] + changes if change < time)
        if bit != previous:
            assert setup == pytest.approx(1.0)
        assert setup >= 1.0 - 1e-9
        previous = bit

    # load rises once, at 290 ns after the last sclk pulse has ended, and stays high
    loads = [(time, load) for time, _, _, load in rows]
    rise = next(time for time, load in loads if load)
    assert rise == 290.0 and rise > edges[-1][0] + 2.0
    assert all(load for time, load in loads if time >= rise)
    assert all(not sclk for time, sclk, _, _ in rows if time >= rise)


def test_stimulus_reset_word_bits():
    rows = config.read_stimulus(config.stimulus(config.encode()))
    bits = [bit for _, bit in rising_edges(rows)]
    assert int("".join(map(str, bits)), 2) == 0x435808429436200


@pytest.mark.parametrize("name", ["config_stimulus_columns.txt", "config_stimulus_state.txt",
                                  "config_stimulus_order.txt"])
def test_garbled_stimulus_raises(name):
    with pytest.raises(ValueError):
        config.read_stimulus((CASES / name).read_text())


def test_empty_stimulus_raises():
    with pytest.raises(ValueError):
        config.read_stimulus("* only a comment\n\n")


# Command line

def test_command_line(tmp_path):
    out = tmp_path / "serial.txt"
    assert config.main(["stimulus", str(out), "--rng", "1", "--code1", "0x5a"]) == 0
    bits = [bit for _, bit in rising_edges(config.read_stimulus(out.read_text()))]
    assert int("".join(map(str, bits)), 2) == config.encode(rng=1, code1=0x5A)


def test_command_line_out_of_range(tmp_path):
    out = tmp_path / "serial.txt"
    assert config.main(["stimulus", str(out), "--timeout", "32"]) != 0
    assert not out.exists()


def test_command_line_unknown_field(tmp_path):
    with pytest.raises(SystemExit) as stop:
        config.main(["stimulus", str(tmp_path / "serial.txt"), "--code3", "1"])
    assert stop.value.code != 0


# The same word through the RTL

def fields_of(text):
    found = {}
    for line in text.splitlines():
        match = REPORT.fullmatch(line.strip())
        if match:
            found[match.group(1)] = {key: int(value) for key, value in
                                     (item.split("=") for item in match.group(2).split())}
    assert set(found) == {"before release", "after release"}, text
    return found


def test_stimulus_loads_in_rtl(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    stimulus = tmp_path / "serial.txt"
    stimulus.write_text(config.stimulus(config.encode(**CHANGED)))
    image = tmp_path / "config_load_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "config_load_tb.sv"),
                    str(ROOT / "rtl" / "channel_config.sv")], check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}"],
                            capture_output=True, text=True, check=True, timeout=60)
    found = fields_of(result.stdout)

    reset = {field.name: field.reset for field in config.FIELDS}
    assert found["before release"] == {**reset, "restarts": 0}
    assert found["after release"] == {**CHANGED, "restarts": 1}


def test_committed_serial_include_matches_its_generator():
    word = config.encode(rng=1)
    assert (ROOT / "benches" / "serial_high.inc").read_text() == config.include(word)


def test_serial_include_clocks_every_bit():
    text = config.include(config.encode(rng=1))
    sclk = next(line for line in text.replace("\n+", "").splitlines() if line.startswith("vserial_sclk"))
    assert sclk.count("{vdd}") == 2 * config.WIDTH
    load = next(line for line in text.splitlines() if line.startswith("vserial_load"))
    assert f"{config.LOAD_RISE:g}n 0" in load


@pytest.mark.parametrize("text", [config.include(config.encode(rng=1)),
                                  (ROOT / "benches" / "serial_idle.inc").read_text()],
                         ids=["generated", "idle"])
def test_serial_includes_hold_the_test_pulse_request_idle(text):
    sources = [line.split() for line in text.splitlines() if "tp_request" in line.split()]
    assert sources == [["vtp_request", "tp_request", "0", "0"]]


def test_register_resets_to_the_codes_of_the_noise_benches():
    text = (ROOT / "benches" / "codes.inc").read_text()
    codes = dict(re.findall(r"(code[12])=(\d+)", text))
    fields = config.decode(config.encode())
    assert (fields["code1"], fields["code2"]) == (int(codes["code1"]), int(codes["code2"])) == (134, 176)
