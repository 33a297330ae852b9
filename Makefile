# Tuned low-pass filter

.DEFAULT_GOAL := help

PYTHON ?= python3
CONFIG := signoff/tuned_lowpass.toml
CORE_CONFIG := signoff/lpf_core.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)

.PHONY: help all calibrate test unit logic layout picture signoff crossings master-spread mc-residual thd-master drift-search plots clean

# List the targets with their run times
help:
	@echo "Targets (CPU time on one core; CI runs make test):"
	@echo "  make calibrate      whole-circuit calibration at tt, prints code, vc and f-3dB (about 20 min)"
	@echo "  make test           unit tests, layouts, then signoff run of both configurations (about 210 min)"
	@echo "  make unit           unit tests of the measurement code (seconds)"
	@echo "  make logic          logic testbench in Icarus (seconds)"
	@echo "  make layout         draws lpf_core, input_mux and master_filter into build/gds (seconds)"
	@echo "  make picture        layout pictures into doc/ (seconds)"
	@echo "  make signoff        signoff run of both configurations, after make layout"
	@echo "  make crossings      block benches and two calibrations at the corner crossings (about 190 min)"
	@echo "  make master-spread  master at code 16 over 20 draws, one block's mismatch at a time (about 40 min)"
	@echo "  make mc-residual    model bench over 30 draws, then the model over 10,000 draws (about 80 min)"
	@echo "  make thd-master     THD with the clocked master at the typical and the lowest code (about 30 min)"
	@echo "  make drift-search   whole searches at -40 and 85 C, each word held at the other end (about 45 min)"
	@echo "  make plots          datasheet plots from the run folders that make test leaves (seconds)"
	@echo "  make clean          removes build/"

all: test

# Power-up calibration of the whole circuit at the typical corner
# The bench's own log is followed while it runs, because signoff prints only at the end.
CALIBRATION_LOG := build/signoff/tuned_lowpass.sim.calibration/spec/calibration/tt/command.log

calibrate: layout
	@rm -f $(CALIBRATION_LOG); signoff sim $(CONFIG) calibration --corner tt & sim=$$!; \
	tail --pid=$$sim -F -n +1 $(CALIBRATION_LOG) 2>/dev/null; \
	wait $$sim

# Unit tests of the measurement code, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

logic:
	signoff sim $(CONFIG) logic

# GDS of the drawn cells, one script at a time
DRAWN := lpf_core input_mux master_filter

layout:
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# The committed pictures of the layouts, made after a layout change
picture: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/plot.py $$cell || exit 1; done

# The drawn core is signed off on its own configuration first.
signoff: layout
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG) && exit $$core

# Each block's shortest benches and two calibrations at the crossings of the corners, outside CI
# (about 190 CPU-minutes, 3 jobs at once); writes doc/crossings.rst
crossings: layout
	$(PYTHON) scripts/crossings.py --jobs 3

# The master's tracking error and vc over 20 draws at tt, with the mismatch of one block at a time
# (about 40 CPU-minutes, 2 jobs at once)
master-spread:
	signoff sim scripts/master_spread.toml master_split --corner tt --samples 20 -j 2

# The model over 10,000 draws from the spreads of the model bench's 30 draws at tt, outside CI
# (about 80 CPU-minutes, 3 jobs at once)
mc-residual:
	signoff sim $(CONFIG) model --corner tt --samples 30 -j 3
	$(PYTHON) scripts/mc_residual.py

# THD with the clocked master at code 14 (tt) and code 0 (fast, -40 C), outside CI
# (about 30 CPU-minutes, 2 jobs at once)
thd-master: layout
	signoff sim scripts/thd_master.toml thd_master --corner tt -j 1 & first=$$!; \
	signoff sim scripts/thd_master.toml thd_master_lowest --corner fast --at temp=-40 -j 1; second=$$?; \
	wait $$first && exit $$second

# Whole searches at -40 and 85 C at tt, each word then held at the other end, outside CI
# (about 45 CPU-minutes, 2 jobs at once)
drift-search: layout
	$(PYTHON) scripts/drift_search.py

# The datasheet's plots from the sign-off's run folders, which `make test` leaves under build/signoff
plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build spec
