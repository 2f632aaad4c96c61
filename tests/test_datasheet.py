"""CACE datasheet: YAML writer, summaries and the datasheet's tables"""

import json
import re
import shutil
from pathlib import Path

import pytest

from lusgen.datasheet import cace_run, compare, report, summary, templates, write_yaml
from lusgen.datasheet.cace_hook import post_script
from lusgen.datasheet.corners import library_lines
from lusgen.datasheet.spec import LIMITS, DatasheetError, corner, parameters, read_limits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CACE_RUN = CASES / "datasheet_cace_run"
STANDIN = CASES / "datasheet_standin_summary.json"
GARBLED_LIMITS = CASES / "datasheet_garbled.limits.toml"
GARBLED_SUMMARY = CASES / "datasheet_cace_garbled.md"


@pytest.fixture
def limits():
    return read_limits(LIMITS)


def yaml_block(text, name):
    """The lines of one parameter's block in the YAML."""
    lines = text.splitlines()
    start = lines.index(f"  {name}:")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"^  \S", lines[index])), len(lines))
    return "\n".join(lines[start:end])


def changed_limits(tmp_path, row, old, new):
    """A copy of the limits file with one line of one row changed."""
    text = LIMITS.read_text()
    start = text.index(f'name = "{row}"')
    end = text.index(old, start) + len(old)
    copy = tmp_path / "changed.limits.toml"
    copy.write_text(text[:end - len(old)] + new + text[end:])
    return copy


# YAML writer

def test_yaml_takes_limits_from_limits_file(tmp_path):
    print("checking that a changed dnl limit and inl grid in a copy of the limits show in the YAML")
    first = changed_limits(tmp_path, "dnl", "max = 0.5", "max = 0.4")
    yaml = write_yaml.yaml_text(read_limits(first))
    assert "maximum:\n          value: 0.4" in yaml_block(yaml, "dnl")
    assert "maximum:\n          value: 0.5" in yaml_block(yaml, "inl")

    # the committed limits give 0.5
    original = write_yaml.yaml_text(read_limits(LIMITS))
    assert "maximum:\n          value: 0.5" in yaml_block(original, "dnl")

    # a grid of the file becomes the conditions
    second = changed_limits(tmp_path, "inl", "temp = [-40, 27, 125]", "temp = [-20, 85]")
    yaml = write_yaml.yaml_text(read_limits(second))
    assert "temperature:\n        enumerate: [-20, 85]" in yaml_block(yaml, "inl")
    assert "temperature:\n        enumerate: [-40, 27, 125]" in yaml_block(yaml, "dnl")


def test_yaml_has_every_row_but_the_area(limits):
    print("checking that every row of the limits but the layout's area is a CACE parameter")
    sheet = write_yaml.datasheet(limits)
    rows = {row["name"] for row in limits["rows"]}
    assert rows - set(sheet["parameters"]) == {"area"}
    assert "left out" in write_yaml.yaml_text(limits).splitlines()[2]
    monotonic = sheet["parameters"]["monotonic"]
    assert monotonic["tool"]["ngspice"]["collate"] == "sample"
    assert monotonic["conditions"]["sample"]["enumerate"] == list(range(1, 41))
    assert monotonic["spec"]["monotonic_yield"]["minimum"] == {"value": 0.95}

    # a stretch row's limit is printed and fails nothing
    assert sheet["parameters"]["gain_error"]["spec"]["gain_error_lsb"]["maximum"] == {"value": 0.5, "fail": False}

    # CACE scales a limit by its unit, so the settling time goes to CACE in seconds
    assert sheet["parameters"]["settling"]["spec"]["t_settle"]["unit"] == "us"


