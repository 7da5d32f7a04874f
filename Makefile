# afar-rectifier-study: generate, simulate, sign off, report.
#   make all    - the main job: characterise (schematic, corners), sign off the layout (DRC, LVS, extraction,
#                 extracted corners), the pair limiter, the spec check, the model grid, the comparison, the views;
#                 every step to its end, then one summary (afar.mainjob); exit 1 if anything failed
#   make test   - the test suite (CI's short forms of every bench, sign-off and planted faults), then the planted-fault
#                 verdicts and the list of figures not yet met (spec/shortfalls.toml)
#   make release - refuses while spec/shortfalls.toml holds a row
PY      := .venv/bin/python
VENV_OK := .venv/.installed

.PHONY: all summary test release readme venv tools fixtures characterise signoff check limiter model comparison views clean

# Files one step makes for a later one. Run alone, a step makes what it lacks; inside `make all` (afar.mainjob)
# they are passed as `make -o`, so a later step never re-runs an earlier one (it fails, naming the file).
SIGNOFF_RC   := build/signoff/cc_rect_n2/rc/cc_rect_n2_rc.spice
PAIR_SYSTEM  := build/results/limiter_pair_system.json

# The main job: every step below in order, each to its end even after a failure, with progress lines; then one
# summary (per step: time, ngspice runs, points planned/settled/failed and why; spec rows; spec/shortfalls.toml)
# and exit 1 if anything failed. Hours of simulation; every step is cached by deck content (build/runs), resumable.
all: tools
	$(PY) -m afar.mainjob --assume-made $(SIGNOFF_RC) $(PAIR_SYSTEM)

# the main job's summary of its last run (build/job/)
summary: venv
	$(PY) -m afar.mainjob --summary

$(SIGNOFF_RC): | tools
	$(MAKE) --no-print-directory signoff

$(PAIR_SYSTEM): | tools
	$(MAKE) --no-print-directory limiter

# a step of several commands runs each of them, goes on after a failure and fails at its end
RUN_ALL := s=0; run() { echo "+ $$*"; "$$@" || { echo "FAILED (exit $$?): $$*"; s=1; }; }

$(VENV_OK): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

venv: $(VENV_OK)

tools: venv
	$(PY) -c "from afar import pdk; pdk.check_tools(); print('tools and kit: ok')"

# CI's settled states (tests/cases/settled/): every CI point settled again, each from its old fixture, and written
# with the digest of its netlist; a test fails while one belongs to another netlist (afar.benches.ci_points). The
# planted faults' benches are test code (tests/planted_faults.py), loaded with --benches-from.
fixtures: tools
	$(PY) -m afar.benches.ci_points --benches-from tests/planted_faults.py

characterise: tools
	$(PY) -m afar.reports.characterisation

signoff: tools
	$(PY) -m afar.signoff.rectifier_signoff

# strict: a row not measured at every spec corner fails too; the system row is read from the limiter's system run
check: tools
	@$(RUN_ALL); \
	run $(PY) -m afar.signoff.spec_check --strict --title "cc_rect_n2, schematic (system row: rectifier + limiter, both extracted)" \
		--rectifier cc_rect_n2_schematic --system limiter_pair_system --block cc_rect_n2 --view schematic \
		--area build/results/cc_rect_n2_area.json --out reports/spec_check_schematic.md; \
	run $(PY) -m afar.signoff.spec_check --strict --title "cc_rect_n2, extracted (R+C)" \
		--rectifier cc_rect_n2_extracted --system limiter_pair_system --block cc_rect_n2 --view extracted \
		--area build/results/cc_rect_n2_area.json --out reports/spec_check_extracted.md; \
	exit $$s

# the pair limiter (shunt_limiter_pair); the first topology (shunt_limiter) is retired by issue 17
limiter: tools $(SIGNOFF_RC)
	@$(RUN_ALL); \
	run $(PY) -m afar.layout.limiter_pair; \
	run $(PY) -m afar.limiter.calibrate; \
	run $(PY) -m afar.limiter.system --rectifier-view extracted --name limiter_pair_system; \
	run $(PY) -m afar.limiter.stability --candidates; \
	run $(PY) -m afar.limiter.report; \
	exit $$s

# the validation report's two design-flow cases (Wei section II.C: its sensitivity and load, then twice the load)
# and its speed benchmark (one run, after the grid's parallel runs have ended)
model: tools
	@$(RUN_ALL); \
	run $(PY) -m afar.model.sim_grid --grid full; \
	run $(PY) -m afar.model.design_flow --sensitivity-dbm -18 --rl 160e3; \
	run $(PY) -m afar.model.design_flow --sensitivity-dbm -22 --rl 320e3; \
	run $(PY) benchmarks/model_vs_spice.py; \
	run $(PY) -m afar.model.validate; \
	exit $$s

# settled points of the committed log are not run again (--resume, --reuse-screen); the written verdict is kept
comparison: tools
	$(PY) -m afar.reports.comparison --resume --reuse-screen --verdict reports/comparison_verdict.md

views: tools $(SIGNOFF_RC) $(PAIR_SYSTEM)
	@$(RUN_ALL); \
	run $(PY) -m afar.views.characterise_table --view extracted; \
	run $(PY) -m afar.views.clamp_va; \
	run $(PY) -m afar.views.all; \
	exit $$s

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
