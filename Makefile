CONFIG ?= signoff/kistack.toml
BENCH ?= pulse
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/kistack_*.tcl))

.PHONY: setup test sim pulse signoff corners lock layout clean

setup:
	python3 -m pip install -r requirements.txt

test:
	python3 -m pytest -q tests

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pulse:
	signoff sim $(CONFIG) pulse --corner tt

# every bench at every corner, judged
signoff:
	signoff run $(CONFIG)

# drawn blocks, each written by its script as build/gds/CELL.gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/gds_fixup.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "$<: no $@ written, see build/gds/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/gds_fixup.py $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
