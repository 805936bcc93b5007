# Fujev pixel

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCENE_LOG := build/signoff/fujev.sim.scene/spec/scene/tt/run.log

.PHONY: sim test check-scripts signoff pending clean

# Run the long scene at the typical corner and list each frame's event
sim:
	$(SIGNOFF) sim signoff/fujev.toml scene --corner tt
	tclsh scripts/decode.tcl $(SCENE_LOG)

# Run the project's own tests, then the whole sign-off of every configuration
test: check-scripts signoff

check-scripts:
	tclsh tests/all.tcl

signoff: pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
