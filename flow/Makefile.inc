# ------------------------------------------------------------------------------
# Makefile.inc   Stock-flow bench of the conversion logic
# ------------------------------------------------------------------------------
# Included by the project Makefile, so every path is relative to the root.

.PHONY: flow

# routed in build/flow/orfs, timed at slow and fast
flow:
	env -u SIGNOFF_DIR python3 benches/flow.py
