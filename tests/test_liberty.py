import dataclasses
import gzip
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from amquell import AmquellError, config, csvout, kit, liberty
from conftest import HEADER, run_sta, run_yosys_read

CASES = Path(__file__).parent / "cases"


def arc(pin, last_load, side):
    index_1, index_2 = [5, 20, 80], [0.36, 1.44, last_load]
    grid = [[10 + i + j for j in range(3)] for i in range(3)]
    return {"input": pin, "output": "Y", "sense": "negative_unate", "side": side,
            "when": " & ".join(side), "sdf_cond": "", "index_1": index_1, "index_2": index_2,
            **{kind: grid for kind in liberty.TABLES}}


def result(cell="NAND2xp33_ASAP7_75t_R", temp=25.0, loads=(23.04, 11.52)):
    return {"cell": cell, "flavour": "R", "corner": {"name": "tt", "vdd": 0.7, "temp": temp},
            "area_um2": 0.05832, "inputs": ["A", "B"], "outputs": ["Y"], "functions": {"Y": "!(A * B)"},
            "pins": {p: {"capacitance": 0.5, "rise_capacitance": 0.49, "fall_capacitance": 0.51} for p in "AB"},
            "arcs": [arc("A", loads[0], {"B": 1}), arc("B", loads[1], {"A": 1})],
            "least": {"Y": {"charge_fc": 0.782, "pulse": "dexp"}}}


def written(tmp_path, data, notes=("test",)):
    path = tmp_path / f"{data['cell']}.lib"
    liberty.write_cell(path, data, HEADER, list(notes))
    return path


def pin_attribute(path, name):
    library = parse_liberty(path.read_text())
    pin = library.get_groups("cell")[0].get_groups("pin", "Y")[0]
    return pin[name]


def test_max_capacitance_is_least_final_load_of_the_pin(tmp_path):
    assert pin_attribute(written(tmp_path, result(loads=(23.04, 11.52))), "max_capacitance") == pytest.approx(11.52)
    assert pin_attribute(written(tmp_path, result(loads=(11.52, 23.04))), "max_capacitance") == pytest.approx(11.52)


def test_critical_charge_attribute(tmp_path):
    path = written(tmp_path, result())
    assert pin_attribute(path, "critical_charge_min") == pytest.approx(0.782)
    assert "define (critical_charge_min, pin, float);" in path.read_text()


def test_no_attribute_without_flipping_row(tmp_path):
    data = result()
    data["least"] = {"Y": {"charge_fc": None, "pulse": None}}
    assert "critical_charge_min" not in written(tmp_path, data).read_text().split("critical_charge_unit : ")[1]


def test_size_limit(tmp_path):
    data = result()
    data["arcs"] = data["arcs"] * 60
    with pytest.raises(AmquellError, match="50 KB"):
        written(tmp_path, data)


def test_merge_keeps_every_template(tmp_path):
    first = written(tmp_path, result())
    second = written(tmp_path, result(cell="INVx1_ASAP7_75t_R", loads=(46.08, 46.08)))
    merged = liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])
    library = parse_liberty(merged)
    names = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert len(names) == 3
    assert len(library.get_groups("cell")) == 2


