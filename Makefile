PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: loop test unit signoff sim blocks plots clean model-params loop-range

# Closed loop at 4 GHz on the default corner, printing its lock figures
loop:
	signoff sim signoff/gelid_quad.toml loop --corner $(CORNER)

# Unit tests and every signoff configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=range CORNER=ss
sim:
	signoff sim signoff/gelid_quad.toml $(BENCH) --corner $(CORNER)

# Comparator, sampler, divider and duty adjust benches, outside CI: make blocks CORNER=ss
blocks:
	signoff sim benches/blocks.toml cells --corner $(CORNER)
	signoff sim benches/blocks.toml dca --corner $(CORNER)

# The model's parameter sets at each corner, which the logic bench reads from tests/cases.
# A missed row still leaves a parameter set, and the store step fails where one is missing.
model-params:
	-signoff sim signoff/gelid_quad.toml model --corner tt,ss,ff --out build/signoff/model_params
	$(PYTHON) tests/cases/store_model_parameters.py build/signoff/model_params

# The closed loop at 3.2 and 5.0 GHz at every corner, outside CI (doc/loop_range.rst)
loop-range:
	signoff sim signoff/gelid_quad.toml loop --corner tt,ss,ff --at fin_ghz=3.2,5.0 --out build/signoff/loop_range

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
