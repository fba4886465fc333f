# Layout targets

LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(patsubst layout/%.tcl,$(LAYOUT_BUILD)/%.gds,$(wildcard layout/*.tcl))
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout

layout: $(LAYOUT_GDS)

# Draw a block and mend its GDS
# The script itself writes build/layout/BLOCK.gds. The old file is removed first, so a script that stops early
# leaves no GDS, and a failed mend removes the unmended one.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl scripts/layout/fix_gds.py
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	@echo "drawing $*"
	@magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $< < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1; \
		status=$$?; \
		if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
			tail -n 30 $(LAYOUT_BUILD)/$*.log; \
			echo "magic wrote no $@ (exit $$status, log in $(LAYOUT_BUILD)/$*.log)"; \
			rm -f $@; exit 1; \
		fi
	@$(LAYOUT_PYTHON) scripts/layout/fix_gds.py $@ || { rm -f $@; exit 1; }
