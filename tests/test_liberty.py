import dataclasses
import gzip
import json
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from amquell import AmquellError, config, csvout, kit, liberty

HEADER = {"capacitive_load_unit": (1, "ff"), "current_unit": "1mA", "leakage_power_unit": "1pW",
          "pulling_resistance_unit": "1kohm", "time_unit": "1ps", "voltage_unit": "1V",
          "input_threshold_pct_fall": 50, "input_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
          "output_threshold_pct_rise": 50, "slew_derate_from_library": 1, "slew_lower_threshold_pct_fall": 10,
          "slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_fall": 90,
          "slew_upper_threshold_pct_rise": 90}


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


def run_sta(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs amquell-read-ok\nexit\n")
    done = subprocess.run([shutil.which("sta") or "sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.tools
@pytest.mark.parametrize("temp", [25.0, 150.0])
def test_opensta_reads_cell_file(tmp_path, temp):
    code, text = run_sta(written(tmp_path, result(temp=temp)), tmp_path)
    assert code == 0 and "amquell-read-ok" in text
    assert "Warning" not in text and "Error" not in text, text


@pytest.mark.tools
def test_yosys_reads_cell_file(tmp_path):
    path = written(tmp_path, result())
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr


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
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr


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
