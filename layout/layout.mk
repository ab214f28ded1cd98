# pa_core layout and its picture, with paths from the project root

LAYOUT_GDS := build/gds/pa_core.gds
LAYOUT_PNG := doc/layout_pa_core.png
# magic's extraction, one device a finger, and the same with each finger group as one instance
LAYOUT_EXTRACTED := build/extracted/pa_core.spice
LAYOUT_MERGED := build/extracted/pa_core_merged.spice
PYTHON_EXE ?= python3

.PHONY: layout

layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

$(LAYOUT_GDS): layout/pa_core.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/pa_core.py $@.tmp.gds
	mv $@.tmp.gds $@

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) $@ layout/pa_core.py

$(LAYOUT_EXTRACTED): $(LAYOUT_GDS) spice/pa_core.spice signoff/pa_core.toml
	signoff extract signoff/pa_core.toml pa_core

$(LAYOUT_MERGED): $(LAYOUT_EXTRACTED) layout/merge_fingers.py
	$(PYTHON_EXE) layout/merge_fingers.py $< $@
