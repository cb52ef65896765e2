# ------------------------------------------------------------------
# comparator.mk: comparator layout from its Magic script
# ------------------------------------------------------------------
MAGIC      ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/comparator.gds: layout/comparator.tcl layout/gds_fixes.py layout/comparator.mk
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	  < /dev/null > build/layout/comparator.log 2>&1 \
	  || { tail -20 build/layout/comparator.log; exit 1; }
	@if grep -q '^Error' build/layout/comparator.log; then grep '^Error' build/layout/comparator.log; rm -f $@; exit 1; fi
	@test -s $@ || { tail -20 build/layout/comparator.log; exit 1; }
	$(PYTHON_EXE) layout/gds_fixes.py $@
