TCLSH ?= tclsh

.PHONY: all test lock

all: test

lock:
	signoff lock

test: lock
	$(TCLSH) tests/all.tcl
