# Tuned low-pass filter

PYTHON ?= python3
CONFIG := signoff/tuned_lowpass.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all calibrate test unit logic signoff clean

all: test

# Power-up calibration of the whole circuit at the typical corner
calibrate:
	signoff sim $(CONFIG) calibration --corner tt

# Unit tests of the measurement code, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

logic:
	signoff sim $(CONFIG) logic

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
