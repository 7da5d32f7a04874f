# afar-rectifier-study: generate, simulate, sign off, report.
#   make all    - the main job: characterise (schematic, corners), sign off the layout (DRC, LVS, extraction,
#                 extracted corners), hold everything against spec/specification.toml, write reports/
#   make test   - the test suite (CI's short forms of every bench, sign-off and planted faults), then the planted-fault
#                 verdicts and the list of figures not yet met (spec/shortfalls.toml)
#   make release - refuses while spec/shortfalls.toml holds a row
PY      := .venv/bin/python
VENV_OK := .venv/.installed

.PHONY: all test release readme venv tools characterise signoff check limiter model comparison views clean

# hours of simulation on two cores; every step is cached by deck content (build/runs) and resumable
all: characterise signoff limiter check model comparison views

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

# strict: a row not measured at every spec corner fails too; the system row is read from the limiter's system run
check: tools
	$(PY) -m afar.signoff.spec_check --strict --title "cc_rect_n2, schematic (system row: rectifier + limiter, both extracted)" \
		--rectifier cc_rect_n2_schematic --system limiter_pair_system \
		--area build/results/cc_rect_n2_area.json --out reports/spec_check_schematic.md
	$(PY) -m afar.signoff.spec_check --strict --title "cc_rect_n2, extracted (R+C)" \
		--rectifier cc_rect_n2_extracted --system limiter_pair_system \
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

# pytest, then (whatever it returned) the planted-fault verdicts and the shortfalls list; fails if either failed
test: tools
	@status=0; $(PY) -m pytest -q -ra --durations=15 --junitxml=build/junit.xml || status=$$?; \
	$(PY) -m afar.reports.fault_table || status=1; \
	$(PY) -m afar.shortfalls || status=1; \
	exit $$status

# the README's fault table from the last test run (a tracked file: never written by `make test`)
readme: venv
	$(PY) -m afar.reports.fault_table --write-readme

release: venv
	$(PY) -m afar.shortfalls --release

clean:
	rm -rf build
