# Datasheet targets

DATASHEET_OUT ?= doc/datasheet

.PHONY: datasheet

# Generate the characteristics table and the plots from a sign-off run
# RUN and REVISION have no default, since a run folder does not record the revision that made it.
datasheet: layout
	@test -n "$(RUN)" || { echo "datasheet: give RUN=FOLDER, a sign-off run such as build/signoff/timer"; exit 1; }
	@test -n "$(REVISION)" || { echo "datasheet: give REVISION=NAME, the revision that made the run"; exit 1; }
	tclsh doc/datasheet/make_datasheet.tcl -out $(DATASHEET_OUT) $(RUN) $(REVISION)
