"""The channel's CI-form benches of this file (conftest.CHANNEL_BENCHES): the one channel netlist (the
layout's LVS reference) driven as the chip is, every row judged by the ledger's rule."""
from __future__ import annotations

import pytest

from conftest import CHANNEL_BENCHES, channel_short, needs_tools


@needs_tools
@pytest.mark.parametrize("bench", CHANNEL_BENCHES["test_channel_events.py"])
def test_channel_bench_short(bench, tmp_path):
    channel_short(bench, tmp_path)
