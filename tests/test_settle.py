import math

import numpy as np
import pytest

from rangetrim.benches import frame, settle
from rangetrim.stimulus import PERIOD


def test_committed_deck_is_the_generated_one():
    assert settle.DECK.read_text() == settle.deck()


def test_every_code_follows_a_frame_of_code_0():
    assert settle.frames((1, 255)) == [0, 1, 0, 255]
    spans = settle.spans((1, 255))
    assert spans[1] == pytest.approx((25 * PERIOD, 33 * PERIOD))
    assert spans[255] == pytest.approx((57 * PERIOD, 65 * PERIOD))


def record(delays, codes=settle.CODES, step=0.1e-9):
    """OUT two bands off its level for delays[code] after each end of conversion."""
    spans = settle.spans(codes)
    stop = max(end for _, end in spans.values())
    time = np.arange(round(stop / step) + 1) * step

    def out(t):
        late = any(start <= t < start + delays[code] for code, (start, _) in spans.items())
        return frame.VREFL + 2 * frame.BAND if late else frame.VREFL

    return {"time": time, "out": np.array([out(t) for t in time]), "supply": np.full(len(time), 20e-6)}


def test_each_code_is_read_in_its_own_frame():
    delays = dict(zip(settle.CODES, (30e-9, 80e-9, 110e-9, 120e-9, 95e-9)))
    found = settle.settle_times(record(delays))
    for code, delay in delays.items():
        assert found[f"settle_{code}_ns"] == pytest.approx(delay * 1e9, abs=0.1)


def test_short_record_fails():
    wave = record(dict.fromkeys(settle.CODES, 50e-9))
    keep = wave["time"] < wave["time"][-1] - 10e-9
    with pytest.raises(frame.FrameError):
        settle.settle_times({name: values[keep] for name, values in wave.items()})


def table(first, second):
    values = {f"settle_{code}_ns": 50.0 for code in settle.CODES}
    return {"tt": values | {"settle_128_ns": first}, "ss_hot": values | {"settle_255_ns": second}}


@pytest.mark.parametrize("first, second, expected", [(120.0, 160.0, (255, "ss_hot")), (160.0, 120.0, (128, "tt"))])
def test_slowest_step_in_both_orders(first, second, expected):
    assert settle.slowest(table(first, second)) == expected


@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_figure_fails(value):
    broken = table(120.0, 160.0)
    if value is None:
        del broken["tt"]["settle_85_ns"]
    else:
        broken["tt"]["settle_85_ns"] = value
    with pytest.raises(frame.FrameError):
        settle.slowest(broken)


def test_empty_table_fails():
    with pytest.raises(frame.FrameError):
        settle.slowest({})


def test_report_names_the_codes_of_the_frame_bench():
    text = settle.report(table(120.0, 160.0), {"tt": 1.0, "ss_hot": 2.0}, {"tt": 9e4, "ss_hot": 1e5}, "make")
    assert "to code 128 at tt, and to code 255 at ss_hot" in text
    assert "converts codes 128 and 255 after a frame of code 0" in text
    assert "include the slowest step at every corner" in text
    slow = table(40.0, 160.0)
    slow["tt"]["settle_85_ns"] = 100.0
    text = settle.report(slow, {"tt": 1.0, "ss_hot": 2.0}, {"tt": 9e4, "ss_hot": 1e5}, "make")
    assert "They miss the slowest step at tt." in text
