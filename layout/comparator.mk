# ------------------------------------------------------------------
# comparator.mk: comparator layout from its Magic script
# ------------------------------------------------------------------
MAGIC      ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic leaves rppd without EXTBlock; extblock.py adds it to the GDS.
build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	  < /dev/null > build/layout/comparator.magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/comparator.magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
