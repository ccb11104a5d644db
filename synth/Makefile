# Builds the sequencer's gate netlist and its SPICE subcircuit from rtl/jerit_seq.sv.
# Run from the repository root: make -f synth/Makefile   (targets: all, test, gl, clean)
PDK_ROOT ?= /opt/pdk
SC       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB      := $(SC)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLSPICE := $(SC)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= .venv/bin/python
OUT      := build/seq
PORTS    := CLK RST_N PD WE SEARCH DONE HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE SAE READY ERR
RTL      := rtl/jerit_seq_cells.sv rtl/jerit_seq.sv

.PHONY: all test gl clean
all: $(OUT)/seq.v $(OUT)/seq.sp

$(OUT)/sc_hd_tt.lib:
	mkdir -p $(OUT)
	ln -sf $(LIB) $@

# abc hangs unless TMPDIR points at a writable local directory
$(OUT)/seq.v $(OUT)/seq.json &: $(RTL) synth/seq.ys $(OUT)/sc_hd_tt.lib
	TMPDIR=/tmp yosys -q -l $(OUT)/yosys.log -s synth/seq.ys

$(OUT)/seq.sp: $(OUT)/seq.json tools/yosys2spice.py
	$(PYTHON) tools/yosys2spice.py $(OUT)/seq.json --cells $(CELLSPICE) --top jerit_seq \
	  --name seq --ports "$(PORTS)" -o $@

# RTL bench and the converter's tests
test:
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -o $(OUT)/tb_seq_rtl.vvp tests/seq/tb_seq.sv $(RTL)
	vvp -n $(OUT)/tb_seq_rtl.vvp
	$(PYTHON) -m pytest -q tests/test_yosys2spice.py

# the same bench on the gate netlist with the kit's functional models (unit-delay flops)
gl: $(OUT)/seq.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL -o $(OUT)/tb_seq_gl.vvp tests/seq/tb_seq.sv \
	  $(OUT)/seq.v $(SC)/verilog/primitives.v $(SC)/verilog/sky130_fd_sc_hd.v
	vvp -n $(OUT)/tb_seq_gl.vvp

clean:
	rm -rf $(OUT)
