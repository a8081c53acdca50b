# Controller through the stock OpenROAD flow (ihp-sg13g2) into build/flow
PYTHON ?= python3
FLOW_WORK := $(CURDIR)/build/flow
FLOW_CORES ?= 3
CTRL_NETLIST := build/flow/results/ihp-sg13g2/budrail_ctrl/base/6_final.v

.PHONY: flow flow-report flow-clean

# -j1 keeps the flow's own steps in sequence, so it stays within FLOW_CORES
flow:
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; echo "flow: failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@grep -q '^ *sg13g2_lgcp_1 clock_gate ' $(CTRL_NETLIST) || { echo "flow: the clock gate is missing from $(CTRL_NETLIST)" >&2; exit 1; }
	@echo $(CTRL_NETLIST) > $(FLOW_WORK)/NETLIST_READY
	$(PYTHON) flow/report.py $(FLOW_WORK)

flow-report:
	$(PYTHON) flow/report.py $(FLOW_WORK)

flow-clean:
	rm -rf $(FLOW_WORK)
