CONFIG := signoff/bitimage_filter.toml
BENCHES := ac im3 idd tran noise cmfb startup gm dac nodes powerup

.PHONY: deps run test unit signoff plots $(BENCHES)

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The filter at typical: every bench once at tt, with no mismatch samples.
run: deps
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# The README's test command: the measurement code's tests, then the whole sign-off.
test: deps unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# Datasheet curves, from the ac bench at tt.
plots: deps
	signoff sim $(CONFIG) ac --corner tt --samples 0
	python3 doc/plots.py build/signoff/bitimage_filter.sim.ac/spec/ac/tt doc
