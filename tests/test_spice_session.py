import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from spice_session import Session  # noqa: E402

DECK = """rc step
vin in 0 pwl(0 0 1n 1)
rload in out 1k
cload out 0 1n
.control
set num_threads=1
.endc
.end
"""


def test_session_pause_and_alter(tmp_path):
    session = Session(tmp_path, "rc", DECK)
    session.run(["save v(out)", "stop when time > 1u", "tran 10n 5u", "wrdata early.txt v(out)"])
    time, out = measure.read_columns(tmp_path / "early.txt")
    assert 1e-6 <= time[-1] < 1.1e-6
    session.run(["delete all", "resume", "wrdata late.txt v(out)"])
    time, out = measure.read_columns(tmp_path / "late.txt")
    assert time[-1] == pytest.approx(5e-6)
    # five time constants of 1 us
    assert out[-1] == pytest.approx(1 - 2.718281828 ** -5, abs=1e-3)
    session.run(["alter rload = 2k", "destroy all", "tran 10n 2u", "wrdata slow.txt v(out)"])
    time, out = measure.read_columns(tmp_path / "slow.txt")
    # one time constant of 2 us
    assert out[-1] == pytest.approx(1 - 2.718281828 ** -1, abs=0.01)
    session.close()


def test_session_error_fails(tmp_path):
    session = Session(tmp_path, "rc", DECK)
    with pytest.raises(measure.MeasureError):
        session.run(["tran 10n 1u", "let broken = nosuchvector + 1"])
    session.close()


def test_session_bad_deck_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        Session(tmp_path, "broken", "broken deck\n.include nosuchfile.spice\nrload in 0 1k\n.end\n")