def test_yaml_refuses_missing_limits(tmp_path, capsys):
    print("checking that the writer refuses a limits file that is not there")
    missing = tmp_path / "none.limits.toml"
    with pytest.raises(DatasheetError, match="missing"):
        read_limits(missing)
    code = write_yaml.main(["--limits", str(missing), "--out", str(tmp_path / "out.yaml"),
                            "--templates", str(tmp_path / "templates")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out.yaml").exists()


def test_yaml_refuses_garbled_limits(tmp_path, capsys):
    print(f"checking that the writer refuses {GARBLED_LIMITS.name}")
    with pytest.raises(DatasheetError, match="garbled"):
        read_limits(GARBLED_LIMITS)
    code = write_yaml.main(["--limits", str(GARBLED_LIMITS), "--out", str(tmp_path / "out.yaml"),
                            "--templates", str(tmp_path / "templates")])
    assert code == 1
    assert "garbled" in capsys.readouterr().err


def test_yaml_refuses_row_without_grid(tmp_path):
    print("checking that a bench row with neither samples nor grid is refused, by its name")
    copy = changed_limits(tmp_path, "settling", "at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]}", "")
    with pytest.raises(DatasheetError, match="row settling has neither samples nor an 'at' grid"):
        read_limits(copy)


def test_committed_cace_files_match_writer():
    print("checking that cace/ holds what write_yaml writes from the limits and the bench generator")
    assert write_yaml.main(["--check"]) == 0


def test_templates_are_the_xschem_benches():
    print("checking that each template is its xschem sheet with one CACE block added")
    files = templates.templates()
    for name, text in files.items():
        sheet = "tb_linearity.sch" if name == f"{templates.MISMATCH}.sch" else name
        committed = (ROOT / "xschem" / sheet).read_text()
        assert text.startswith(committed), name
        block = text[len(committed):]
        assert block.count("\nC {") == 0 and block.startswith("C {code_shown.sym}"), name
        assert "CACE\\{DUT_path\\}" in block and "wrdata CACE\\{filename\\}_CACE\\{N\\}.data" in block
    assert "seed=CACE\\{sample\\}" in files[f"{templates.MISMATCH}.sch"]


def test_corner_files_swap_passive_corner(limits):
    print("checking that ss_rlow takes the ss transistor section with the low resistor and capacitor files")
    lines = "\n".join(library_lines(corner(limits, "ss_rlow"), mismatch=True))
    assert "parameters_fet_ss.spice" in lines and "corners/ss.spice" in lines
    assert "parameters_res_low.spice" in lines and "parameters_cap_low.spice" in lines
    assert "rescap/res_low__cap_low.spice" in lines and "res_typical" not in lines
    assert ".param MC_MM_SWITCH=1" in lines
    plain = "\n".join(library_lines(corner(limits, "tt")))
    assert "res_typical__cap_typical" in plain and ".param MC_MM_SWITCH=0" in plain


# CACE's summary and the datasheet summary

def test_cace_run_reads_as_summary(limits):
    print(f"checking that the CACE run in {CACE_RUN.name} reads as a full datasheet summary")
    found = cace_run.read_cace_run(CACE_RUN, limits)
    assert set(found) == set(parameters(limits))
    settling = found["settling"]["points"]
    assert len(settling) == 42
    assert all(0.5 < point["values"]["t_settle_us"] < 1.0 for point in settling)
    assert len(found["monotonic"]["points"]) == 7


def test_garbled_cace_summary_fails(tmp_path, limits):
    print(f"checking that {GARBLED_SUMMARY.name} is refused as garbled")
    folder = tmp_path / "run"
    shutil.copytree(CACE_RUN, folder)
    shutil.copy(GARBLED_SUMMARY, folder / "summary.md")
    with pytest.raises(DatasheetError, match="garbled"):
        cace_run.read_cace_run(folder, limits)


def test_garbled_simulation_summary_fails(tmp_path, limits):
    print("checking that a simulation summary with a word for a number is refused, naming its parameter")
    folder = tmp_path / "run"
    shutil.copytree(CACE_RUN, folder)
    path = folder / "parameters" / "glitch" / "simulation_summary.csv"
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    cells[-1] = "nan?"
    lines[5] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="of parameter glitch is garbled"):
        cace_run.read_cace_run(folder, limits)


def test_cace_summary_missing_parameter_fails(tmp_path, limits):
    print("checking that a CACE run without a parameter's row or results fails, naming the parameter")
    folder = tmp_path / "run"
    shutil.copytree(CACE_RUN, folder)

    # no results
    shutil.rmtree(folder / "parameters" / "inl")
    with pytest.raises(DatasheetError, match="parameter inl"):
        cace_run.read_cace_run(folder, limits)

    # no row in summary.md
    text = (CACE_RUN / "summary.md").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("| Glitch energy ")]
    assert len(kept) == len(text.splitlines()) - 1
    shutil.copytree(CACE_RUN / "parameters" / "inl", folder / "parameters" / "inl")
    (folder / "summary.md").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="no row for parameter glitch"):
        cace_run.read_cace_run(folder, limits)


