CONFIG ?= signoff/kistack.toml
CONFIGS = signoff/kistack.toml signoff/kistack_driver.toml signoff/kistack_fls.toml signoff/kistack10.toml \
    signoff/kistack10_driver.toml signoff/kistack10_fls.toml
BENCH ?= pulse
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/kistack_*.tcl layout/kistack10_*.tcl))

CROSSED_PULSERS = kistack kistack10
CROSSED_CORNERS = ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
BLOCK_BENCHES = sls nchain driver fls

LAYOUT_PAGES = kistack_driver:doc/layout_driver.rst kistack_fls:doc/layout_fls.rst \
    kistack10_driver:doc/layout_driver10.rst kistack10_fls:doc/layout_fls10.rst
DRAWN = $(foreach pair,$(LAYOUT_PAGES),$(word 1,$(subst :, ,$(pair))))
RESULTS = README.md doc/datasheet.rst

.PHONY: setup test sim pulse signoff schematic results tof kicks ratings lock layout crossed curves clean

# the 6.6 V configurations simulate the drawn driver and FLS, so every
# simulation target draws them first

setup:
	python3 -m pip install -r requirements.txt

test:
	python3 -m pytest -q tests

# one bench at one corner, while designing
sim: $(LAYOUTS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pulse: $(LAYOUTS)
	signoff sim $(CONFIG) pulse --corner tt

# every configuration, every bench at every corner, judged as CI judges it;
# each run's sources are stamped first for make results
signoff: $(LAYOUTS)
	@mkdir -p build/signoff
	status=0; for config in $(CONFIGS); do \
	    python3 -m kistack.results --stamp build/signoff/$$(basename $$config .toml) && \
	    signoff run $$config || status=1; \
	done; exit $$status

# drawn blocks, each written by its script as build/gds/CELL.gds; a script
# that also writes the netlist to sign off, CELL_extracted.spice, gets its
# fingers merged, which cut the driver bench's time by four to five
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/channel.tcl layout/rows.tcl layout/gds_fixup.py
	@mkdir -p build/gds
	rm -f $@ build/gds/$*_extracted.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "$<: no $@ written, see build/gds/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/gds_fixup.py $@
	if [ -f build/gds/$*_extracted.spice ]; then python3 -m kistack.parallel build/gds/$*_extracted.spice; fi

# each block's bench at each crossed corner of each pulser
# (signoff/crossed/PULSER_crossed.toml), outside the sign-off; a run whose
# rows miss keeps its output and fails (make -k crossed runs them all)
crossed: $(LAYOUTS) $(foreach pulser,$(CROSSED_PULSERS),build/crossed/$(pulser).stamp \
    $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(pulser)/$(bench).$(corner).txt)))

build/crossed/%.stamp: FORCE
	@mkdir -p build/crossed/$*
	python3 -m kistack.results --stamp build/crossed/$*

build/crossed/%.txt: FORCE
	@mkdir -p build/crossed/$(*D)
	signoff sim signoff/crossed/$(*D)_crossed.toml $(word 1,$(subst ., ,$(*F))) --corner $(word 2,$(subst ., ,$(*F))) \
	    --out build/crossed/$* > $@ 2>&1 || { echo "$*: missed or failed, see $@" >&2; exit 1; }

FORCE:

# datasheet curves, outside the sign-off: the pulse bench at tt with one of
# temperature, a rail or the CMUT moved, the pulse at ss_hot, and the model
# bench at three temperatures; a run named BENCH_NAME_VALUE gets --at
# NAME=VALUE. A run that fails keeps its output and fails the target, after
# the plots are drawn from the others
CURVE_POINTS = temp_-40 temp_0 temp_85 temp_125 vlogic_1.15 vlogic_1.25 vdd_3.25 vdd_3.35 \
    vhv_6.55 vhv_6.65 cmut_5p cmut_30p
CURVE_RUNS = pulse_tt $(addprefix pulse_,$(CURVE_POINTS)) pulse_ss_hot model_tt model_temp_-40 model_temp_125

curves: $(LAYOUTS)
	status=0; $(MAKE) -k -j2 $(CURVE_RUNS:%=build/curves/%.txt) || status=1; \
	python3 -m kistack.curves build/curves && exit $$status

build/curves/pulse_ss_hot.txt: FORCE
	@mkdir -p build/curves
	signoff sim $(CONFIG) pulse --corner ss_hot --out build/curves/pulse_ss_hot \
	    > $@ 2>&1 || { echo "pulse_ss_hot: missed or failed, see $@" >&2; exit 1; }

build/curves/%.txt: FORCE
	@mkdir -p build/curves
	signoff sim $(CONFIG) $(word 1,$(subst _, ,$*)) --corner tt \
	    $(if $(word 3,$(subst _, ,$*)),--at $(word 2,$(subst _, ,$*))=$(word 3,$(subst _, ,$*))) \
	    --out build/curves/$* > $@ 2>&1 || { echo "$*: missed or failed, see $@" >&2; exit 1; }

crossed_table:
	for pulser in $(CROSSED_PULSERS); do \
	    python3 -m kistack.results --crossed build/crossed/$$pulser signoff/crossed/$${pulser}_crossed.toml \
	        doc/crossed_corners.rst || exit 1; \
	done

# every bench on the schematics, for the side-by-side tables
schematic: $(LAYOUTS)
	@mkdir -p build/signoff
	python3 -m kistack.results --stamp build/signoff/kistack.schematic
	signoff sim signoff/kistack.toml pulse ramp parked mismatch shortpulse driver fls fls_mismatch sls nchain \
	    --schematic --out build/signoff/kistack.schematic

# results tables of README.md and the datasheet, from the last runs of
# make signoff and make schematic, and the datasheet's pin table from the
# GDS that the block runs judged; the 10 V pulser has no drawn block yet, so
# its sign-off run is its schematic run
results:
	python3 -m kistack.results --schematic build/signoff/kistack.schematic build/signoff/kistack signoff/kistack.toml $(RESULTS)
	for cell in $(DRAWN); do python3 -m kistack.results build/signoff/$$cell signoff/$$cell.toml $(RESULTS) || exit 1; done
	for pair in $(LAYOUT_PAGES); do cell=$${pair%%:*}; \
	    python3 -m kistack.results --layout build/signoff/$$cell signoff/$$cell.toml $${pair#*:} || exit 1; done
	python3 -m kistack.results build/signoff/kistack10 signoff/kistack10.toml $(RESULTS)
	$(PYTHON_EXE) doc/plots/pin_table.py

# time-of-flight budget, from the last sign-off run and make curves
tof:
	python3 -m kistack.tof build/signoff/kistack $(CONFIG) build/curves/drift.csv doc/tof_budget.rst doc/datasheet.rst

# worst kick of every low and floating node at the fast corners; a run
# whose rows miss still leaves its raw file, and the plot fails on a missing one
kicks: $(LAYOUTS)
	-for corner in ff_cold ff_hot; do \
	    signoff sim $(CONFIG) pulse --corner $$corner --out build/kicks/$$corner; \
	done
	python3 doc/plots/plot_kicks.py

# isolbox breakdown at -40, 27 and 125 C, behind the note on device ratings
ratings:
	signoff sim signoff/kistack.toml isolbox_breakdown --corner tt --out build/ratings

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
