import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

TIMES = {"t_arm": 5.5e-6, "t_c0": 6.5e-6, "t_c1": 56.5e-6, "t_a0": 66.5e-6, "t_below": 110.0e-6,
         "t_handover": 110.4e-6, "t_a1": 116.5e-6}


def ramp(lsb=1.5e-6, offset=2e-9):
    return [offset + lsb * k for k in range(64)]


def test_dnl_of_a_straight_line_is_zero():
    assert plots.dnl(ramp()) == pytest.approx([0.0] * 63, abs=1e-9)


def test_dnl_known_answer():
    # code 32 one and a half LSB above the line: the step into it is +1.5, the step out -1.5
    currents = ramp()
    currents[32] += 1.5 * 1.5e-6
    steps = plots.dnl(currents)
    assert steps[31] == pytest.approx(1.5)
    assert steps[32] == pytest.approx(-1.5)
    assert steps[0] == pytest.approx(0.0, abs=1e-9)


def test_dnl_lsb_from_the_endpoints():
    # full scale 10 % high: every step is 0 against an LSB taken from the endpoints
    assert plots.dnl([1.1 * x for x in ramp()]) == pytest.approx([0.0] * 63, abs=1e-9)
    currents = ramp()
    currents[63] += 63 * 1.5e-6     # doubles the LSB: the inner steps read -0.5
    assert plots.dnl(currents)[10] == pytest.approx(-0.5)


def test_dnl_bad_input():
    with pytest.raises(plots.DataError):
        plots.dnl(ramp()[:63])
    with pytest.raises(plots.DataError):
        plots.dnl(list(reversed(ramp())))


def test_phases_known_answer():
    states = plots.phases(TIMES)
    assert [s[0] for s in states] == ["armed", "CATH", "GAP", "DISCH", "BRIDGE"]
    assert states[1][1:] == (6.5e-6, 56.5e-6)
    assert states[3][1:] == (66.5e-6, 110.4e-6)
    assert states[4][1:] == (110.4e-6, 116.5e-6)


def test_phases_out_of_order_or_missing_fail():
    for name, value in (("t_c1", 5e-6), ("t_handover", 120e-6), ("t_below", 111e-6), ("t_below", 60e-6)):
        with pytest.raises(plots.DataError):
            plots.phases({**TIMES, name: value})
    with pytest.raises(plots.DataError):
        plots.phases({k: v for k, v in TIMES.items() if k != "t_a1"})


def transfer(picked=9):
    return {"trim": [float(k) for k in range(16)], "fs_ua": [90.0 + 1.33 * k for k in range(16)],
            "picked": [1.0 if k == picked else 0.0 for k in range(16)]}


def test_trim_transfer_known_answer():
    codes, fs, picked = plots.trim_transfer(transfer(picked=3))
    assert codes == list(range(16))
    assert fs[15] == pytest.approx(109.95)
    assert picked == 3
    assert plots.trim_transfer(transfer(picked=12))[2] == 12


@pytest.mark.parametrize("change", [
    lambda t: t["picked"].__setitem__(4, 1.0),            # two codes picked
    lambda t: t["picked"].__setitem__(9, 0.0),            # none
    lambda t: t["picked"].__setitem__(9, 2.0),
    lambda t: t["trim"].pop(),                            # 15 codes
    lambda t: t["trim"].__setitem__(3, 3.5),
    lambda t: t["fs_ua"].__setitem__(0, -90.0),
])
def test_trim_transfer_bad_input(change):
    columns = transfer()
    change(columns)
    with pytest.raises(plots.DataError):
        plots.trim_transfer(columns)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ela)\n 0.0e+00 1.5e+00\n 1.0e-06 -2.0e-01\n")
    assert plots.read_columns(path, ("t", "v")) == {"t": [0.0, 1e-6], "v": [1.5, -0.2]}
    csv = tmp_path / "trim_fs.csv"
    csv.write_text("trim,fs_ua,picked\n0,90.1,0\n1,91.4,1\n")
    cols = plots.read_columns(csv, ("trim", "fs_ua", "picked"), separator=",", header=("trim", "fs_ua", "picked"))
    assert cols["fs_ua"] == [90.1, 91.4]


@pytest.mark.parametrize("text", [
    "",
    " time v(ela)\n",
    " time v(ela) v(elr)\n 0 1 2\n",
    " time v(ela)\n 0 1\n 1e-6\n",
    " time v(ela)\n 0 1\n 1e-6 abc\n",
])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(plots.DataError):
        plots.read_columns(path, ("t", "v"))


def test_read_columns_missing_or_wrong_header_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_columns(tmp_path / "none.txt", ("t", "v"))
    csv = tmp_path / "trim_fs.csv"
    csv.write_text("code,fs_ua,picked\n0,90.1,0\n")
    with pytest.raises(plots.DataError):
        plots.read_columns(csv, ("trim", "fs_ua", "picked"), separator=",", header=("trim", "fs_ua", "picked"))


def test_run_folders_need_every_data_file(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2", "tt_sample_10"):
        (tmp_path / "spec" / "dnl" / name).mkdir(parents=True)
        (tmp_path / "spec" / "dnl" / name / "dnl_codes.txt").write_text("x")
    found = plots.run_folders(tmp_path, "dnl", "dnl_codes.txt")
    assert [p.name for p in found] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    (tmp_path / "spec" / "dnl" / "tt_sample_2" / "dnl_codes.txt").unlink()
    with pytest.raises(plots.DataError):
        plots.run_folders(tmp_path, "dnl", "dnl_codes.txt")
    with pytest.raises(plots.DataError):
        plots.run_folders(tmp_path, "trim", "trim_fs.csv")


def test_samples_apart_from_the_nominal_run():
    assert plots.is_sample(Path("spec/trim/tt_sample_12"))
    assert plots.is_sample(Path("ss_cold_sample_3"))
    assert not plots.is_sample(Path("spec/trim/tt"))
    assert not plots.is_sample(Path("tt_code_63.0_load_2.0"))


def test_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: x\ntrim_code = 9\ntrim_inl_pct = 0.0312\ntrim_code_x = 3\n")
    assert plots.printed(log, "trim_code") == [9.0]
    assert plots.printed(log, "dnl_lsb") == []
    with pytest.raises(plots.DataError):
        plots.printed(tmp_path / "none.log", "trim_code")


def test_main_fails_on_an_empty_folder(tmp_path):
    assert plots.main([str(tmp_path), "dnl"]) == 1
