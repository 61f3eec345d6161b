# ----------------------------------------------------------------
# test_trim_store.py  one trim a die, shared between runs
# ----------------------------------------------------------------
import fcntl
import json
import threading

import pytest

from saddle_watch import tester
from saddle_watch.tester import Counted, TrimError
from saddle_watch.trim_store import TrimStore, die_key
from test_tester import die


def test_second_run_of_a_die_takes_both_sides(tmp_path):
    first = Counted(die(high=0.250, low=0.303))
    result, pulses, shared = TrimStore(tmp_path, "a").trim(first)
    assert shared == {"high": False, "low": False}
    assert (result.sides["high"].code, result.sides["low"].code) == (3, -4)
    assert sum(pulses.values()) == first.count > 0

    # a die with other thresholds would pick other codes: the store's are kept
    second = Counted(die(high=0.303, low=0.250))
    again, again_pulses, again_shared = TrimStore(tmp_path, "a").trim(second)
    assert again_shared == {"high": True, "low": True} and second.count == 0
    assert again.sides == result.sides and again_pulses == pulses


def test_another_key_is_trimmed_again(tmp_path):
    TrimStore(tmp_path, "a").trim(Counted(die(high=0.250, low=0.303)))
    result, _, shared = TrimStore(tmp_path, "b").trim(Counted(die(high=0.303, low=0.250)))
    assert shared == {"high": False, "low": False}
    assert (result.sides["high"].code, result.sides["low"].code) == (-4, 3)


def test_a_side_being_trimmed_elsewhere_waits_while_the_other_is_trimmed(tmp_path):
    store = TrimStore(tmp_path, "a")
    synthetic = die(high=0.250, low=0.303)
    outcome = {}
    with open(tmp_path / "a_high.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        worker = threading.Thread(target=lambda: outcome.update(result=store.trim(Counted(synthetic))))
        worker.start()
        worker.join(timeout=2)
        # the low side is trimmed, and the run waits for the high side
        assert worker.is_alive()
        assert {call[0] for call in synthetic.calls} == {"low"}
    worker.join(timeout=10)
    assert not worker.is_alive()
    # nobody stored the high side, so the run trimmed it after the lock fell
    sides = [call[0] for call in synthetic.calls]
    assert sides[0] == "low" and sides[-1] == "high"
    assert outcome["result"][2] == {"high": False, "low": False}


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"trim": {"side": "high"}, "pulses": 8}),
    json.dumps({"pulses": 8}),
])
def test_garbled_store_fails(tmp_path, text):
    (tmp_path / "a_high.json").write_text(text)
    with pytest.raises(TrimError):
        TrimStore(tmp_path, "a").trim(Counted(die()))


def test_store_of_the_other_side_fails(tmp_path):
    TrimStore(tmp_path, "a").trim(Counted(die()))
    (tmp_path / "a_low.json").write_text((tmp_path / "a_high.json").read_text())
    with pytest.raises(TrimError, match="high side"):
        TrimStore(tmp_path, "a").trim(Counted(die()))


def test_key_ignores_comments_and_follows_everything_else():
    header = "* fast_hot vsens=0.3 sample 1\n.option seed=1\n.param vsens=0.6\n"
    key = die_key(header, "netlist", ["deck"])
    assert die_key(header.replace("0.3 sample", "1.0 sample"), "netlist", ["deck"]) == key
    assert die_key(header.replace("seed=1", "seed=2"), "netlist", ["deck"]) != key
    assert die_key(header, "netlist 2", ["deck"]) != key
    assert die_key(header, "netlist", ["deck 2"]) != key
