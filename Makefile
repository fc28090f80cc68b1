# opafusekit build, tests and sign-off

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
SYSTEM_PYTHON ?= /usr/bin/python3

CELLS = prim_array prim_array_hvp prim_array_hvn prim_mirror prim_mirror_lvp prim_diffpair prim_guardring prim_guardring_hv prim_strap otp_bitcell otp_array otp_column otp_rowdrv otp_sldrv

VENV = build/venv
VENV_STAMP = $(VENV)/.installed
VENV_PYTHON = $(VENV)/bin/python
VENV_SITE = $(CURDIR)/$(VENV)/lib/python3.13/site-packages

# KLayout runs the system Python 3.13, so laygo2 and matplotlib reach it
# through the venv's site-packages and not through the venv's interpreter.
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$(VENV_SITE)

# The PDK's PCell library writes and deletes <module>_pre.py files in Python's
# temp folder as it loads, so two KLayout runs that share one can break each other.
# Every run gets its own TMPDIR, made first because Python quietly falls back to
# the system temp folder when TMPDIR does not exist.
KLAYOUT_TMP = $(CURDIR)/build/tmp

GENERATOR_SOURCES := $(shell find opafusekit -name '*.py' 2>/dev/null)
GDS = $(CELLS:%=build/gds/%.gds)

.DELETE_ON_ERROR:
.PHONY: all build signoff test latchup studies clean distclean

all: build
	$(MAKE) --no-print-directory signoff

build: $(VENV_STAMP) $(GDS)

signoff:
	signoff run signoff/otp64.toml

test: $(VENV_STAMP)
	@$(KLAYOUT_ENV) $(VENV_PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$status

# Studies outside CI; each prints its figures
studies: build
	python3 studies/vpgm_backfeed.py
	python3 studies/primitives.py
	python3 studies/sense_step.py
	python3 studies/corner_mc.py
	python3 studies/crossings.py
	python3 studies/bitline.py
	python3 studies/shifter.py

latchup: build/gds/otp_array.gds
	@rm -rf $(KLAYOUT_TMP)/latchup && mkdir -p $(KLAYOUT_TMP)/latchup
	TMPDIR=$(KLAYOUT_TMP)/latchup $(KLAYOUT_ENV) klayout -zz -r checks/latchup.py -rd gds=build/gds/otp_array.gds

# Virtual environment

$(VENV_STAMP):
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet laygo2==0.6.9 matplotlib pytest
	touch $@

# Layouts

build/gds/%.gds: $(GENERATOR_SOURCES) $(VENV_STAMP)
	@mkdir -p $(@D)
	@rm -f $@
	@rm -rf $(KLAYOUT_TMP)/$* && mkdir -p $(KLAYOUT_TMP)/$*
	TMPDIR=$(KLAYOUT_TMP)/$* $(KLAYOUT_ENV) klayout -zz -r opafusekit/make_gds.py -rd cell=$* -rd out=$@
	@test -s $@ || { echo "make: klayout wrote no $@" >&2; exit 1; }

# Cleaning

clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

distclean:
	rm -rf build
