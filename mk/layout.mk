# ============================================================================
# layout.mk   the drawn column and its picture
# ============================================================================

.PHONY: layout layout-png

LAYOUT_SOURCES := $(wildcard layout/*.py)

BUILD_TARGETS += build/gds/column.gds

layout: build/gds/column.gds

build/gds/column.gds: $(LAYOUT_SOURCES) | venv
	$(PYTHON) layout/column.py $@

# The picture for the datasheet, rendered by KLayout's Python module. Not
# part of CI; the PNG is committed.
layout-png: build/gds/column.gds
	$(PYTHON_EXE) layout/render.py build/gds/column.gds doc/column_layout.png
