# afar-rectifier-study: generate, simulate, sign off, report.
#   make all    - the main job: characterise (schematic, corners), sign off the layout (DRC, LVS, extraction,
#                 extracted corners), hold everything against spec/specification.toml, write reports/
#   make test   - the test suite (CI's short forms of every bench, sign-off and planted faults)
PY      := .venv/bin/python
VENV_OK := .venv/.installed

.PHONY: all test venv tools characterise signoff check limiter model comparison views clean

# hours of simulation on two cores; every step is cached by deck content (build/runs) and resumable
all: characterise signoff check limiter model comparison views

$(VENV_OK): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

venv: $(VENV_OK)

tools: venv
	$(PY) -c "from afar import pdk; pdk.check_tools(); print('tools and kit: ok')"

characterise: tools
	$(PY) -m afar.reports.characterisation

signoff: tools
	$(PY) -m afar.signoff.rectifier_signoff

check: tools
	$(PY) -m afar.signoff.spec_check --title "cc_rect_n2, schematic" --rectifier cc_rect_n2_schematic \
		--area build/results/cc_rect_n2_area.json --out reports/spec_check_schematic.md
	$(PY) -m afar.signoff.spec_check --title "cc_rect_n2, extracted (R+C)" --rectifier cc_rect_n2_extracted \
		--area build/results/cc_rect_n2_area.json --out reports/spec_check_extracted.md

limiter: tools signoff
	$(PY) -m afar.layout.limiter
	$(PY) -m afar.limiter.calibrate
	$(PY) -m afar.limiter.system --rectifier-view extracted
	$(PY) -m afar.limiter.report
	$(PY) -m afar.layout.limiter_pair
	$(PY) -m afar.limiter.calibrate --cell pair
	$(PY) -m afar.limiter.system --cell pair --rectifier-view extracted --name limiter_pair_system
	$(PY) -m afar.limiter.stability --cell pair --candidates
	$(PY) -m afar.limiter.report pair

model: tools
	$(PY) -m afar.model.sim_grid --grid full
	$(PY) -m afar.model.validate

comparison: tools signoff
	$(PY) -m afar.reports.comparison

views: tools signoff limiter
	$(PY) -m afar.views.characterise_table --view extracted
	$(PY) -m afar.views.clamp_va --cell first
	$(PY) -m afar.views.clamp_va --cell pair
	$(PY) -m afar.views.all

test: tools
	$(PY) -m pytest -q -ra --durations=15 --junitxml=build/junit.xml
	$(PY) -m afar.reports.fault_table

clean:
	rm -rf build
