# Wake-up timer

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all lock check unit-test signoff clean

all: synth cosim

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/datasheet.mk

# Lock the whole circuit at the typical corner and print its main figures
lock: all flow
	signoff sim signoff/timer.toml lock --corner typ
	signoff sim signoff/timer.toml current --corner typ

# Run the project's own tests
unit-test: all
	tclsh tests/run_tests.tcl

# Run every sign-off configuration
signoff: all layout flow
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: unit-test logic-test signoff

clean:
	rm -rf build
