TCLSH   ?= tclsh
SIGNOFF ?= signoff

# Slices first, then the arrays built from them
SLICES = C2
ARRAYS = ARRAY_C2
CELLS  = $(SLICES) $(ARRAYS)

.PHONY: all views cell signoff test unit lock clean

all: views signoff

views:
	@for cell in $(CELLS); do $(MAKE) --no-print-directory cell CELL=$$cell || exit 1; done

cell:
	@test -n "$(CELL)" || { echo "make cell: give CELL=NAME" >&2; exit 1; }
	$(TCLSH) lib/netlist.tcl $(CELL) build
	tools/run_magic.sh $(CELL)

signoff:
	$(SIGNOFF) run signoff/ihp_async.toml

lock:
	$(SIGNOFF) lock

unit:
	$(TCLSH) tests/all.tcl

# Print the time of every step, as CI reports it
test:
	@for step in lock unit views signoff; do \
		start=$$(date +%s); \
		echo "== $$step"; \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "== $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
