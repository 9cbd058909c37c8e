PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_NETLIST := set lvs_netlist 1; set top_subckt 1
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl '$(XSCHEM_NETLIST); set undo_type memory'
CONFIGS := signoff/ota.toml signoff/cells.toml signoff/notch_filter.toml signoff/brownout.toml

.PHONY: all size renew gain extract summing wiringcheck prewarp vcvs netlist benches layout ringcheck picture signoff test crosscheck blocks charge probe tones solver tones-one-pole tones-extracted psrr-study psrr-rails psrr-wells ripple-rails ripple-reltol noise-trnoise crossings characterise mc simulator-error clean

all: size netlist benches layout ringcheck wiringcheck signoff

# SIZING
# The committed views are rebuilt under build/ and compared by signoff's rebuilt check.
size:
	$(PYTHON) -m wimprew.cli size --view build/design/ota.json --plan build/design/plan.json --schematic build/xschem --cells build/design/cells.json
	$(PYTHON) -m wimprew.cli prewarp

renew:
	$(PYTHON) -m wimprew.cli size --view design/ota.json --plan design/plan.json --schematic xschem --cells design/cells.json

# A0 per corner from the extracted ota bench, read by the prewarp
gain:
	$(PYTHON) -m wimprew.cli gain build/signoff/ota/spec/ota --out design/ota_gain.json

# Summing-node capacitance of each integrator from the extracted filter, less the OTA cell's own
# wiring, which the prewarp folds in as a grounded input (design/summing_node.json); then make renew.
# wiringcheck holds the notch shift of all the wiring, against the prewarp's model of it, to the
# wiring-coupling line of the notch budget.
COUPLINGS = $(PYTHON) -m wimprew.couplings build/signoff/notch_filter/netlists/notch_filter.spice \
	build/signoff/ota/netlists/ota.spice

extract: layout
	signoff run signoff/ota.toml --only pex
	signoff run signoff/notch_filter.toml --only pex

summing: extract
	$(COUPLINGS) --out design/summing_node.json

wiringcheck: extract
	$(COUPLINGS) --check

# PREWARP AND Z-MODEL; PAPER=<copied text of the FGI paper> prints its tables beside ours
prewarp:
	$(PYTHON) -m wimprew.cli prewarp $(if $(PAPER),--paper $(PAPER))

vcvs:
	$(PYTHON) -m wimprew.cli vcvs

# NETLISTS
netlist: netlist/ota.spice netlist/notch_filter.spice netlist/notch_filter_tb.spice

netlist/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	mkdir -p netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home $(XSCHEM) -o netlist -N $*.spice $<
	grep -q '^.subckt $* ' $@

