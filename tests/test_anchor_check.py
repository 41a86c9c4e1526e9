import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("anchor_check", ROOT / "benches" / "anchor_check.py")
anchor_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(anchor_check)


def sampler(edge, below, cycles=8):
    """Settled decisions of a sampler whose decision changes from `below` at `edge`, and the codes run."""
    runs = []

    def decide(code):
        runs.append(code)
        return [below if code < edge else 1 - below] * cycles
    return decide, runs


def test_a_falling_edge_below_the_model_is_found_stepping_down():
    decide, runs = sampler(231.5, below=1)
    assert anchor_check.transistor_flip(decide, 234, rising=False) == "flips between 230 and 232"
    assert min(runs) == 230


def test_a_rising_edge_above_the_model_is_found_stepping_up():
    decide, _ = sampler(241, below=0)
    assert anchor_check.transistor_flip(decide, 234, rising=True) == "flips between 240 and 242"


def test_no_flip_within_reach_is_said_so():
    decide, runs = sampler(300, below=0)
    assert anchor_check.transistor_flip(decide, 234, rising=True) == f"no flip within {anchor_check.REACH} codes"
    assert max(runs) - 234 <= anchor_check.REACH


def test_decisions_that_change_within_a_run_are_not_a_level():
    assert anchor_check.transistor_flip(lambda code: [0, 0, 1, 1], 100, rising=True) == \
        "the decisions change within the run at 102"
    assert anchor_check.steady([1, 1, 1]) == 1
    assert anchor_check.steady([0, 1]) is None
