import re
from pathlib import Path

import pytest

from amquell import AmquellError, verilog

CASES = Path(__file__).resolve().parent / "cases" / "paths"
DESIGN = CASES / "inv_nand.v"
SIGNED = CASES / "multiplier4_signed_sample_r_tt.v"


@pytest.fixture(scope="module")
def design():
    return verilog.read(DESIGN, "inv_nand")


def _read(folder, text, top="inv_nand"):
    (folder / "design.v").write_text(text)
    return verilog.read(folder / "design.v", top)


def test_netlist_reads_ports_and_instances(design):
    assert design.inputs == ["a", "b"] and design.outputs == ["y"]
    assert design.pin_net("u2", "A") == design.pin_net("u1", "Y") == "n1"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".B(b)", ".B b"), "named connection"),
    (lambda text: text.replace("  wire n1;", "  always @(a) n1 = a;"), "not understood"),
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("module inv_nand", "module other"), "no module inv_nand"),
])
def test_netlist_refuses_what_it_cannot_read(tmp_path, change, message):
    (tmp_path / "bad.v").write_text(change(DESIGN.read_text()))
    with pytest.raises(AmquellError, match=message):
        verilog.read(tmp_path / "bad.v", "inv_nand")


def test_netlist_takes_constants(tmp_path):
    text = DESIGN.read_text().replace("  wire n1;", "  wire n1;\n  wire [2:0] t;\n  assign t = 3'h5;").replace(
        ".B(b)", ".B(1'b1)")
    (tmp_path / "tied.v").write_text(text)
    design = verilog.read(tmp_path / "tied.v", "inv_nand")
    assert [design.net(f"t[{bit}]") for bit in (2, 1, 0)] == ["1'b1", "1'b0", "1'b1"]
    assert design.pin_net("u2", "B") == "1'b1"


def test_netlist_missing_fails(tmp_path):
    with pytest.raises(AmquellError, match="does not exist"):
        verilog.read(tmp_path / "none.v", "inv_nand")


def test_netlist_follows_assigns(tmp_path):
    text = DESIGN.read_text().replace(".Y(y)", ".Y(n2)").replace("  wire n1;", "  wire n1;\n  wire n2;\n"
                                                                             "  assign y = n2;")
    (tmp_path / "assign.v").write_text(text)
    design = verilog.read(tmp_path / "assign.v", "inv_nand")
    assert design.net("y") == design.pin_net("u2", "Y") == "n2"


def test_netlist_follows_a_concatenated_assign(tmp_path):
    text = DESIGN.read_text().replace(".Y(y)", ".Y(n2[1])").replace(
        "  wire n1;", "  wire n1;\n  wire [1:0] n2;\n  assign { y, n2[0] } = { n2[1], a };")
    (tmp_path / "concatenated.v").write_text(text)
    design = verilog.read(tmp_path / "concatenated.v", "inv_nand")
    assert design.net("y") == "n2[1]" and design.net("n2[0]") == "a"


def test_netlist_refuses_an_assign_of_unequal_widths(tmp_path):
    text = DESIGN.read_text().replace("  wire n1;", "  wire n1;\n  wire [1:0] n2;\n  assign { y, n2[0] } = n2;\n"
                                                   "  assign n2 = { a, b, n1 };")
    (tmp_path / "widths.v").write_text(text)
    with pytest.raises(AmquellError, match="2 bits are given 3"):
        verilog.read(tmp_path / "widths.v", "inv_nand")


# signed ports

def test_signed_multiplier_from_yosys_is_read():
    design = verilog.read(SIGNED, "multiplier4_signed")
    assert design.inputs == [f"{name}[{bit}]" for name in "ab" for bit in (3, 2, 1, 0)]
    assert design.outputs == [f"product[{bit}]" for bit in range(7, -1, -1)]
    assert len(design.instances) == 95


@pytest.mark.parametrize("declarations", [
    "  input signed a;\n  input b;\n  output signed y;\n  wire signed a;",
    "  input signed [0:0] a;\n  input b;\n  output signed [0:0] y;",
])
def test_signed_ports_read_as_plain_ones(tmp_path, declarations):
    text = DESIGN.read_text().replace("  input a;\n  input b;\n  output y;\n  wire a;", declarations)
    found = _read(tmp_path, text)
    assert len(found.inputs) == 2 and len(found.outputs) == 1
    assert found.pin_net("u1", "A") in ("a", "a[0]")


