import subprocess
import sys
from pathlib import Path

import pytest

from trim import TrimError, choose_codes, choose_codes_from_file, choose_codes_from_text, pick_cap_code

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CAP_MHZ = ["4912", "4816", "4720", "4624", "4528", "4432", "4336", "4240"]
TAIL_MA = [f"{0.3 + 0.5 * code:g}" for code in range(16)]


def rows(cap=CAP_MHZ, tail=TAIL_MA):
    cap_rows = [f"cap,{code},{value}" for code, value in enumerate(cap)]
    tail_rows = [f"tail,{code},{value}" for code, value in enumerate(tail)]
    return cap_rows + tail_rows


def csv_text(lines):
    return "\n".join(["kind,code,value", *lines]) + "\n"


def garble(replace=None, drop=None, add=()):
    lines = [line for line in rows() if line != drop]
    if replace:
        old, new = replace
        lines = [new if line == old else line for line in lines]
    return csv_text(lines + list(add))


# known answers


def test_clean_set():
    result = choose_codes_from_text(csv_text(rows()), 4.1)
    assert (result.cap_code, result.tail_code) == (4, 8)
    assert result.frequency_mhz == 4528.0
    assert result.current_ma == 4.3


def test_python_data_matches_text():
    data = [(kind, int(code), float(value)) for kind, code, value in (line.split(",") for line in rows())]
    assert choose_codes(data, 4.1) == choose_codes_from_text(csv_text(rows()), 4.1)


def test_other_target_frequency():
    result = choose_codes_from_text(csv_text(rows()), 4.1, target_mhz=4800)
    assert result.cap_code == 1


def test_target_current_equal_to_reading():
    assert choose_codes_from_text(csv_text(rows()), 4.3).tail_code == 8


def test_target_current_just_above_reading():
    assert choose_codes_from_text(csv_text(rows()), 4.30001).tail_code == 9


def test_currents_out_of_order_fail():
    tail = list(TAIL_MA)
    tail[5] = "9.5"
    with pytest.raises(TrimError, match=r"out of order: tail code 6 .*'tail,6,3\.3'.*tail code 5 .*'tail,5,9\.5'"):
        choose_codes_from_text(csv_text(rows(tail=tail)), 4.3)


# ties


TIE_MHZ = ["4900", "4800", "4700", "4600", "4500", "4476", "4380", "4280"]


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_lower_code(reverse):
    lines = rows(cap=TIE_MHZ)
    if reverse:
        lines.reverse()
    assert choose_codes_from_text(csv_text(lines), 4.3).cap_code == 4


@pytest.mark.parametrize("lower_above", [True, False])
def test_picker_tie_goes_to_lower_code(lower_above):
    frequencies = {2: 4500.0, 3: 4476.0} if lower_above else {2: 4476.0, 3: 4500.0}
    assert pick_cap_code(frequencies, 4488.0) == 2
    assert pick_cap_code(dict(reversed(list(frequencies.items()))), 4488.0) == 2


def test_tie_against_code_order_fails():
    caps = list(TIE_MHZ)
    caps[4], caps[5] = caps[5], caps[4]
    with pytest.raises(TrimError, match=r"out of order: cap code 5 .*'cap,5,4500'"):
        choose_codes_from_text(csv_text(rows(cap=caps)), 4.3)


def test_half_lsb_case_is_a_real_tie():
    result = choose_codes_from_file(CASES / "half_lsb.csv", 4.3)
    assert result.cap_code == 3
    assert result.frequency_mhz - 4488 == 4488 - 4443.125


def test_near_half_lsb_case():
    result = choose_codes_from_file(CASES / "near_half_lsb.csv", 4.3)
    assert result.cap_code == 4


def test_half_lsb_case_reversed():
    lines = (CASES / "half_lsb.csv").read_text().splitlines()
    text = "\n".join([lines[0], *reversed(lines[1:])])
    assert choose_codes_from_text(text, 4.3).cap_code == 3


# code order


@pytest.mark.parametrize(
    "case, pattern",
    [
        ("tail_spike.csv", r"out of order: tail code 4 .*'tail,4,6\.85'.*tail code 3 .*'tail,3,9\.9'"),
        ("tail_dip.csv", r"out of order: tail code 8 .*'tail,8,7\.2'.*tail code 7 .*'tail,7,7\.3'"),
        ("cap_rise.csv", r"out of order: cap code 3 .*'cap,3,4640\.0'.*cap code 2 .*'cap,2,4622\.625'"),
        ("cap_dip.csv", r"out of order: cap code 6 .*'cap,6,4263\.625'.*cap code 5 .*'cap,5,4250\.0'"),
    ],
)
def test_readings_out_of_order_fail(case, pattern):
    with pytest.raises(TrimError, match=pattern):
        choose_codes_from_file(CASES / case, 6.5)


def test_readings_out_of_order_reversed_lines_fail():
    lines = (CASES / "tail_spike.csv").read_text().splitlines()
    text = "\n".join([lines[0], *reversed(lines[1:])])
    with pytest.raises(TrimError, match=r"out of order: tail code 4"):
        choose_codes_from_text(text, 6.5)


