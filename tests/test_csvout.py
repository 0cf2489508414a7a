
import pytest

from amquell import AmquellError, csvout


def shared(corner="tt", temp="25", extrapolated="no"):
    return {"cell": "INVx1_ASAP7_75t_R", "flavour": "R", "corner": corner, "vdd": "0.7", "temp": temp,
            "extrapolated": extrapolated, "run": "test"}


def rows(points):
    return [{"state": "A=0", "node": "Y", "strike": "nmos_drain", "device": "NM0", "output": "Y", "pulse": "dexp",
             "status": "searched", "charges": dict(points)},
            {"state": "A=1", "node": "Y", "strike": "pmos_drain", "device": "NM1", "output": "Y", "pulse": "dexp",
             "status": "searched", "charges": {key: "no_flip" for key in dict(points)}}]


def test_round_trip(tmp_path):
    path = tmp_path / "cell.qcrit.csv"
    csvout.write_cell(path, shared(), rows({"q_t5_f1": 1.0471, "q_t10_f1": 1.53}))
    found, columns, table = csvout.read_cell(path)
    assert found["corner"] == "tt" and columns == ["q_t5_f1", "q_t10_f1"]
    assert table[0]["q_t5_f1"] == "1.047" and table[1]["q_t5_f1"] == "no_flip"


@pytest.mark.parametrize("temp, mark", [("125", "no"), ("126", "yes")])
def test_extrapolated_in_shared_line(tmp_path, temp, mark):
    path = tmp_path / "cell.qcrit.csv"
    csvout.write_cell(path, shared(temp=temp, extrapolated=mark), rows({"q_t5_f1": 1.0}))
    assert path.read_text().splitlines()[0].split()[6] == f"extrapolated={mark}"


def test_merge_tells_corners_apart_and_joins_by_name(tmp_path):
    typical, fast = tmp_path / "tt.csv", tmp_path / "ff.csv"
    csvout.write_cell(typical, shared(), rows({"q_t5_f1": 1.0, "q_t10_f1": 1.5}))
    csvout.write_cell(fast, shared("ff", "0"), rows({"q_t5_f1": 0.9, "q_t7_f1": 1.1, "q_t10_f1": 1.3}))
    lines = csvout.merge([typical, fast]).splitlines()
    assert lines[0].split(",")[:3] == ["cell", "flavour", "corner"]
    assert lines[0].endswith("q_t5_f1,q_t10_f1,q_t7_f1")
    assert lines[1].split(",")[2] == "tt" and lines[3].split(",")[2] == "ff"
    assert lines[1].endswith("1,1.5,") and lines[3].endswith("0.9,1.3,1.1")


def test_size_limit(tmp_path):
    many = rows({f"q_t{t}_f{f}": 1.0 for t in range(400) for f in range(20)})
    with pytest.raises(AmquellError, match="50 KB"):
        csvout.write_cell(tmp_path / "big.csv", shared(), many)


@pytest.mark.parametrize("text", ["", "state,node\n", "# cell=INVx1 flavour=R\nstate\n", "# cell INVx1\n"])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(AmquellError):
        csvout.read_cell(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AmquellError):
        csvout.merge([tmp_path / "none.csv"])


def test_fax1_with_both_pulse_specs_stays_under_the_limit(cfg, tmp_path, fax1_rows):
    # every FAx1 R tt row on the default grid, each point as wide as the writer makes one
    keys = [f"q_t{tau:g}_f{fanout}" for fanout in cfg.fanouts for tau in cfg.pulses[0].axis_values]

    def fill(number, searched):
        widest = "no_flip" if number % 2 else 0.01234
        return {"charges": {key: widest for key in keys} if searched else {}}
    rows = fax1_rows(fill)
    assert {row["pulse"] for row in rows} == {p.name for p in cfg.pulses}
    shared_line = dict(shared(), cell="FAx1_ASAP7_75t_R", run="2026-12-20.0123456+.0123456789")
    size = csvout.write_cell(tmp_path / "fax1.qcrit.csv", shared_line, rows)
    assert len(rows) == 112 and size < csvout.SIZE_LIMIT


def test_failed_point_reads_back_as_text(tmp_path):
    path = tmp_path / "cell.qcrit.csv"
    written = rows({"q_t5_f1": 1.0471, "q_t5_f4": "failed"})
    written[1]["charges"]["q_t5_f4"] = "failed"
    csvout.write_cell(path, shared(), written)
    assert path.read_text().splitlines()[2].endswith(",1.047,failed")

    _, columns, table = csvout.read_cell(path)
    assert [row["q_t5_f4"] for row in table] == ["failed", "failed"]
    assert [csvout.charge(table[0][c], "test") for c in columns] == [1.047, "failed"]
    assert csvout.charge("no_flip", "test") == "no_flip"
    assert csvout.merge([path]).splitlines()[1].endswith(",1.047,failed")


def test_out_of_range_point_reads_back_as_text(tmp_path):
    path = tmp_path / "cell.qcrit.csv"
    written = rows({"q_t5_f1": 1.0471, "q_t5_f4": "out_of_range"})
    csvout.write_cell(path, shared(), written)
    assert path.read_text().splitlines()[2].endswith(",1.047,out_of_range")
    _, columns, table = csvout.read_cell(path)
    assert [csvout.charge(table[0][c], "test") for c in columns] == [1.047, "out_of_range"]
    assert csvout.merge([path]).splitlines()[1].endswith(",1.047,out_of_range")


def test_fax1_out_of_range_everywhere_stays_under_the_limit(cfg, tmp_path, fax1_rows):
    # out_of_range is the widest text a charge cell holds
    keys = [f"q_t{tau:g}_f{fanout}" for fanout in cfg.fanouts for tau in cfg.pulses[0].axis_values]
    rows = fax1_rows(lambda number, searched: {"charges": dict.fromkeys(keys, "out_of_range") if searched else {}})
    shared_line = dict(shared(), cell="FAx1_ASAP7_75t_R", run="2026-12-20.0123456+.0123456789")
    assert csvout.write_cell(tmp_path / "fax1.qcrit.csv", shared_line, rows) < csvout.SIZE_LIMIT


@pytest.mark.parametrize("text", ["Failed", "1.2x", "nan", "inf", "-1", "0", "fail", "out_of_Range"])
def test_garbled_charge_cell_fails(tmp_path, text):
    path = tmp_path / "cell.qcrit.csv"
    csvout.write_cell(path, shared(), rows({"q_t5_f1": 1.0}))
    path.write_text(path.read_text().replace(",1.0\n", f",{text}\n", 1).replace(",1\n", f",{text}\n", 1))
    with pytest.raises(AmquellError, match=rf"line 3, q_t5_f1: '{text}' is (neither|not a positive)"):
        csvout.read_cell(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "cell.qcrit.csv"
    csvout.write_cell(path, shared(), rows({"q_t5_f1": 1.0, "q_t10_f1": 1.5}))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(AmquellError, match="line 3: 9 columns expected"):
        csvout.read_cell(path)
