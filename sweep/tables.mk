# ==============================================================================
# tables.mk : gm/ID and delay tables for sizing
# ==============================================================================

.PHONY: tables

tables:
	python3 -m sweep.gmid
	python3 -m sweep.delay
