CONFIG := signoff/jewel_therm.toml
PYTHON := python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: setup test conversion signoff sim layout trim counter-bench counter-flow clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

# every bench that holds jt_ptat simulates the drawn core's extraction, so the layout comes first
conversion: setup layout
	signoff sim $(CONFIG) conversion --corner $(or $(CORNER),tt) --at temp=$(or $(TEMP),30) --at vdd=1.8 --out build/conversion

signoff: setup layout
	signoff run signoff/jt_ptat.toml
	signoff run $(CONFIG)

sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

layout:
	$(LAYOUT_PYTHON) layout/jt_ptat.py build/layout/jt_ptat.gds

trim:
	$(PYTHON) -m jewel_therm.trim --code "$(CODE)" --temp "$(TEMP)" $(if $(WINDOW),--window $(WINDOW)) $(if $(FREF),--fref $(FREF))

counter-bench:
	sh benches/counter_bench.sh

counter-flow:
	sh flow/run.sh

clean:
	rm -rf build spec

.PHONY: sweep
sweep: setup layout
	status=0; for corner in tt ss_cold ff_hot; do \
		rm -rf build/sweep/$$corner; \
		signoff sim $(CONFIG) model_sweep --corner $$corner --at vdd=1.8 --out build/sweep/$$corner || status=1; \
	done; \
	$(PYTHON) -m jewel_therm.model table build/sweep doc/model_sweep.csv || status=1; \
	exit $$status
