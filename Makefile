CONFIG := signoff/lulring.toml
CORNER ?= tt

.PHONY: loop test signoff bench clean

loop:
	signoff sim $(CONFIG) loop --corner tt

test:
	python3 -m unittest discover -s tests -t .

signoff:
	signoff run $(CONFIG)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