def test_merge_refuses_other_conditions(tmp_path):
    first = written(tmp_path, result())
    (tmp_path / "hot").mkdir()
    second = written(tmp_path / "hot", result(cell="INVx1_ASAP7_75t_R", temp=100.0))
    with pytest.raises(AmquellError, match="differ"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


@pytest.mark.parametrize("temp, marked", [(125.0, False), (126.0, True), (-40.0, False), (-41.0, True)])
def test_extrapolated_mark(temp, marked):
    assert config.Corner("hot", "7nm_SS.pm", 0.63, temp).extrapolated is marked


def test_condition_name():
    assert liberty.condition_name(0.7, 25) == "PVT_0P7V_25C"
    assert liberty.condition_name(0.77, 0) == "PVT_0P77V_0C"
    assert liberty.condition_name(0.63, -40) == "PVT_0P63V_M40C"


@pytest.mark.tools
@pytest.mark.parametrize("temp", [25.0, 150.0])
def test_opensta_reads_cell_file(tmp_path, temp):
    code, text = run_sta(written(tmp_path, result(temp=temp)), tmp_path)
    assert code == 0 and "amquell-read-ok" in text
    assert "Warning" not in text and "Error" not in text, text


@pytest.mark.tools
def test_yosys_reads_cell_file(tmp_path):
    path = written(tmp_path, result())
    code, text = run_yosys_read(path, tmp_path)
    assert code == 0, text
    assert "Warning" not in text


# driver waveforms

SHARES = [0, 0.1, 0.3, 0.5, 0.7, 0.9, 1]
RISE_STEPS = [0, 0.3, 0.55, 0.75, 0.95, 1.2, 1.5]
FALL_STEPS = [0, 0.2, 0.45, 0.7, 0.9, 1.1, 1.35]


def wave(name, steps, slews=(5, 20, 80), shares=SHARES):
    return {"name": name, "index_1": list(slews), "index_2": list(shares),
            "values": [[float(liberty.number(slew * step)) for step in steps] for slew in slews]}


def waves():
    return {"rise": wave("amquell_predriver_tt:rise", RISE_STEPS), "fall": wave("amquell_predriver_tt:fall", FALL_STEPS)}


def with_waves(data, given=None):
    data["waveforms"] = given or waves()
    return data


def waveform_groups(path_or_text):
    text = path_or_text if isinstance(path_or_text, str) else path_or_text.read_text()
    library = parse_liberty(text)
    return library, {str(group["driver_waveform_name"]).strip('"'): group
                     for group in library.get_groups("normalized_driver_waveform")}


def test_no_waveforms_write_the_same_file(tmp_path):
    # nand2xp33_r_cell.lib is this cell file as written at commit 5547451, before the waveforms
    expected = (CASES / "nand2xp33_r_cell.lib").read_text()
    assert written(tmp_path, result()).read_text() == expected
    data = result()
    data["waveforms"] = None
    assert written(tmp_path, data).read_text() == expected


def test_waveforms_read_back(tmp_path):
    given = waves()
    library, groups = waveform_groups(written(tmp_path, with_waves(result(), given)))
    assert list(groups) == [given["rise"]["name"], given["fall"]["name"]]
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    for edge in ("rise", "fall"):
        group = groups[given[edge]["name"]]
        template = templates[str(group.args[0])]
        assert str(template["variable_1"]) == "input_net_transition"
        assert str(template["variable_2"]) == "normalized_voltage"
        assert str(group.args[0]).startswith("amquell_driver_3x7_")
        for key in ("index_1", "index_2"):
            assert group.get_array(key)[0].tolist() == given[edge][key]
            assert template.get_array(key)[0].tolist() == given[edge][key]
        assert group.get_array("values").tolist() == given[edge]["values"]
    rise, fall = groups.values()
    assert str(rise["driver_waveform_name"]) != str(fall["driver_waveform_name"])
    assert rise.get_array("values").tolist() != fall.get_array("values").tolist()
    for pin in ("A", "B"):
        group = library.get_groups("cell")[0].get_groups("pin", pin)[0]
        assert str(group["driver_waveform_rise"]).strip('"') == given["rise"]["name"]
        assert str(group["driver_waveform_fall"]).strip('"') == given["fall"]["name"]
    assert "driver_waveform" not in str(library.get_groups("cell")[0].get_groups("pin", "Y")[0])


def test_waveforms_of_two_grids_have_two_templates(tmp_path):
    given = waves()
    given["fall"] = wave("amquell_predriver_tt:fall", [0, 0.5, 1.1, 1.4], shares=[0, 0.2, 0.8, 1])
    library, groups = waveform_groups(written(tmp_path, with_waves(result(), given)))
    names = [str(group.args[0]) for group in groups.values()]
    assert names[0] != names[1]
    assert set(names) <= {str(group.args[0]) for group in library.get_groups("lu_table_template")}


def test_waveform_stands_after_the_templates_and_before_the_cell(tmp_path):
    text = written(tmp_path, with_waves(result())).read_text()
    templates = [match.start() for match in re.finditer(r"^  lu_table_template ", text, re.M)]
    groups = [match.start() for match in re.finditer(r"^  normalized_driver_waveform ", text, re.M)]
    assert len(templates) == 3 and len(groups) == 2
    assert max(templates) < min(groups) and max(groups) < text.index("  cell (")
    assert text.index(":rise\";") < text.index(":fall\";")


def short_row(given):
    given["rise"]["values"][1] = given["rise"]["values"][1][:-1]


def long_row(given):
    given["fall"]["values"][2].append(200.0)


def missing_row(given):
    given["rise"]["values"] = given["rise"]["values"][:-1]


def share_past_zero(given):
    given["rise"]["index_2"][0] = 0.001


def share_short_of_one(given):
    given["fall"]["index_2"][-1] = 0.999


def share_past_one(given):
    given["fall"]["index_2"][-1] = 1.001


def slews_not_rising(given):
    given["rise"]["index_1"] = [5, 20, 20]


def slews_falling(given):
    given["fall"]["index_1"] = [5, 80, 20]


def shares_not_rising(given):
    given["rise"]["index_2"][2] = given["rise"]["index_2"][1]


def row_not_from_zero(given):
    given["rise"]["values"][0][0] = 0.001


def row_not_rising(given):
    row = given["fall"]["values"][1]
    row[3] = row[2]


def value_not_printed(given):
    given["rise"]["values"][2][3] = 60.00001


def value_not_a_number(given):
    given["fall"]["values"][0][2] = float("nan")


def value_garbled(given):
    given["rise"]["index_1"][0] = "5 ps"


def same_names(given):
    given["fall"]["name"] = given["rise"]["name"]


def no_fall(given):
    del given["fall"]


def no_rise_name(given):
    del given["rise"]["name"]


def quoted_name(given):
    given["rise"]["name"] = 'amquell "rise"'


def no_values(given):
    given["fall"]["values"] = []


@pytest.mark.parametrize("spoil, message", [
    (short_row, "amquell_predriver_tt:rise: the row at 20 ps holds 6 times for 7 voltages"),
    (long_row, "amquell_predriver_tt:fall: the row at 80 ps holds 8 times"),
    (missing_row, "amquell_predriver_tt:rise: 2 rows for 3 slews"),
    (share_past_zero, "amquell_predriver_tt:rise: index_2 runs from 0.001 to 1, not from 0 to 1"),
    (share_short_of_one, "amquell_predriver_tt:fall: index_2 runs from 0 to 0.999"),
    (share_past_one, "amquell_predriver_tt:fall: index_2 runs from 0 to 1.001"),
    (slews_not_rising, "amquell_predriver_tt:rise: index_1 does not rise"),
    (slews_falling, "amquell_predriver_tt:fall: index_1 does not rise"),
    (shares_not_rising, "amquell_predriver_tt:rise: index_2 does not rise"),
    (row_not_from_zero, "amquell_predriver_tt:rise: the row at 5 ps does not rise from 0"),
    (row_not_rising, "amquell_predriver_tt:fall: the row at 20 ps does not rise from 0"),
    (value_not_printed, "amquell_predriver_tt:rise: values value 60.00001 is not a number that prints exactly"),
    (value_not_a_number, "amquell_predriver_tt:fall: values value nan"),
    (value_garbled, "amquell_predriver_tt:rise: index_1 value '5 ps'"),
    (same_names, "rise and fall driver waveforms share the name amquell_predriver_tt:rise"),
    (no_fall, "must be given for rise and fall"),
    (no_rise_name, "the rise driver waveform has no usable name"),
    (quoted_name, "the rise driver waveform has no usable name"),
    (no_values, "amquell_predriver_tt:fall: no values"),
])
def test_spoilt_waveform_fails(tmp_path, spoil, message):
    given = waves()
    spoil(given)
    with pytest.raises(AmquellError, match=re.escape(message)):
        written(tmp_path, with_waves(result(), given))
    assert not (tmp_path / "NAND2xp33_ASAP7_75t_R.lib").exists()


def test_size_limit_counts_the_waveforms(tmp_path):
    slews = [5, 10, 20, 40, 80, 160, 320]
    shares = [round(share / 20, 2) for share in range(21)]
    given = {"rise": wave("amquell_predriver_tt:rise", [share * 1.5 for share in shares], slews, shares),
             "fall": wave("amquell_predriver_tt:fall", [share * 1.3 for share in shares], slews, shares)}
    plain = result()
    for count in range(1, 200):
        data = result()
        data["arcs"] = plain["arcs"] * count
        try:
            written(tmp_path, with_waves(data, given))
        except AmquellError as error:
            assert "over the 50 KB limit" in str(error)
            data["waveforms"] = None
            assert written(tmp_path, data).stat().st_size < liberty.SIZE_LIMIT
            return
    pytest.fail("no arc count put the waveforms alone over the limit")


# merge of library-level groups

def merged_pair(tmp_path, first_waves, second_waves):
    first = written(tmp_path, with_waves(result(), first_waves) if first_waves else result())
    second_data = result(cell="INVx1_ASAP7_75t_R", loads=(46.08, 46.08))
    second = written(tmp_path, with_waves(second_data, second_waves) if second_waves else second_data)
    return first, second


def test_merge_without_waveforms_is_unchanged(tmp_path):
    # merged_two_cells.lib is the merge of these two cell files as written at commit 5547451, before the waveforms
    first, second = merged_pair(tmp_path, None, None)
    expected = (CASES / "merged_two_cells.lib").read_text()
    assert liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second]) == expected


