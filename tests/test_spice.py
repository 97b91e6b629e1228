import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from stirna import spice  # noqa: E402


# bias guess


BIAS_LISTING = ["vbias = 6.812e-01", "vcc = 2.500e+00", "xbias.pg1 = 1.6e+00", "xbias.xq3.t = 3.1e-01",
                "vvcc#branch = -1.2e-03", "i(vvdd) = 0", "@xbias.xm6[id] = 1e-05", "inp = 2.1e+00"]


class BiasSession:
    listing: list = []
    decks: list = []

    def __init__(self, deck, log):
        self.decks.append(deck.read_text())

    def call(self, commands):
        assert commands == ["op", "print all"]
        return self.listing

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def test_bias_guess_sets_only_the_bias_block(tmp_path, monkeypatch):
    BiasSession.listing, BiasSession.decks = BIAS_LISTING, []
    monkeypatch.setattr(spice, "Session", BiasSession)
    guess = spice.bias_guess(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert guess.startswith(".nodeset ")
    assert guess.split()[1:] == ["v(vbias)=6.812000000e-01", "v(xbias.pg1)=1.600000000e+00",
                                 "v(xbias.xq3.t)=3.100000000e-01"]
    assert "xbias vbias vcc vdd 0 bias" in BiasSession.decks[0]
    assert f".include {tmp_path / 'cells.spice'}" in BiasSession.decks[0]


def test_bias_guess_refuses_a_listing_without_the_block(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "Session", BiasSession)
    for listing in (["vcc = 2.5", "inp = 2.1"], ["xbias.pg1 = 1.6"], ["vbias = 0.68", "xbias.pg1 = nan?"],
                    ["vbias = nan", "xbias.pg1 = 1.6"]):
        BiasSession.listing = listing
        with pytest.raises(spice.SpiceError):
            spice.bias_guess(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
