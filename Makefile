# Tuned low-pass filter

PYTHON ?= python3
CONFIG := signoff/tuned_lowpass.toml
CORE_CONFIG := signoff/lpf_core.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)

.PHONY: all calibrate test unit logic layout picture signoff crossings master-spread mc-residual plots clean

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
# (about 25 CPU-minutes, 3 jobs at once)
mc-residual:
	signoff sim $(CONFIG) model --corner tt --samples 30 -j 3
	$(PYTHON) scripts/mc_residual.py

# The datasheet's plots from the sign-off's run folders, which `make test` leaves under build/signoff
plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build spec
