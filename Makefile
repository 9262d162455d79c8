PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
FIN ?= 4.0
AT ?=
OUT ?=
RANGE_CORNERS ?= tt,ss,ff
JOBS ?=

.PHONY: loop test unit signoff sim blocks quadrature crossings plots clean model-params loop-range

# Closed loop at one corner and input frequency, printing its lock figures, with the
# corner's values overridden for a crossing: make loop CORNER=ff FIN=5.0 AT="vdd=0.665 temp=125".
# AT="start_fraction=1.15" starts the line at D = 1.15 T instead of 0.9 T.
loop:
	signoff sim signoff/gelid_quad.toml loop --corner $(CORNER) --at fin_ghz=$(FIN) $(addprefix --at ,$(AT)) \
	  $(if $(OUT),--out $(OUT))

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

# Quadrature spacing and duty spread over the mismatch seeds at one corner, outside CI:
# make quadrature CORNER=tt. It runs six simulators at a time.
quadrature:
	GELID_QUAD_NGSPICE_SLOTS=$${GELID_QUAD_NGSPICE_SLOTS:-6} signoff sim benches/blocks.toml quadrature \
	  --corner $(CORNER) $(if $(OUT),--out $(OUT))

# The model's parameter sets at each corner, which the logic bench reads from tests/cases.
# A missed row still leaves a parameter set, and the store step fails where one is missing.
model-params:
	-signoff sim signoff/gelid_quad.toml model --corner tt,ss,ff --out build/signoff/model_params
	$(PYTHON) tests/cases/store_model_parameters.py build/signoff/model_params

# The closed loop at 3.2 and 5.0 GHz at every corner, outside CI (doc/loop_range.rst).
# On a shared machine RANGE_CORNERS=ss runs one corner's pair, and JOBS=1 runs the pair in turn.
loop-range:
	signoff sim signoff/gelid_quad.toml loop --corner $(RANGE_CORNERS) --at fin_ghz=3.2,5.0 \
	  --out $(or $(OUT),build/signoff/loop_range) $(if $(JOBS),-j $(JOBS))

# The shortest block benches once at each crossing that the specification's ranges allow,
# outside CI (doc/crossings.rst). Every crossing runs even where an earlier one misses.
CROSSING_BENCHES ?= line range pfd pump
crossings:
	@status=0; \
	signoff sim signoff/gelid_quad.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 \
	  --out build/signoff/crossings/ss_cold || status=1; \
	signoff sim signoff/gelid_quad.toml $(CROSSING_BENCHES) --corner ff --at vdd=0.665 --at temp=125 \
	  --out build/signoff/crossings/ff_hot_low || status=1; \
	signoff sim signoff/gelid_quad.toml $(CROSSING_BENCHES) --corner ss --at cap_scale=0.8 --at res_scale=0.8 \
	  --out build/signoff/crossings/ss_passives_low || status=1; \
	signoff sim signoff/gelid_quad.toml $(CROSSING_BENCHES) --corner ff --at cap_scale=1.2 --at res_scale=1.2 \
	  --out build/signoff/crossings/ff_passives_high || status=1; \
	exit $$status

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