@pytest.mark.parametrize("line, message", [
    ("input signed", "garbled declaration"),
    ("input signed signed a", "not understood"),
    ("input unsigned a", "not understood"),
    ("input signed [3:0 a", "not understood"),
    ("inputsigned a", "not understood"),
    ("input signed, a", "garbled declaration"),
])
def test_garbled_port_line_fails(tmp_path, line, message):
    with pytest.raises(AmquellError, match=rf"design\.v: statement \d+ of module inv_nand .*{message}"):
        _read(tmp_path, DESIGN.read_text().replace("  input a;", f"  {line};"))


# constants and undriven bits

@pytest.mark.parametrize("constant, bits", [
    ("4'b1", "0001"), ("3'h1f", "111"), ("4'd9", "1001"), ("6'o7_1", "111001"), ("2'b10", "10"),
    ("6'bx1", "xxxxx1"), ("5'bz", "zzzzz"), ("8'hx", "xxxxxxxx"), ("7'h0x", "000xxxx"), ("3'dx", "xxx"),
])
def test_constant_bits(constant, bits):
    assert verilog._constant(constant, "here") == [f"1'b{bit}" for bit in bits]


def test_unsized_constant_has_32_bits():
    assert verilog._constant("'d5", "here") == ["1'b0"] * 29 + ["1'b1", "1'b0", "1'b1"]


@pytest.mark.parametrize("constant, message", [
    ("3'b102", "digit 2 of '3'b102' does not fit base b"), ("4'o8", "digit 8 of '4'o8' does not fit base o"),
    ("4'd1x", "'4'd1x' is not a decimal constant"), ("0'b1", "'0'b1' has no width"),
    ("4'b__", "'4'b__' has no digits"),
])
def test_garbled_constant_fails(tmp_path, constant, message):
    text = DESIGN.read_text().replace("  wire n1;", f"  wire n1;\n  wire [3:0] t;\n  assign t = {constant};")
    with pytest.raises(AmquellError, match=rf"design\.v: 'assign t = .*{message}"):
        _read(tmp_path, text)


def _undriven(text):
    """Yosys's own form: the output bits that no cell drives are assigned x beside a tied bit."""
    return DESIGN.read_text().replace("module inv_nand (a, b, y);\n  input a;\n  input b;\n  output y;",
                                      "module inv_nand (a, b, y, z);\n  input a;\n  input b;\n  output y;\n"
                                      "  output [5:0] z;").replace("endmodule", f"  {text};\nendmodule")


@pytest.mark.parametrize("assign, nets", [
    ("assign { z[5:4], z[2:0] } = 5'bxxxx1", "nets z[5], z[4], z[2], z[1] of inv_nand are"),
    ("assign z = 6'h0x", "nets z[3], z[2], z[1], z[0] of inv_nand are"),
    ("assign z[3] = 1'bz", "net z[3] of inv_nand is"),
    ("assign z[0] = 1'dx", "net z[0] of inv_nand is"),
])
def test_undriven_bits_fail_by_net(tmp_path, assign, nets):
    with pytest.raises(AmquellError, match=rf"design\.v: 'assign .*{re.escape(nets)} undriven \(x or z\)"):
        _read(tmp_path, _undriven(assign))


def test_driven_constant_bits_are_read(tmp_path):
    found = _read(tmp_path, _undriven("assign { z[5:4], z[2:0] } = 5'b01001"))
    assert [found.net(f"z[{bit}]") for bit in (5, 4, 2, 1, 0)] == ["1'b0", "1'b1", "1'b0", "1'b0", "1'b1"]


@pytest.mark.parametrize("net, message", [
    ("1'bx", "instance u2 pin B is undriven \\(1'bx\\)"), ("1'hz", "instance u2 pin B is undriven \\(1'hz\\)"),
    ("2'b01", "instance u2 pin B is given 2 bits, '2'b01'"), ("1'b2", "instance u2 pin B: digit 2"),
])
def test_constant_on_a_pin_that_is_undriven_or_not_one_bit_fails(tmp_path, net, message):
    with pytest.raises(AmquellError, match=rf"design\.v: {message}"):
        _read(tmp_path, DESIGN.read_text().replace(".B(b)", f".B({net})"))


def test_constant_on_a_pin_is_read_as_one_bit(tmp_path):
    assert _read(tmp_path, DESIGN.read_text().replace(".B(b)", ".B(1'h1)")).pin_net("u2", "B") == "1'b1"