netlist/notch_filter.spice: xschem/*.sch

# The testbench is netlisted as a top level for ngspice, because lvs_netlist would wrap it in a .subckt.
netlist/notch_filter_tb.spice: XSCHEM_NETLIST := set lvs_netlist 0; set top_subckt 0
netlist/notch_filter_tb.spice: xschem/*.sch xschem/*.sym xschem/xschemrc
	mkdir -p netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home $(XSCHEM) -o netlist -N notch_filter_tb.spice xschem/notch_filter_tb.sch
	grep -q '^xdut .* notch_filter$$' $@ && grep -qx '.end' $@ || { rm -f $@; exit 1; }

# BENCH INPUTS
# The z-model's steady state for the 1 kHz tone of the psrr bench, from the committed plan
benches: build/bench/state_1000hz.sp build/bench/state_50hz.sp build/bench/levels.sp

build/bench/state_%hz.sp: design/plan.json design/filter.toml design/ota_gain.json
	$(PYTHON) -m wimprew.cli state --frequency $* --out $@

build/bench/levels.sp: design/filter.toml
	$(PYTHON) -m wimprew.cli levels --out $@

# LAYOUT
SWITCH_CELLS := nsw nsum tg inv bias
CELL_GDS := $(SWITCH_CELLS:%=build/layout/%.gds) build/layout/clockgen.gds
DEVICES := build/layout/devices/cells.done

layout: build/layout/notch_filter.gds build/layout/cap_array.spice

build/layout/ota.gds: design/ota.json layout/ota_devices.tcl layout/devices.tcl layout/ota.py layout/draw.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_devices.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/ota.py design/ota.json build/layout/devices build/layout/ota.gds

$(DEVICES): design/cells.json layout/cell_devices.tcl layout/devices.tcl
	mkdir -p build/layout/devices
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cell_devices.tcl < /dev/null
	touch $@

$(SWITCH_CELLS:%=build/layout/%.gds): build/layout/%.gds: $(DEVICES) layout/cells.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/cells.py design/cells.json build/layout/devices build/layout $*

build/layout/clockgen.gds: $(DEVICES) layout/clockgen.py layout/cells.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/clockgen.py design/cells.json build/layout/devices $@

build/layout/devices/mim.done: design/plan.json layout/mim_devices.tcl layout/devices.tcl
	mkdir -p build/layout/devices
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_devices.tcl < /dev/null
	touch $@

build/layout/cap_array.gds: build/layout/devices/mim.done design/plan.json layout/cap_array.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/cap_array.py design/plan.json build/layout/devices $@

# the whole filter, placed and wired from the signed-off cells
build/layout/notch_filter.gds: build/layout/ota.gds $(CELL_GDS) build/layout/cap_array.gds netlist/notch_filter.spice layout/assemble.py layout/draw.py
	$(KLAYOUT_PYTHON) layout/assemble.py build/layout netlist/notch_filter.spice $@

# The array's LVS schematic is every MiM line of the filter's netlist.
build/layout/cap_array.spice: netlist/notch_filter.spice wimprew/caparray.py
	mkdir -p build/layout
	$(PYTHON) -m wimprew.caparray $< $@

# Every guard ring of every cell; the capacitor array has none, its dummy units shield it. In the
# filter the OTAs and the bias also share one p+ ring of their own. The filter is built only after
# the cells pass, because a cell without its ring cannot be assembled.
ringcheck: build/layout/ota.gds $(CELL_GDS)
	$(PYTHON) -m wimprew.ringcheck $^
	$(MAKE) --no-print-directory build/layout/notch_filter.gds
	$(PYTHON) -m wimprew.ringcheck build/layout/notch_filter.gds --around ota,bias

# the array's placement and the filter's floorplan for doc/layout.rst
picture: build/layout/cap_array.gds build/layout/notch_filter.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/cap_array.png
	$(KLAYOUT_PYTHON) layout/floorplan.py build/layout/notch_filter.gds doc/notch_filter.png

# SIGN-OFF
# Each run's output is kept in build/signoff_<name>.txt, and its last line is repeated at the end.
signoff: netlist benches layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/signoff_$$name.failed; \
		{ signoff run $$config || touch build/signoff_$$name.failed; } | tee build/signoff_$$name.txt; \
		if [ -f build/signoff_$$name.failed ]; then status=1; fi; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		verdict=$$(tail -n 1 build/signoff_$$name.txt | grep -o '^SIGNOFF [A-Z]*'); \
		if [ -n "$$verdict" ]; then echo "$$name: $$verdict"; else echo "$$name: no verdict"; status=1; fi; \
	done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q

crosscheck: netlist benches
	$(PYTHON) -m wimprew.crosscheck
	signoff sim signoff/notch_filter.toml psrr --corner tt --schematic --at periods=100
	$(PYTHON) -m wimprew.psrr --study $(PSRR_SIM)/tt_periods_100.0
	signoff sim signoff/notch_filter.toml response --corner tt --schematic --samples 0
	signoff sim signoff/notch_filter.toml supply --corner tt --schematic --samples 0
	$(PYTHON) -m wimprew.filtercheck

# SCHEMATIC-LEVEL STUDIES, outside CI; each writes build/<study>/report.json
blocks charge probe tones solver: netlist
	$(PYTHON) -m wimprew.cli $@

# the tones with one-pole op-amps in place of the OTAs
tones-one-pole: netlist
	$(PYTHON) -m wimprew.cli tones --one-pole --ota-capacitances 200 0 --runs build/tones_one_pole

# the tones with the OTA's extracted cell from its last sign-off run, as the prewarp assumes it
tones-extracted: netlist
	$(PYTHON) -m wimprew.cli tones --ota-netlist build/signoff/ota/netlists/ota.spice --runs build/tones_extracted

# RESPONSE STUDIES, outside CI
# the long record at every corner, for the datasheet; SEEDS mismatch samples at tt; the
# simulator's own error at the sampling instants, written as a test case of the fit
SEEDS ?= 40
characterise: netlist benches
	signoff sim signoff/notch_filter.toml response --schematic --samples 0 --at periods=64
	mkdir -p build/characterise
	cp build/signoff/notch_filter.sim.response/spec/table.md build/signoff/notch_filter.sim.response/spec/values.csv build/characterise/

mc: netlist benches layout
	signoff sim signoff/notch_filter.toml response --corner tt --samples $(SEEDS)

simulator-error: netlist benches
	$(PYTHON) -m wimprew.response --simulator-error

# PSRR STUDIES, outside CI
# psrr-study: a 100-period record at every corner, fitted over its first N periods, and a DFT of it.
# psrr-rails: the ripple on one rail at a time at tt. psrr-wells: the bench with the input pair's
# well on vdda, in a copy of the source files with the study patch applied, at every corner and
# with one rail rippled at a time at tt.
PSRR_SIM := build/signoff/notch_filter.sim.psrr/spec/psrr

psrr-study: netlist benches
	signoff sim signoff/notch_filter.toml psrr --schematic --at periods=100
	$(PYTHON) -m wimprew.psrr --study $(PSRR_SIM)/*_periods_100.0

psrr-rails: netlist benches
	signoff sim signoff/notch_filter.toml psrr --corner tt --schematic --at vddd_share=0
	signoff sim signoff/notch_filter.toml psrr --corner tt --schematic --at vdda_share=0

psrr-wells:
	rm -rf build/well_on_vdda && mkdir -p build/well_on_vdda
	git ls-files --cached --others --exclude-standard | rsync -a --files-from=- ./ build/well_on_vdda/
	cd build/well_on_vdda && patch -p1 -s < ../../bench/notch_filter/well_on_vdda.patch \
		&& $(MAKE) -s renew netlist benches
	@# signoff sim exits 1 on the expected miss, so each run is judged by its printed figures
	cd build/well_on_vdda && signoff sim signoff/notch_filter.toml psrr --schematic > psrr.txt; \
		cat psrr.txt; test $$(grep -c '^psrr ' psrr.txt) -eq 5
	cd build/well_on_vdda && for share in vddd_share vdda_share; do \
		signoff sim signoff/notch_filter.toml psrr --corner tt --schematic --at $$share=0 > psrr_$$share.txt; \
		cat psrr_$$share.txt; grep -q '^psrr tt' psrr_$$share.txt || exit 1; done

# RIPPLE AND NOISE STUDIES, outside CI
# ripple-rails: the 1 MHz square on one rail at a time at tt. ripple-reltol: the ripple deck at tt at
# reltol 1e-4, 1e-5 and 1e-6 over 8 periods, fitted over its first 6 and 8. noise-trnoise: the noise model against
# a transient noise run of the VCVS and ideal-switch biquad at tt.
ripple-rails: netlist benches
	signoff sim signoff/notch_filter.toml ripple --corner tt --schematic --at vddd_share=0
	signoff sim signoff/notch_filter.toml ripple --corner tt --schematic --at vdda_share=0

ripple-reltol: netlist benches
	$(PYTHON) -m wimprew.ripple --reltol-study build/ripple_reltol

noise-trnoise:
	$(PYTHON) -m wimprew.noise --trnoise build/studies/noise

# CROSSINGS, outside CI: the start-up bench with 10 ms ramps, each rail first, at every corner, and
# the worst run of each figure against the specification's limits; then the response bench on the
# extracted filter at every combination of process, supply, temperature and passive corner
# (signoff/crossings.toml, written by python3 -m wimprew.crossings).
STARTUP_SIM := build/signoff/notch_filter.sim.startup/spec/startup

crossings: netlist benches layout
	signoff sim signoff/notch_filter.toml startup --schematic --at ramp=0.01 --at vddd_first=0,1
	$(PYTHON) -m wimprew.startup --worst $(STARTUP_SIM)/*_ramp_0.01*
	$(PYTHON) -m wimprew.crossings | cmp - signoff/crossings.toml
	signoff sim signoff/crossings.toml response --samples 0

clean:
	rm -rf build netlist
