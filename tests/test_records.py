"""Record decks on the behavioural model"""

import math
import re

import pytest

from goodmatch import records
from goodmatch.rf import DataError

INCLUDES = ".include header.spice"


def test_two_tone_deck_drives_each_level_at_its_power():
    deck = records.two_tone_deck(INCLUDES, (-40, -30))
    peaks = [float(value) for value in re.findall(r"vtone_low_\d \S+ \S+ dc 0 sin\(0 (\S+) 2\.412e\+10\)", deck)]
    # Available power of a tone is peak^2 / 8 Z0
    assert [10 * math.log10(peak ** 2 / 400 / 1e-3) for peak in peaks] == pytest.approx([-40, -30], abs=1e-6)
    assert "sin(0 0.00632455532 2.413e+10)" in deck


def test_two_tone_deck_keeps_one_whole_beat_period():
    deck = records.two_tone_deck(INCLUDES, (-40,))
    step, stop, start = re.search(r"^\.tran (\S+) (\S+) (\S+)", deck, re.MULTILINE).groups()
    assert float(stop) - float(start) == pytest.approx(100e-9)
    assert (float(stop) - float(start)) / float(step) == pytest.approx(96500, abs=0.01)


def test_copies_after_the_first_get_their_own_ground():
    deck = records.compression_deck(INCLUDES, ["on", "ena_low", "enb_low"])
    assert "xon rfin_on rfout_on vss ba24_model ena=1 enb=1" in deck
    assert "xena_low rfin_ena_low rfout_ena_low vss_ena_low ba24_model ena=0 enb=1" in deck
    assert "xenb_low rfin_enb_low rfout_enb_low vss_enb_low ba24_model ena=1 enb=0" in deck
    assert "lground_enb_low vss_enb_low ground_enb_low {lground}" in deck
    assert "lground_on" not in deck


def test_sp_deck_disables_the_named_branch():
    assert "xdut rfin rfout vss ba24_model ena=0 enb=1" in records.sp_deck(INCLUDES, "ena_low")
    assert "xdut rfin rfout vss ba24_model ena=1 enb=0" in records.sp_deck(INCLUDES, "enb_low")


def test_record_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert records.main(["compression"]) == 1
    assert "must be set" in capsys.readouterr().err


def test_tables_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(DataError, match="no sweep tables"):
        records.print_tables(tmp_path)
