PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_HOME ?= /opt/orfs/flow
WORK_HOME := $(PROJECT_HOME)/build/flow
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(PROJECT_HOME)/flow/config.mk \
	WORK_HOME=$(WORK_HOME) PROJECT_HOME=$(PROJECT_HOME)

.PHONY: flow report signoff clean

# the flow's own log stays in build/flow, so that only the figures reach the sign-off
flow:
	@mkdir -p $(WORK_HOME)
	@$(ORFS) finish > $(WORK_HOME)/flow.log 2>&1 || { tail -40 $(WORK_HOME)/flow.log; exit 1; }

report:
	@WORK_HOME=$(WORK_HOME) PROJECT_HOME=$(PROJECT_HOME) openroad -exit -no_init -no_splash \
		$(PROJECT_HOME)/flow/report.tcl > $(WORK_HOME)/report.log 2>&1 || { cat $(WORK_HOME)/report.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(WORK_HOME)/report.log

signoff: clean
	@$(MAKE) --no-print-directory -f $(PROJECT_HOME)/flow/Makefile flow
	@$(MAKE) --no-print-directory -f $(PROJECT_HOME)/flow/Makefile report

clean:
	rm -rf $(WORK_HOME)