def test_merge_keeps_each_waveform_once(tmp_path):
    given = waves()
    first, second = merged_pair(tmp_path, given, waves())
    merged = liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])
    library, groups = waveform_groups(merged)
    assert list(groups) == [given["rise"]["name"], given["fall"]["name"]]
    assert len(library.get_groups("normalized_driver_waveform")) == 2
    for edge in ("rise", "fall"):
        assert groups[given[edge]["name"]].get_array("values").tolist() == given[edge]["values"]
    names = [str(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert len(names) == len(set(names)) == 4
    templates = [match.start() for match in re.finditer(r"^  lu_table_template ", merged, re.M)]
    found = [match.start() for match in re.finditer(r"^  normalized_driver_waveform ", merged, re.M)]
    cells = [match.start() for match in re.finditer(r"^  cell \(", merged, re.M)]
    assert len(cells) == 2
    assert max(templates) < min(found) and max(found) < min(cells)
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                assert str(pin["driver_waveform_rise"]).strip('"') == given["rise"]["name"]


def test_merge_puts_rise_before_fall_whatever_the_names(tmp_path):
    given = {"rise": wave("amquell_zz:rise", RISE_STEPS), "fall": wave("amquell_aa:fall", FALL_STEPS)}
    first, second = merged_pair(tmp_path, given, given)
    merged = liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])
    assert merged.index("amquell_zz:rise\";") < merged.index("amquell_aa:fall\";")