def test_cace_error_status_fails(tmp_path, limits):
    print("checking that a parameter that CACE left in error fails, naming it")
    folder = tmp_path / "run"
    shutil.copytree(CACE_RUN, folder)
    text = (CACE_RUN / "summary.md").read_text()
    lines = [re.sub(r"Pass ✅", "Error ❗", line) if line.startswith("| Settling time ") else line
             for line in text.splitlines()]
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="parameter settling with status 'Error'"):
        cace_run.read_cace_run(folder, limits)


def test_summary_missing_parameter_fails(tmp_path, limits):
    print("checking that a datasheet summary without a parameter, or garbled, is refused")
    data = json.loads(STANDIN.read_text())
    del data["parameters"]["vref_current"]
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="no result for parameter vref_current"):
        summary.read_summary(path, limits)

    # a point short
    data = json.loads(STANDIN.read_text())
    data["parameters"]["dnl"]["points"].pop(3)
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="parameter dnl has 41 points where 42 belong"):
        summary.read_summary(path, limits)

    # garbled
    path.write_text(STANDIN.read_text()[:500])
    with pytest.raises(DatasheetError, match="garbled"):
        summary.read_summary(path, limits)


def test_standin_and_cace_give_same_tables(limits):
    print("checking that a stand-in summary and a CACE summary make tables of one shape")
    standin = summary.read_summary(STANDIN, limits)
    cace = summary.new_summary(dict(standin["runner"], name="CACE"))
    cace["parameters"] = cace_run.read_cace_run(CACE_RUN, limits)
    summary.check_summary(cace, limits, "the CACE summary")
    first, second = report.tables(limits, standin), report.tables(limits, cace)
    assert first.keys() == second.keys()
    for key in first:
        assert first[key]["header"] == second[key]["header"], key
        assert len(first[key]["rows"]) == len(second[key]["rows"]), key
        assert [row[0] for row in first[key]["rows"]] == [row[0] for row in second[key]["rows"]], key
        assert all(len(row) == len(first[key]["header"]) for row in second[key]["rows"]), key

    # the worst code stands beside the worst value
    dnl = next(row for row in second["results"]["rows"] if row[0] == "dnl")
    assert re.match(r"code \d+$", dnl[5])


def test_document_names_its_runner(limits):
    print("checking that the document says which runner made it, with its command and date")
    data = summary.read_summary(STANDIN, limits)
    rows = [{"row": "dnl", "figure": "dnl_max_lsb", "unit": "LSB", "datasheet": 0.0023, "signoff": 0.0023,
             "difference": 0.0, "tolerance": "0.01 LSB", "agrees": True}]
    check = {"command": "signoff sim", "version": "signoff", "date": "today", "folder": "there",
             "runner": "stand-in", "rows": rows}
    text = report.document(limits, data, check)
    assert "made by **plain ngspice stand-in**" in text
    assert data["runner"]["command"] in text and data["runner"]["date"] in text
    assert "no layout yet" in text


def test_comparison_tolerances(limits):
    print("checking the tolerances of the comparison with the sign-off: 0.01 LSB and 1 %")
    data = summary.read_summary(STANDIN, limits)
    linear = data["parameters"]["check_linearity_tt"]["points"][0]["values"]
    settle = data["parameters"]["check_settling_tt"]["points"][0]["values"]["t_settle_us"]
    values = {"dnl": linear["dnl_max_lsb"] + 0.009, "inl": linear["inl_max_lsb"] - 0.011,
              "settling": settle * 1.02}
    agrees = {row["row"]: row["agrees"] for row in compare.agreement(data, values)}
    assert agrees == {"dnl": True, "inl": False, "settling": False}


# the post script behind CACE

def test_post_script_failure_names_run(tmp_path):
    print("checking that a run folder without the bench's output fails with the folder's name")
    with pytest.raises(DatasheetError, match=re.escape(str(tmp_path))):
        post_script("linearity", tmp_path, 3.3)
    assert "linearity.txt is missing" in (tmp_path / "post.log").read_text()