def test_readings_within_order_tolerance():
    result = choose_codes_from_file(CASES / "within_order_tolerance.csv", 6.6)
    assert (result.cap_code, result.tail_code) == (2, 3)


# failures


def test_target_no_code_reaches():
    with pytest.raises(TrimError, match=r"8 mA.*tail code 15.*'tail,15,7\.8'"):
        choose_codes_from_text(csv_text(rows()), 8.0)


@pytest.mark.parametrize(
    "text, pattern",
    [
        (garble(drop="cap,5,4432"), r"missing reading: cap code 5"),
        (garble(drop="tail,15,7.8"), r"missing reading: tail code 15"),
        (garble(add=["cap,2,4700"]), r"repeated.*cap code 2.*'cap,2,4700'"),
        (garble(replace=("cap,3,4624", "cap,3,46x4")), r"'cap,3,46x4'.*cap code 3.*not numeric"),
        (garble(replace=("cap,3,4624", "cap,3,")), r"'cap,3,'.*cap code 3.*not numeric"),
        (garble(replace=("cap,3,4624", "cap,3,nan")), r"'cap,3,nan'.*cap code 3.*not finite"),
        (garble(replace=("tail,6,3.3", "tail,6,inf")), r"'tail,6,inf'.*tail code 6.*not finite"),
        (garble(replace=("tail,6,3.3", "tail,6,-0.5")), r"'tail,6,-0\.5'.*tail code 6.*outside"),
        (garble(replace=("tail,6,3.3", "tail,6,75")), r"'tail,6,75'.*tail code 6.*outside"),
        (garble(replace=("cap,3,4624", "cap,3,462.4")), r"'cap,3,462\.4'.*cap code 3.*outside"),
        (garble(add=["cap,8,4100"]), r"'cap,8,4100'.*cap code 8.*outside"),
        (garble(add=["tail,16,8.3"]), r"'tail,16,8\.3'.*tail code 16.*outside"),
        (garble(add=["tail,-1,0.1"]), r"'tail,-1,0\.1'.*not an integer"),
        (garble(replace=("cap,3,4624", "cap,3.0,4624")), r"'cap,3\.0,4624'.*not an integer"),
        (garble(add=["vco,1,4400"]), r"'vco,1,4400'.*unknown kind"),
        (garble(add=["cap,1"]), r"'cap,1'.*3 fields"),
        (garble(add=["cap,1,4400,5"]), r"'cap,1,4400,5'.*3 fields"),
        ("kind,code,val\n" + "\n".join(rows()), r"header"),
        ("\n".join(rows()), r"header"),
        ("", r"empty"),
    ],
    ids=[
        "missing cap",
        "missing tail",
        "repeated",
        "non-numeric",
        "empty value",
        "nan",
        "inf",
        "negative current",
        "current too high",
        "frequency too low",
        "cap code out of range",
        "tail code out of range",
        "negative code",
        "fractional code",
        "unknown kind",
        "short line",
        "long line",
        "bad header",
        "no header",
        "empty file",
    ],
)
def test_garbled_readings_fail(text, pattern):
    with pytest.raises(TrimError, match=pattern):
        choose_codes_from_text(text, 4.3)


def test_garbled_line_number_given():
    text = garble(replace=("cap,3,4624", "cap,3,nan"))
    with pytest.raises(TrimError, match=r"line 5"):
        choose_codes_from_text(text, 4.3)


@pytest.mark.parametrize(
    "data, pattern",
    [
        ([("cap", 1, float("nan"))], r"cap code 1.*not finite"),
        ([("cap", 1, "4400"), ("cap", 1, 4400.0)], r"repeated.*cap code 1"),
        ([("cap", True, 4400.0)], r"not an integer"),
        ([("tail", 2, None)], r"tail code 2.*not numeric"),
        ([("cap", 1)], r"not a \(kind, code, value\) triple"),
    ],
)
def test_garbled_python_data_fails(data, pattern):
    with pytest.raises(TrimError, match=pattern):
        choose_codes(data, 4.3)


@pytest.mark.parametrize("target", [float("nan"), float("inf"), 0.0, -1.0, 60.0])
def test_bad_target_current_fails(target):
    with pytest.raises(TrimError, match="target current"):
        choose_codes_from_text(csv_text(rows()), target)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        choose_codes_from_file(tmp_path / "absent.csv", 4.3)


# command line


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "trim", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_cli_prints_codes():
    done = run_cli(CASES / "near_half_lsb.csv", "--target-ma", "4.3")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["cap_code = 4", "tail_code = 8"]


def test_cli_target_mhz():
    done = run_cli(CASES / "half_lsb.csv", "--target-ma", "1", "--target-mhz", "4200")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["cap_code = 7", "tail_code = 2"]


def test_cli_error_exits_2(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_text(garble(replace=("tail,6,3.3", "tail,6,nan")))
    done = run_cli(path, "--target-ma", "4.3")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "'tail,6,nan'" in done.stderr


def test_cli_unreachable_target_exits_2():
    done = run_cli(CASES / "half_lsb.csv", "--target-ma", "20")
    assert done.returncode == 2
    assert "tail code 15" in done.stderr
