# tavsqrtfilter: simulation, sign-off and documents

CONFIG := signoff/tavsqrtfilter.toml
RUN := build/signoff/tavsqrtfilter
SIM := build/signoff/tavsqrtfilter.sim
# the own budgets, and the benches that no locked row uses
BUDGETS := signoff/budgets.toml
BUDGETS_SIM := build/signoff/budgets.sim
# the second-order section
BIQUAD := signoff/tavsqrtbiquad.toml
PYTHON ?= python3
# runs at a time for make crossings
CROSSINGS_JOBS ?= 3
# KLayout's Python module, for pictures of the layout
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: test pytest signoff section-signoff section-review pending pending-figures sim section review input flag model-card noise crossings variance sensitivity sizing record-thd record-tuning table layout layout-png clean

# pytest, the layout, then gm_core's, the filter's, the section's and the own budgets' sign-offs whole; the
# pending list is printed whatever the verdicts
test: layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run signoff/gm_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(BIQUAD) || status=1; \
	signoff run $(BUDGETS) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

section-signoff: layout
	signoff run $(BIQUAD)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# the figures of the unmet own rows in signoff/pending, from the last runs of their configurations
pending-figures:
	$(PYTHON) scripts/pending_figures.py build/signoff/budgets/report.json signoff/pending
	$(PYTHON) scripts/pending_figures.py build/signoff/tavsqrtbiquad/report.json signoff/pending

# the filter at typical, gm_core extracted: figures, Bode plot, step response and wake-up
sim: layout
	signoff sim $(CONFIG) ac --corner tt --samples 0
	$(PYTHON) scripts/bode.py $(SIM).ac/spec/ac/tt/ac.raw doc/bode_tt.png \
		'i(voutf)=fast range' 'i(vouts)=slow range' --title "tavsqrtfilter at tt, gm_core extracted"
	# signoff exits 1 on the unmet lag budget; the plot then fails if the run left no raw file
	-signoff sim $(BUDGETS) first_order --corner tt
	$(PYTHON) scripts/plot_wake.py $(BUDGETS_SIM).first_order/spec/first_order/tt/first_order.raw doc/step_tt.png \
		'i(vouts)=2 to 6 uA input step at 4 us' --title "step response, fast range, tt, gm_core extracted"
	signoff sim $(CONFIG) wake_fast --corner tt
	$(PYTHON) scripts/plot_wake.py $(SIM).wake_fast/spec/wake_fast/tt/wake_fast.raw doc/wake_tt.png \
		'i(voutz)=zero state, supply ramp at 0 us' 'i(voutp)@2e-6=power-down released at 2 us' \
		--title "wake-up, fast range, 4 uA input, tt, gm_core extracted"

# the section at typical, gm_core extracted: its Bode plot beside the first-order filter's, step and wake-up
# (make sim first, for the first-order ac run)
section: layout
	signoff sim $(BIQUAD) bq_ac_fast --corner tt --samples 0
	signoff sim $(BIQUAD) bq_ac_slow --corner tt --samples 0
	$(PYTHON) scripts/bode.py build/signoff/tavsqrtbiquad.sim.bq_ac_fast/spec/bq_ac_fast/tt/bq_ac.raw doc/bode_section_tt.png \
		'i(vout)=section, fast range' \
		'build/signoff/tavsqrtbiquad.sim.bq_ac_slow/spec/bq_ac_slow/tt/bq_ac.raw:i(vout)=section, slow range' \
		'$(SIM).ac/spec/ac/tt/ac.raw:i(voutf)=first order, fast range' \
		'$(SIM).ac/spec/ac/tt/ac.raw:i(vouts)=first order, slow range' \
		--floor -60 --title "tavsqrtbiquad and tavsqrtfilter at tt, gm_core extracted"
	signoff sim $(BIQUAD) bq_step --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/tavsqrtbiquad.sim.bq_step/spec/bq_step/tt/bq_step.raw doc/step_section_tt.png \
		'i(vout)@10e-6=2 to 6 uA input step at 15 us' --title "section step response, fast range, tt, gm_core extracted"
	signoff sim $(BIQUAD) bq_wake_fast --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/tavsqrtbiquad.sim.bq_wake_fast/spec/bq_wake_fast/tt/bq_wake_fast.raw doc/wake_section_tt.png \
		'i(voutz)=zero state, supply ramp at 0 us' 'i(voutp)@2e-6=power-down released at 2 us' \
		--title "section wake-up, fast range, 4 uA input, tt, gm_core extracted"

# the section's benches with no row: lag and noise at tt, headroom at ss_cold, the dark input at tt
section-review: layout
	signoff sim $(BIQUAD) bq_lag --corner tt
	signoff sim $(BIQUAD) bq_noise --corner tt
	signoff sim $(BIQUAD) bq_headroom --corner ss_cold
	signoff sim $(BIQUAD) bq_dark --corner tt

# own benches answering the design review, each at its corner
review:
	signoff sim $(BUDGETS) review_headroom --corner ss_cold
	signoff sim $(BUDGETS) review_gm_law --corner tt --schematic
	signoff sim $(BUDGETS) review_sqdiv_law --corner tt
	signoff sim $(BUDGETS) review_dark --corner ff_hot
	signoff sim $(BUDGETS) review_rng_toggle --corner tt
	signoff sim $(BUDGETS) first_order --corner tt,ss_cold,ff_cold
	signoff sim $(BUDGETS) deep_modulation --corner tt

