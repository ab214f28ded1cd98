# pa_core layout and its picture, with paths from the project root

LAYOUT_GDS := build/gds/pa_core.gds
LAYOUT_PNG := doc/layout_pa_core.png
PYTHON_EXE ?= python3

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/pa_core.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/pa_core.py $@.tmp.gds
	mv $@.tmp.gds $@

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) $@
