# ==============================================================================
# test_predict.py    Prediction check, its record and the extracted gain
# ==============================================================================

import json
import math
import re

import pytest

from alymixsizer import design, operating, predict
from alymixsizer.cli import main

RECORD = {
    "bare_db":      23.86,
    "division_db":  -7.59,
    "lo_db":        -1.06,
    "divided_db":   16.27,
    "simulated_db": 15.35,
    "extracted_db": None,
}


def record(**changes):
    return dict(RECORD, **changes)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [1.49, -1.49, 0.0])
def test_check_passes_just_inside_the_limit(error):
    lines = predict.check(record(divided_db=15.35 + error))
    assert f"lies {error:+.2f} dB from the simulated gain, within 1.5 dB" in lines[-1]


@pytest.mark.parametrize("error", [1.51, -1.51, 6.0])
def test_check_fails_just_past_the_limit(error):
    with pytest.raises(predict.PredictionError, match=rf"prediction check failed: the predicted gain lies "
                                                      rf"\{error:+.2f} dB from the simulated gain, limit 1\.5 dB"):
        predict.check(record(divided_db=15.35 + error))


def test_check_prints_both_figures_the_division_and_the_extracted_gain():
    text = "\n".join(predict.check(record(extracted_db=13.65)))
    for name, value in (("bare square-wave gain", "23.86"), ("current division", "-7.59"),
                        ("predicted, divided", "16.27"), ("simulated, schematic", "15.35"), ("extracted", "13.65")):
        assert re.search(rf"^{re.escape(name)} +{re.escape(value)} dB$", text, re.MULTILINE), name
    assert "no extracted run" in "\n".join(predict.check(record()))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    path = tmp_path / "check" / "prediction.json"
    predict.write(record(extracted_db=13.65), path)
    assert predict.read(path)["extracted_db"] == 13.65


def test_missing_record_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="cannot be read.*run alymixsizer predict"):
        predict.read(tmp_path / "prediction.json")


@pytest.mark.parametrize("text, words", [
    ('{"bare_db": 23.86, "divided_db": 16.', "not valid JSON"),
    ("[1, 2]", "expected a JSON object"),
    (json.dumps({k: v for k, v in RECORD.items() if k != "simulated_db"}), "key simulated_db: expected a finite number"),
    (json.dumps(record(divided_db="16.27")), "key divided_db: expected a finite number"),
    (json.dumps(record(division_db=True)), "key division_db: expected a finite number"),
    (json.dumps(record(bare_db=math.nan)), "key bare_db: expected a finite number"),
    (json.dumps({k: v for k, v in RECORD.items() if k != "lo_db"}), "key lo_db: expected a finite number"),
    (json.dumps(record(extracted_db="13.65")), "key extracted_db: expected a finite number or null"),
])
def test_garbled_record_fails(tmp_path, text, words):
    path = tmp_path / "prediction.json"
    path.write_text(text)
    with pytest.raises(predict.PredictionError, match=words):
        predict.read(path)


def test_command_exits_1_on_a_failed_check_and_2_on_a_garbled_record(tmp_path, capsys):
    path = tmp_path / "prediction.json"
    predict.write(record(divided_db=17.0), path)
    assert main(["check-prediction", "--record", str(path)]) == 1
    assert "prediction check failed" in capsys.readouterr().err

    predict.write(record(), path)
    assert main(["check-prediction", "--record", str(path)]) == 0
    assert "within 1.5 dB" in capsys.readouterr().out

    path.write_text("{")
    assert main(["check-prediction", "--record", str(path)]) == 2
    assert "not valid JSON" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Extracted gain from signoff's values
# ------------------------------------------------------------------------------

HEADER = "row,where,value,unit,netlist\n"


def test_no_values_file_gives_no_extracted_gain(tmp_path):
    assert predict.extracted_gain(tmp_path / "values.csv") is None


def test_only_the_extracted_gain_at_the_corner_point_is_taken(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "conversion_gain,tt vdd=1.2,15.3538,dB,schematic\n"
                             "conversion_gain,tt vdd=1.08,12.1,dB,layout\n"
                             "conversion_gain,ss vdd=1.2,11.9,dB,layout\n"
                             "gm_noise,tt vdd=1.2,1.45,nV/rtHz,layout\n")
    assert predict.extracted_gain(path) is None
    path.write_text(path.read_text() + "conversion_gain,tt vdd=1.2,13.65,dB,layout\n")
    assert predict.extracted_gain(path) == 13.65


@pytest.mark.parametrize("value", ["", "n/a", "nan"])
def test_garbled_extracted_gain_fails(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"conversion_gain,tt vdd=1.2,{value},dB,layout\n")
    with pytest.raises(predict.PredictionError, match="line 2"):
        predict.extracted_gain(path)


# ------------------------------------------------------------------------------
# Finger width of the tables
# ------------------------------------------------------------------------------

def test_prediction_refuses_fingers_the_tables_do_not_hold(tmp_path):
    data = design.load("design/mixer.json")
    data["gm"]["nmos"].update(w_um=200.0, ng=25)
    with pytest.raises(predict.PredictionError, match="gm.nmos has 8 um fingers, off the table axis 5, 10, 20 um"):
        predict.predict(data, {})


@pytest.mark.parametrize("count, finger", [(40, 5.0), (20, 10.0), (10, 20.0)])
def test_prediction_takes_every_finger_width_of_the_table_axis(count, finger):
    assert operating.axis_finger({"w_um": 200.0, "l_um": 0.3, "ng": count}, "gm.nmos") == finger
