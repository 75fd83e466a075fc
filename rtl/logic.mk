# Start-up logic: bench, reset test and flow, each as signoff runs it
LOGIC_CONFIG ?= signoff/sram16x16.toml
LOGIC_RUN := build/signoff/logic

.PHONY: logic
logic:
	@set -e; for bench in logic_reset logic_bench logic_flow; do \
	  rm -rf $(LOGIC_RUN)/$$bench; \
	  $(SIGNOFF) sim $(LOGIC_CONFIG) $$bench -j 1 --out $(LOGIC_RUN)/$$bench; done
