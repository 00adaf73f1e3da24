CONFIG := signoff/lulring.toml
CORNER ?= tt

.PHONY: loop test model logic signoff bench crossings plots clean

loop:
	signoff sim $(CONFIG) loop --corner tt

test:
	python3 -m unittest discover -s tests -t .

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	bash tb/run.sh

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

bench:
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
plots:
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py
	python3 doc/phase_noise.py
