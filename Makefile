# Fujev pixel

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SCENE_LOG := build/signoff/fujev.sim.scene/spec/scene/tt/run.log

.PHONY: sim test check-scripts signoff offset-stats pending clean

# Run the long scene at the typical corner and list each frame's event
sim:
	$(SIGNOFF) sim signoff/fujev.toml scene --corner tt
	tclsh scripts/decode.tcl $(SCENE_LOG)

# Run the project's own tests, then the whole sign-off of every configuration
test: check-scripts signoff offset-stats

check-scripts:
	tclsh tests/all.tcl

signoff: pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Print the mean of the offset samples, which the sign-off judges by sigma
offset-stats:
	tclsh scripts/sample_stats.tcl vos_mv build/signoff/fujev/spec/offset/tt_sample_*/run.log

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Run the full-scale and scene benches at tt and draw the datasheet plots
.PHONY: plots
plots:
	$(SIGNOFF) sim signoff/fujev.toml fullscale --corner tt
	$(SIGNOFF) sim signoff/fujev.toml scene --corner tt
	tclsh scripts/plots.tcl
