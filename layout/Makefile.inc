# ------------------------------------------------------------------------------
# Makefile.inc   Drawn layouts of the analog blocks
# ------------------------------------------------------------------------------
PYTHON_EXE ?= python3

.PHONY: layout

layout:
	$(PYTHON_EXE) layout/draw.py build/gds
