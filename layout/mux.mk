# ------------------------------------------------------------------
# mux.mk: layout of the mux leaf cell
# ------------------------------------------------------------------
MAGIC      ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/mux.gds: layout/mux.tcl layout/gds_fixes.py layout/mux.mk
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/mux.tcl </dev/null >build/layout/mux.log 2>&1 \
	  || { tail -20 build/layout/mux.log; exit 1; }
	@if grep -q '^Error' build/layout/mux.log; then grep '^Error' build/layout/mux.log; rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/gds_fixes.py $@
