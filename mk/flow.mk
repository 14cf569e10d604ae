# The SAR through the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk): build/flow/, never
# committed. Its gate netlist (6_final.v) is the logic of the whole-circuit run; the bench `flow`
# (flow/bench.sh) reads its routed database for the rows flow_route and setup/hold slow/fast.
#   build/flow/sar_gates.vvp     the gate netlist with the kit cells' Verilog, the Icarus image that
#                                d_cosim runs in top and pn (benches/sar_cosim.inc)
#   build/flow/sar_cal_gates.sp  the gate netlist as the kit's cells in transistors, with each net's
#                                routed wire capacitance (sintap/gates.py; bench gates)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_cal/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SOURCES := rtl/sar_cal.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh
STDCELL := $(INSTALLED_PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATES_VVP := build/flow/sar_gates.vvp
GATES_SP := build/flow/sar_cal_gates.sp

.PHONY: flow flow-bench

flow: $(FLOW_NETLIST) $(GATES_VVP) $(GATES_SP)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	bash flow/run.sh

# the kit's cell models carry specify blocks that Icarus does not compile (zero delay); its
# "sorry" notes go to the log, a failure stops the rule
$(GATES_VVP): $(FLOW_NETLIST) benches/sar_cosim_top.v
	iverilog -g2012 -s sar_cosim_top -o $@.tmp $(STDCELL)/verilog/sg13g2_udp.v \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(FLOW_NETLIST) benches/sar_cosim_top.v >$@.log 2>&1 \
	  || { cat $@.log; exit 1; }
	mv $@.tmp $@

$(GATES_SP): $(FLOW_NETLIST) sintap/gates.py
	$(PYTHON) -m sintap.gates $(FLOW_NETLIST) $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --spef $(FLOW_RESULTS)/6_final.spef --out $@

flow-bench: flow
	bash flow/bench.sh
