TCLSH   ?= tclsh
SIGNOFF ?= signoff

# Slices first, then the arrays built from them
SLICES = C2 C2A MUTEX2 STG
ARRAYS = ARRAY_C2 ARRAY_C2A ARRAY_MUTEX2 ARRAY_STG
CELLS  = $(SLICES) $(ARRAYS)

# Characterised cells and the corners of signoff/ihp_async.limits.toml
CHAR_CELLS = C2 C2A MUTEX2
CORNERS    = typ_1p20V_25C slow_1p08V_125C
TYPICAL    = build/lib/ihp_async_typ_1p20V_25C.lib
LIBS       = $(foreach corner,$(CORNERS),views/lib/ihp_async_$(corner).lib)

# Cells whose Verilog view is still their functional model alone
MODEL_CELLS = STG
PYTHON_EXE ?= python3
RUN        ?= make char at commit $(shell git rev-parse --short HEAD)
BENCH_RUN  ?= make signoff at commit $(shell git rev-parse --short HEAD)

# Runs of the MUTEX2 bench in the last sign-off run, read by its datasheet and tau check
MUTEX2_BENCH = build/signoff/ihp_async/spec/mutex2

.PHONY: all views cell klvs char check-char check-tau signoff test unit lock publish datasheets check-datasheets stg-study clean

all: views char signoff

views:
	@for cell in $(CELLS); do $(MAKE) --no-print-directory cell CELL=$$cell || exit 1; done
	@mkdir -p build/verilog
	@for cell in $(MODEL_CELLS); do \
		sed '1s|$$|, copied from cells/'$$cell'/model.v by make views|' cells/$$cell/model.v > build/verilog/$$cell.v || exit 1; \
	done
	@cat cells/STG/model.v cells/ARRAY_STG/model.v > build/verilog/ARRAY_STG.v

cell:
	@test -n "$(CELL)" || { echo "make cell: give CELL=NAME" >&2; exit 1; }
	$(TCLSH) lib/netlist.tcl $(CELL) build
	tools/run_magic.sh $(CELL)

# Run the kit's KLayout LVS on every cell built
klvs:
	PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) tools/klvs.tcl build $(CELLS)

# Characterise the extracted cells, then write Liberty and Verilog delays; times gives the CPU time of the runs
char:
	$(SIGNOFF) extract signoff/ihp_async.toml
	@bash -c '$(TCLSH) char/char.tcl build $(CHAR_CELLS) || exit 1; \
		echo "char: CPU time of this process and its runs:"; times'
	$(TCLSH) char/liberty.tcl build $(CHAR_CELLS) $(foreach corner,$(CORNERS),-corner $(corner))
	$(TCLSH) char/verilog.tcl build $(TYPICAL) $(CHAR_CELLS)

# Compare the typical library's energy per edge and input capacitance with a second simulation and hand figures
check-char:
	$(TCLSH) tools/char_check.tcl build

# Compare the MUTEX2 bench's fitted tau with the small-signal figure, after a sign-off run
check-tau:
	@for corner in $(CORNERS); do \
		$(TCLSH) tools/tau_hand.tcl build $$corner build/extracted/MUTEX2.spice \
			$(MUTEX2_BENCH)/$$corner/command.log || exit 1; \
	done

signoff:
	$(SIGNOFF) run signoff/ihp_async.toml

# Compare the semi-decoupled and fully decoupled STG on their schematics in the two-stage bench
stg-study:
	$(TCLSH) benches/stg_study.tcl

# Draw the layout pictures and write the datasheets from the committed Liberty files
datasheets:
	@for cell in $(CHAR_CELLS); do \
		$(PYTHON_EXE) tools/layout_picture.py build/gds/$$cell.gds doc/datasheets/$$cell.png || exit 1; \
		set -- ; test $$cell != MUTEX2 || set -- -bench $(MUTEX2_BENCH) -bench-run "$(BENCH_RUN)"; \
		$(TCLSH) tools/datasheet.tcl $$cell doc/datasheets/$$cell.rst $(LIBS) -run "$(RUN)" "$$@" || exit 1; \
	done

# Write each datasheet again and compare it with the committed page, leaving out the run that made it
check-datasheets:
	@mkdir -p build/datasheets
	@for cell in $(CHAR_CELLS); do \
		cp doc/datasheets/$$cell.png build/datasheets/ || exit 1; \
		set -- ; test $$cell != MUTEX2 || set -- -bench $(MUTEX2_BENCH); \
		$(TCLSH) tools/datasheet.tcl $$cell build/datasheets/$$cell.rst $(LIBS) -run "check" "$$@" || exit 1; \
		grep -v -e '- make char at commit' -e '- make signoff at commit' -e '- check$$' doc/datasheets/$$cell.rst > build/datasheets/$$cell.committed; \
		grep -v -e '- make char at commit' -e '- make signoff at commit' -e '- check$$' build/datasheets/$$cell.rst > build/datasheets/$$cell.built; \
		diff build/datasheets/$$cell.committed build/datasheets/$$cell.built \
			|| { echo "check-datasheets: doc/datasheets/$$cell.rst is not the page that its Liberty files give"; exit 1; }; \
		echo "check-datasheets: doc/datasheets/$$cell.rst agrees with $(LIBS)"; \
	done

# Copy the views just built over the committed ones
publish:
	cp $(foreach cell,$(SLICES),build/lef/$(cell).lef) views/lef/
	cp $(foreach corner,$(CORNERS),build/lib/ihp_async_$(corner).lib) views/lib/
	cp $(foreach cell,$(CHAR_CELLS) $(MODEL_CELLS),build/verilog/$(cell).v) views/verilog/

lock:
	$(SIGNOFF) lock

unit:
	$(TCLSH) tests/all.tcl

# Print the time of every step, as CI reports it
test:
	@for step in lock unit views klvs char check-char signoff check-tau check-datasheets; do \
		start=$$(date +%s); \
		echo "== $$step"; \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "== $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
