CONFIG := signoff/lulring.toml
CORNER ?= tt

.PHONY: loop test model logic flow layout signoff bench crossings plots clean

loop: layout
	signoff sim $(CONFIG) loop --corner tt

# the drawn ring, from the kit's device generators
# Magic numbers the extracted capacitors in a new order on every run, and the order steers
# ngspice to its operating points, so they are sorted
layout:
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring_vco.tcl </dev/null >magic.log 2>&1
	! grep -i "error" build/gds/magic.log
	test -s build/gds/ring_vco.gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl </dev/null >extract.log 2>&1
	! grep -i "error" build/gds/extract.log
	python3 layout/order_capacitors.py build/gds/ring_vco.spice
	test -s build/gds/ring_vco.spice

test:
	python3 -m unittest discover -s tests -t .

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	bash tb/run.sh

flow:
	bash flow/run.sh

signoff: layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# each block's shortest bench, and the model, at slow and cold and at fast and hot with low supply
CROSSING_BENCHES := bias filter_ac filter_hold pfdcp_dc pfdcp_hold buffer divider ring ring_start model

crossings:
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner ss --at temp=-40; \
	  signoff sim $(CONFIG) $$bench --corner ff --at temp=125 --at vdd=1.71; \
	done 2>&1 | tee build/crossings.log

# redraws doc/*.png from the runs that the last `make signoff` left
plots: layout
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py
	python3 doc/phase_noise.py
	python3 doc/phase_noise.py --variant regulated
	python3 doc/supply_rejection.py
	$(PYTHON_EXE) doc/ring_layout.py