def test_merge_refuses_a_changed_waveform(tmp_path):
    changed = waves()
    changed["fall"]["values"][1][3] = 15.5
    first, second = merged_pair(tmp_path, waves(), changed)
    with pytest.raises(AmquellError, match=rf"amquell_predriver_tt:fall differs between .*{first.name} and .*{second.name}"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


@pytest.mark.parametrize("holder", [0, 1])
def test_merge_refuses_a_file_without_the_waveforms(tmp_path, holder):
    first, second = merged_pair(tmp_path, *((waves(), None) if holder == 0 else (None, waves())))
    lacking = second if holder == 0 else first
    with pytest.raises(AmquellError, match=rf"{lacking.name} lacks driver waveform amquell_predriver_tt:"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def replaced(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


def drop_group(path, pattern):
    text = path.read_text()
    found = re.search(pattern, text, re.M | re.S)
    assert found
    path.write_text(text[:found.start()] + text[found.end():])
    return path


def test_merge_refuses_a_changed_template(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    replaced(second, "variable_2 : normalized_voltage;", "variable_2 : total_output_net_capacitance;")
    with pytest.raises(AmquellError, match=rf"template amquell_driver_3x7_\w+ differs between .*{first.name} and "
                                           rf".*{second.name}"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def test_merge_refuses_a_waveform_without_its_template(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    for path in (first, second):
        drop_group(path, r"^  lu_table_template \(amquell_driver_.*?^  \}\n")
    with pytest.raises(AmquellError, match=r"driver waveform amquell_predriver_tt:rise of .* uses template "
                                           r"amquell_driver_3x7_\w+, which no cell file holds"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def test_merge_refuses_a_table_without_its_template(tmp_path):
    first, second = merged_pair(tmp_path, None, None)
    drop_group(first, r"^  lu_table_template \(amquell_delay_3x3_01bb7a4a\).*?^  \}\n")
    with pytest.raises(AmquellError, match="a table uses template amquell_delay_3x3_01bb7a4a, which no cell file"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def test_merge_refuses_a_pin_naming_an_absent_waveform(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    replaced(second, 'driver_waveform_fall : "amquell_predriver_tt:fall"', 'driver_waveform_fall : "amquell_other:fall"')
    with pytest.raises(AmquellError, match="a pin names driver waveform amquell_other:fall"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def test_merge_refuses_a_waveform_without_a_name(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    replaced(first, '    driver_waveform_name : "amquell_predriver_tt:fall";\n', "")
    with pytest.raises(AmquellError, match=rf"{first.name}: line \d+: a normalized_driver_waveform must carry exactly one"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


@pytest.mark.parametrize("kind", ["power_lut_template", "wire_load", "bogus_group"])
def test_merge_refuses_an_unknown_group(tmp_path, kind):
    first, second = merged_pair(tmp_path, None, None)
    replaced(second, "  cell (", f"  {kind} (extra) {{\n    index_1 (\"1, 2\");\n  }}\n  cell (")
    with pytest.raises(AmquellError, match=rf"{second.name}: library-level group {kind} \(extra\)"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


def test_merge_reads_groups_of_any_layout(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    text = second.read_text()
    text = text.replace("\n  cell (", "\n/* a { brace and \"quote\" in a comment */ cell (", 1)
    text = text.replace("  normalized_driver_waveform (", "normalized_driver_waveform(")
    second.write_text(text.replace("direction : input;", "direction : input ; /* } */"))
    merged = liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])
    library, groups = waveform_groups(merged)
    assert len(groups) == 2 and len(library.get_groups("cell")) == 2


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text[:text.rindex("}")], "the brace opened at line 1 is not closed"),
    (lambda text: text.replace("    pg_pin (VSS) {", "    pg_pin (VSS) {\n    pg_pin (VBB) {", 1), "is not closed"),
    (lambda text: text.replace("    pg_pin (VSS) {", "    pg_pin (VSS) {{", 1), "a name was expected, not '{'"),
    (lambda text: text + "}\n", "a closing brace without its opening one"),
    (lambda text: text.replace('voltage_unit : "1V";', 'voltage_unit : "1V;', 1), "an unterminated string"),
    (lambda text: text.replace("nom_process : 1;", "nom_process : 1; /* open", 1), "an unterminated comment"),
    (lambda text: text.replace("delay_model : table_lookup;", "delay_model : table_lookup", 1),
     "attribute delay_model is not ended by ';'"),
    (lambda text: "", "not one library group"),
    (lambda text: text.split("  lu_table_template")[0] + "}\n", "not a Liberty cell file written by amquell"),
])
def test_merge_refuses_a_garbled_file(tmp_path, spoil, message):
    first, second = merged_pair(tmp_path, None, None)
    second.write_text(spoil(second.read_text()))
    with pytest.raises(AmquellError, match=rf"{second.name}: .*{re.escape(message)}"):
        liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second])


@pytest.mark.tools
def test_tools_read_waveforms_in_cell_and_merged_files(tmp_path):
    first, second = merged_pair(tmp_path, waves(), waves())
    merged = tmp_path / "merged" / "amquell_asap7sc7p5t_R_tt.lib"
    merged.parent.mkdir()
    merged.write_text(liberty.merge("amquell_asap7sc7p5t_R_tt", [first, second]))
    for path in (first, merged):
        code, text = run_sta(path, tmp_path)
        assert code == 0 and "amquell-read-ok" in text
        assert "Warning" not in text and "Error" not in text, text
        code, text = run_yosys_read(path, tmp_path)
        assert code == 0 and "Warning" not in text, text


@pytest.mark.parametrize("temp, marked", [(125.0, False), (126.0, True)])
def test_corner_marked_in_liberty_and_csv(tmp_path, temp, marked):
    corner = config.Corner("hot", "7nm_SS.pm", 0.63, temp)
    data = result(temp=temp)
    data["corner"] = {"name": "hot", "vdd": 0.63, "temp": temp}
    text = written(tmp_path, data, liberty.notes(corner, "test")).read_text()
    assert ("extrapolated" in text) is marked
    assert f"nom_temperature : {temp:g};" in text
    shared = csvout.shared_fields(data["cell"], "R", corner, "test")
    csvout.write_cell(tmp_path / "cell.qcrit.csv", shared, [])
    assert f"extrapolated={'yes' if marked else 'no'}" in (tmp_path / "cell.qcrit.csv").read_text()


def test_nand_written_index_is_the_kits(tmp_path, cfg):
    index = kit.shipped_index(cfg, "NAND2xp33_ASAP7_75t_R", "tt")["Y"]
    data = result()
    for entry in data["arcs"]:
        entry["index_1"], entry["index_2"] = (list(v) for v in index[entry["input"]]["cell_rise"])
        entry.update({kind: [[1.0] * len(entry["index_2"])] * len(entry["index_1"]) for kind in liberty.TABLES})
    library = parse_liberty(written(tmp_path, data).read_text())
    template = library.get_groups("lu_table_template")[0]
    assert [float(v) for v in str(template["index_2"][0]).strip('"').split(",")][0] == pytest.approx(0.36)
    assert pin_attribute(tmp_path / f"{data['cell']}.lib", "max_capacitance") == pytest.approx(23.04)


def test_refused_least_value_is_a_comment(tmp_path):
    data = result()
    reason = "failed point q_t5_f1 (node 6): no lower bound (transient stopped at 9.1 ps */ ngspice)"
    data["least"] = {"Y": {"charge_fc": None, "pulse": "dexp", "refused": True, "reason": reason}}
    text = written(tmp_path, data).read_text()
    cell = text.split("critical_charge_unit : ")[1]
    assert "critical_charge_min :" not in cell and "critical_charge_pulse :" not in cell
    assert "/* no critical_charge_min: failed point q_t5_f1 (node 6): no lower bound (transient stopped at 9.1 ps * / " \
           "ngspice) */" in text
    assert pin_attribute(tmp_path / f"{data['cell']}.lib", "max_capacitance") == pytest.approx(11.52)


@pytest.mark.tools
def test_tools_read_a_refused_pin(tmp_path):
    data = result()
    data["least"] = {"Y": {"charge_fc": None, "pulse": "dexp", "refused": True,
                           "reason": "failed point q_t5_f1: no lower bound (transient stopped at 9.1 ps)"}}
    path = written(tmp_path, data)
    code, text = run_sta(path, tmp_path)
    assert code == 0 and "amquell-read-ok" in text
    assert "Warning" not in text and "Error" not in text, text
    code, text = run_yosys_read(path, tmp_path)
    assert code == 0 and "Warning" not in text, text


# corner headers against the shipped file of the corner

def shipped_groups(path, cell):
    """The header and the one cell group of a shipped file, parsed without their value tables."""
    text = gzip.decompress(path.read_bytes()).decode() if path.name.endswith(".gz") else path.read_text()
    start = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text).start()
    depth, end = 0, None
    for token in re.finditer(r"[{}]", text[start:]):
        depth += 1 if token.group() == "{" else -1
        if depth == 0:
            end = start + token.end()
            break
    head = parse_liberty(text[:re.search(r"\bcell\s*\(", text).start()] + "}\n")
    group = parse_liberty(re.sub(r"\bvalues\s*\([^)]*\)\s*;?", "", text[start:end]))
    return head, group


def axis(group, key):
    return [float(v) for v in str(group[key][0]).strip('"').replace(",", " ").split()]


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_corner_header_and_index_against_the_shipped_file(cfg, tmp_path, timing_only_nand, corner):
    cell = "NAND2xp33_ASAP7_75t_R"
    outside = dataclasses.replace(cfg, charge_cells=())
    layout = timing_only_nand(outside, tmp_path, corner)
    ours = parse_liberty((layout.folder / f"{cell}.lib").read_text())
    shipped_path = kit.shipped_library(cfg, cell, corner)
    assert f"SIMPLE_RVT_{corner.upper()}" in shipped_path.name
    head, shipped = shipped_groups(shipped_path, cell)
    assert json.loads(layout.result.read_text())["header_source"] == str(shipped_path)

    for key in ("nom_voltage", "nom_temperature"):
        assert float(ours[key]) == pytest.approx(float(head[key])), key
    supply = {str(attribute.value[0]): float(attribute.value[1]) for attribute in ours.attributes
              if attribute.name == "voltage_map"}
    shipped_supply = {str(attribute.value[0]): float(attribute.value[1]) for attribute in head.attributes
                      if attribute.name == "voltage_map"}
    assert supply["VDD"] == pytest.approx(shipped_supply["VDD"]) == pytest.approx(cfg.corner(corner).vdd)
    conditions, shipped_conditions = ours.get_groups("operating_conditions")[0], head.get_groups("operating_conditions")[0]
    for key in ("voltage", "temperature"):
        assert float(conditions[key]) == pytest.approx(float(shipped_conditions[key])), key
    assert float(conditions["temperature"]) == cfg.corner(corner).temp

    # arc A to Y: the template of our table against the index lines of the shipped table
    timing_group = next(t for t in ours.get_groups("cell")[0].get_groups("pin", "Y")[0].get_groups("timing")
                        if str(t["related_pin"]).strip('"') == "A")
    template_name = str(timing_group.get_groups("cell_rise")[0].args[0])
    template = next(t for t in ours.get_groups("lu_table_template") if str(t.args[0]) == template_name)
    kit_timing = next(t for t in shipped.get_groups("pin", "Y")[0].get_groups("timing")
                      if str(t["related_pin"]).strip('"') == "A")
    kit_table = kit_timing.get_groups("cell_rise")[0]
    assert axis(template, "index_1") == axis(kit_table, "index_1")
    assert axis(template, "index_2") == axis(kit_table, "index_2")
