# ILFQ: injection-locked frequency quadrupler in IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
FOUT_GHZ ?= 11

.PHONY: setup lock test unit signoff gds extract layout-png offset-extracted tables pd-null vco-tune budget pull-in sweeps crossed-corners model model-pull-in design-point plots clean

# Python packages the benches, tests and plots import; the kit, ngspice and signoff come with the machine
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v klayout >/dev/null || { apt-get update -qq && apt-get install -y -qq klayout; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH; the project needs it for sign-off" >&2; exit 1; }

# Main job: trim and lock at 11 GHz, typical corner, on the drawn PD, filter and OTA, with a spectrum
# plot in build/lock/
DRAWN = ilfq_pd,ilfq_lpf,ilfq_ota
lock: extract
	ILFQ_EXTRACTED=$(DRAWN) $(PYTHON) -m ilfq.lock --corner tt --fout-ghz $(FOUT_GHZ) --work build/lock \
	  --plot build/lock/spectrum.png

# Tests: the measurement and procedure tests, then the whole sign-off
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: extract
	$(SIGNOFF) run signoff/ilfq_lpf.toml
	$(SIGNOFF) run signoff/ilfq_ota.toml
	$(SIGNOFF) run signoff/ilfq_pd.toml
	$(SIGNOFF) run signoff/ilfq.toml

# Layout of the PD, the loop filter and the OTA from source (kit PCells through KLayout), into build/gds/
gds: setup
	$(PYTHON) -m layout.gds --out build/gds

# Netlists of the drawn cells in build/extracted/, and from each the one the rows simulate
# (CELL_sim.spice: fingers merged, the PD replica's thermal settings back)
extract: gds
	for cell in ilfq_pd ilfq_lpf ilfq_ota; do \
	  $(SIGNOFF) extract signoff/$$cell.toml -D netlist= && $(PYTHON) -m layout.extracted $$cell || exit 1; done

# PD and OTA offset from 30 mismatch samples on the extracted PD, filter and OTA, at tt
OFFSET_EXTRACTED = ILFQ_EXTRACTED=$(DRAWN) $(PYTHON) -m ilfq.loop_blocks loop-offset --corner tt --work build/offset_extracted
offset-extracted: extract
	{ echo '$(OFFSET_EXTRACTED)'; echo; $(OFFSET_EXTRACTED) 2>&1; echo "exit $$?"; } > records/offset_extracted.txt
	tail -1 records/offset_extracted.txt | grep -qx 'exit 0'

# Pictures of the drawn cells for the design notes (doc/layout_CELL.png, committed)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout-png: gds
	for cell in ilfq_pd ilfq_lpf ilfq_ota; do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py -rd gds=build/gds/$$cell.gds \
	    -rd out=doc/layout_$$cell.png -rd width=700 || exit 1; done

# Device tables for sizing (generated, committed)
tables: setup
	$(PYTHON) -m ilfq.tables --corner tt --out tables

# Block benches at typical: PD null against the injector's in-phase point, VCO tuning
pd-null: setup
	$(PYTHON) -m ilfq.blocks pd-null --corner tt

vco-tune: setup
	$(PYTHON) -m ilfq.blocks vco-tune --corner tt

# Pull-in budget of the tracking loop from block runs at each corner, at 10 and 12 GHz
budget: setup
	$(PYTHON) -m ilfq.budget --record records/budget.txt

# Recorded whole-circuit runs, too long for CI; each writes records/NAME.txt starting with its command
pull-in: setup
	$(PYTHON) -m ilfq.pullin --all --jobs 4 --record records/pull_in.txt

sweeps: setup
	$(PYTHON) -m ilfq.sweeps trim_mismatch --jobs 6 --record records/trim_mismatch.txt
	$(PYTHON) -m ilfq.sweeps lockrange_fast --jobs 3 --record records/lockrange_fast.txt
	$(PYTHON) -m ilfq.sweeps lock_between --jobs 2 --record records/lock_between.txt
	$(PYTHON) -m ilfq.sweeps pd_null_corners --jobs 2 --record records/pd_null_corners.txt
	$(PYTHON) -m ilfq.sweeps pd_trim --jobs 1 --record records/pd_trim.txt

# The model at one corner and band by hand, on the drawn cells' extraction (the sign-off runs it everywhere)
CORNER ?= tt
model: extract
	ILFQ_EXTRACTED=$(DRAWN) $(PYTHON) -m ilfq.model_bench --corner $(CORNER) --fout-ghz $(FOUT_GHZ) --work build/model/$(CORNER)_$(FOUT_GHZ)

# The model from the starts of the transistor pull-in record, side by side with it (schematic, as the record)
model-pull-in: setup
	$(PYTHON) -m ilfq.model_pullin --jobs 3 --record records/model_pull_in.txt

# The tracking loop's design point on the model: each budget factor swept about the present cells'
# loop at tt, slow and fast, 10 and 12 GHz, on the extracted PD, filter and OTA
design-point: extract
	ILFQ_EXTRACTED=$(DRAWN) $(PYTHON) -m ilfq.design_point --jobs 3 --record records/design_point.txt

# The datasheet's plots (doc/plot_*.png) and the output's lines at k f_inj (records/output_lines.txt);
# the spur plot reads the sign-off run that make test leaves in build/signoff/ilfq
plots: extract
	ILFQ_EXTRACTED=$(DRAWN) $(PYTHON) -m ilfq.plots --signoff build/signoff/ilfq

# Each block's shortest bench at the crossings of process, temperature, supply and passives
crossed-corners: setup
	$(PYTHON) -m ilfq.sweeps crossed_corners --jobs 4 --record records/crossed_corners.txt

clean:
	rm -rf build
