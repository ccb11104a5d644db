"""tools/netlist_equal.py on netlists with a known answer: a pasted circuit and the same circuit built from a unit
subcircuit are equal; one changed width, one changed junction area, one swapped inner connection or a reordered
port list is a difference; a missing file or cell cannot be checked, and that is never a pass."""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "netlist_equal.py")

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
# Two buffers of two inverters each, written out device by device ($ comments as the project writes them).
PASTED = f"""* two buffers, pasted
.subckt drv A0 A1 Y0 Y1 VDDP VSS
XM1 n0 A0 VSS VSS {N} l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XM2 n0 A0 VDDP VDDP {P} l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
XM3 Y0 n0 VSS VSS {N} l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output
XM4 Y0 n0 VDDP VDDP {P} l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
XM5 n1 A1 VSS VSS {N} l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 n1 A1 VDDP VDDP {P} l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 Y1 n1 VSS VSS {N} l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 Y1 n1 VDDP VDDP {P} l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv
"""
# The same, from one buffer subcircuit instantiated twice, in a file of its own that the top file includes.
UNIT = f"""* one buffer
.subckt buf A Y VDDP VSS
XN1 n A VSS VSS {N} l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XP1 n A VDDP VDDP {P} l=0.15 w=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y n VSS VSS {N} l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y n VDDP VDDP {P} l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends buf
"""
BUILT = """* two buffers, built from the unit
.include buf.sp
.subckt drv A0 A1 Y0 Y1 VDDP VSS
XB0 A0 Y0 VDDP VSS buf
XB1 A1 Y1 VDDP VSS buf
.ends drv
"""


def run(tmp_path, new_text, cell="drv", old_text=PASTED, new_name="new.sp"):
    (tmp_path / "old.sp").write_text(old_text)
    (tmp_path / "buf.sp").write_text(UNIT)
    if new_text is not None:
        (tmp_path / new_name).write_text(new_text)
    done = subprocess.run([sys.executable, TOOL, str(tmp_path / "old.sp"), str(tmp_path / new_name), cell],
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout


def test_pasted_and_unit_built_are_equal(tmp_path):
    code, out = run(tmp_path, BUILT)
    assert code == 0, out
    assert "devices: 8 on each side" in out and "netgen: Circuits match uniquely." in out and out.endswith("EQUAL\n")
    assert "device order: the same" in out


def test_a_reordered_netlist_is_equal_and_its_order_is_reported(tmp_path):
    lines = PASTED.split("\n")
    body = [line for line in lines if line.startswith("XM")]
    reordered = "\n".join(lines[:2] + body[4:] + body[:4] + lines[-2:])
    assert sorted(reordered.split("\n")) == sorted(PASTED.split("\n")) and reordered != PASTED
    code, out = run(tmp_path, reordered)
    assert code == 0, out
    assert "device order: differs from MOS device 0" in out


def test_one_width_changed_fails(tmp_path):
    changed = PASTED.replace("XM7 Y1 n1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ",
                             "XM7 Y1 n1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ")
    assert changed != PASTED
    code, out = run(tmp_path, BUILT, old_text=changed)
    assert code == 1, out
    assert "devices differ" in out and "w=1.2" in out and "netgen: Circuits match uniquely." not in out
    assert out.endswith("DIFFERENT\n")


def test_one_junction_area_changed_fails_though_netgen_passes(tmp_path):
    # netgen's setup does not compare junction areas: the device list must catch it
    changed = BUILT.replace(".include buf.sp", ".include buf2.sp")
    (tmp_path / "buf2.sp").write_text(UNIT.replace("ad=0.58 as=0.58", "ad=0.6 as=0.58"))
    code, out = run(tmp_path, changed)
    assert code == 1, out
    assert "devices differ" in out and "ad=0.6" in out and "netgen: Circuits match uniquely." in out


def test_an_inner_connection_swapped_fails_though_the_device_lists_agree(tmp_path):
    # the output stages driven from the other bit's inner node: same devices, other connectivity
    swapped = PASTED.replace("XM3 Y0 n0 VSS", "XM3 Y0 n1 VSS").replace("XM7 Y1 n1 VSS", "XM7 Y1 n0 VSS")
    code, out = run(tmp_path, swapped)
    assert code == 1, out
    assert "devices: 8 on each side" in out and "netgen: Circuits match uniquely." not in out


def test_reordered_ports_fail(tmp_path):
    code, out = run(tmp_path, BUILT.replace(".subckt drv A0 A1 Y0 Y1", ".subckt drv A1 A0 Y0 Y1"))
    assert code == 1, out
    assert "ports differ" in out


def test_a_missing_file_cannot_run(tmp_path):
    code, out = run(tmp_path, None)
    assert code == 2 and "CANNOT RUN" in out


def test_a_missing_cell_cannot_run(tmp_path):
    code, out = run(tmp_path, BUILT, cell="nocell")
    assert code == 2 and "CANNOT RUN" in out and "nocell" in out


def test_a_missing_include_cannot_run(tmp_path):
    code, out = run(tmp_path, BUILT.replace("buf.sp", "nofile.sp"))
    assert code == 2 and "CANNOT RUN" in out
