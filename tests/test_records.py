import json
import math

import pytest

from sasilo import records
from sasilo.bench import BenchError

GOOD = {key: 1.0 for key in records.MODEL_KEYS} | dict(code=2, f0=2.47e9, amplitude=0.51, vdd=1.8)


def write(folder, corner, record=None, log=None):
    place = folder / "spec/model" / corner
    place.mkdir(parents=True, exist_ok=True)
    if record is not None:
        (place / "model.json").write_text(json.dumps(record))
    if log is not None:
        (place / "command.log").write_text(log)


def test_load_reads_a_whole_record(tmp_path):
    write(tmp_path, "tt", GOOD)
    assert records.load(tmp_path, "tt")["code"] == 2


@pytest.mark.parametrize("broken", ["missing", "nan", "no file", "garbled"])
def test_load_refuses_a_broken_record(tmp_path, broken):
    if broken == "missing":
        write(tmp_path, "tt", {key: value for key, value in GOOD.items() if key != "r_tank"})
    elif broken == "nan":
        write(tmp_path, "tt", GOOD | dict(q_loaded=float("nan")))
    elif broken == "garbled":
        write(tmp_path, "tt")
        (tmp_path / "spec/model/tt/model.json").write_text("{not json")
    with pytest.raises(BenchError):
        records.load(tmp_path, "tt")


def test_figures_read_every_agreement_figure(tmp_path):
    log = "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(records.AGREEMENT))
    write(tmp_path, "ss_cold", log="band_code = 1\n" + log + "row model_agreement, missed\n")
    found = records.figures(tmp_path, "ss_cold")
    assert found["lock_error_pct"] == records.AGREEMENT.index("lock_error_pct") + 1.5  # exact: parsed from text


@pytest.mark.parametrize("log", ["lock_error_pct = 12\n", "".join(f"{name} = x\n" for name in records.AGREEMENT)])
def test_figures_refuse_missing_or_garbled_figures(tmp_path, log):
    write(tmp_path, "tt", log=log)
    with pytest.raises(BenchError):
        records.figures(tmp_path, "tt")


def test_expression_known_answer_and_no_value_above_one():
    record = GOOD | dict(g_in=0.0, c_in=0.0, r_tank=700.0, amplitude=0.5, q_injected=5.0, q_loaded=7.0, i_tail=2e-3,
                         v_knee=0.1)
    ratio = records.injection(record, 0.05) * 700.0 / 0.5
    assert 0 < ratio < 1
    assert records.expression(record, 0.05) == pytest.approx(ratio / math.sqrt(1 - ratio ** 2) / 10 * 100)
    assert math.isnan(records.expression(record, 0.3))