# the input's own budgets: cutoff against the light level, and the dark output over 30 samples
input:
	signoff sim $(BUDGETS) low_light --corner tt,ss_cold,ff_hot --out build/input
	$(PYTHON) scripts/input_budgets.py light build/input/spec/low_light
	signoff sim $(BUDGETS) dark --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --out build/input
	signoff sim $(BUDGETS) dark --corner tt --samples 30 --out build/input-samples
	$(PYTHON) scripts/input_budgets.py dark build/input-samples/spec/dark

# the wake flag's own budget: a dark wake at the five corners, and its trip margin over 30 samples
flag:
	signoff sim $(BUDGETS) wake_dark --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --out build/flag
	signoff sim $(BUDGETS) wake_dark --corner tt --samples 30 --out build/flag-samples
	$(PYTHON) scripts/input_budgets.py flag build/flag-samples/spec/wake_dark

# noise figures at tt and ss_cold, then each block's share at tt, fast range
noise: layout
	signoff sim $(BUDGETS) noise --corner tt,ss_cold
	@echo "density at 100 kHz, tt, fast range:"
	$(PYTHON) scripts/noise_shares.py $(BUDGETS_SIM).noise/spec/noise/tt/noise_fast_100k.raw
	@echo "output noise to 10 fc, tt, fast range:"
	$(PYTHON) scripts/noise_shares.py $(BUDGETS_SIM).noise/spec/noise/tt/noise_fast_10fc.raw

# each block's shortest bench at the corner crossings, outside CI; the page is written even when a row misses
crossings:
	mkdir -p build
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS) > build/crossings.rst; status=$$?; \
		test -s build/crossings.rst && cp build/crossings.rst doc/crossings.rst; exit $$status

# share of the gain variance by device group, 60 samples at tt, schematic
variance:
	$(PYTHON) scripts/variance_study.py --jobs 3

# each device's share of the gain variance from gate offsets at tt, schematic and gm_core extracted
sensitivity: layout
	signoff sim $(CONFIG) ac --corner tt --samples 0 --schematic --out build/sensitivity/schematic
	$(PYTHON) scripts/mismatch_sens.py build/sensitivity/schematic/spec/ac/tt --jobs 6
	signoff sim $(CONFIG) ac --corner tt --samples 0 --out build/sensitivity/extracted
	$(PYTHON) scripts/mismatch_sens.py build/sensitivity/extracted/spec/ac/tt --jobs 6

# gm/ID tables, committed with their generator
sizing:
	$(PYTHON) sizing/gmid.py --out sizing/tables --jobs 2

# the Verilog-A model against transistor points at tt, outside CI; CSV and PNG are committed with their generators
# the tt model card, whole, from the model bench: committed as model/tavsqrtfilter_tt.spice and shown in the datasheet
model-card: layout
	signoff sim $(CONFIG) model --corner tt --out build/model-card
	cp build/model-card/spec/model/tt/model_params.spice model/tavsqrtfilter_tt.spice
	(printf '::\n\n'; sed 's/^/    /' model/tavsqrtfilter_tt.spice) > build/model_card.rst
	$(PYTHON) scripts/splice.py doc/datasheet.rst build/model_card.rst card

record-thd: layout
	$(PYTHON) model/record_thd.py

record-tuning: layout
	$(PYTHON) model/record_tuning.py

# gm_core layout from its gdstk script (the GDS is built, never committed), and its picture
layout:
	mkdir -p build/gds
	$(PYTHON) layout/gm_core.py build/gds/gm_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/gm_core.gds doc/gm_core_layout.png 900

# README and datasheet tables from the last sign-off runs of both tops
table:
	$(PYTHON) scripts/results_table.py $(RUN)/spec/values.csv --extracted gm_core --run "signoff run $(CONFIG), $$(date +%F)" > build/results.md
	$(PYTHON) scripts/splice.py README.md build/results.md
	$(PYTHON) scripts/results_table.py $(RUN)/spec/values.csv --extracted gm_core --format rst --run "signoff run $(CONFIG), $$(date +%F)" > build/results.rst
	$(PYTHON) scripts/splice.py doc/datasheet.rst build/results.rst
	$(PYTHON) scripts/model_table.py $(RUN) --run-name "signoff run $(CONFIG), $$(date +%F)" > build/model.rst
	$(PYTHON) scripts/splice.py doc/datasheet.rst build/model.rst model
	$(PYTHON) scripts/results_table.py build/signoff/tavsqrtbiquad/spec/values.csv --limits $(BIQUAD) --name tavsqrtbiquad --extracted gm_core --run "signoff run $(BIQUAD), $$(date +%F)" > build/section_results.md
	$(PYTHON) scripts/splice.py README.md build/section_results.md section
	$(PYTHON) scripts/results_table.py build/signoff/tavsqrtbiquad/spec/values.csv --limits $(BIQUAD) --name tavsqrtbiquad --extracted gm_core --format rst --run "signoff run $(BIQUAD), $$(date +%F)" > build/section_results.rst
	$(PYTHON) scripts/splice.py doc/datasheet.rst build/section_results.rst section

clean:
	rm -rf build spec
