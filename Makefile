# jetskew flow. CELLS and CORNER select what is characterised.
PYTHON ?= python3
# this checkout's own sources, whichever checkout pip installed
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
CELLS ?= sky130_fd_sc_hd__dfxtp_4 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1 \
	sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_2
CORNER ?= tt
WORKERS ?=
# constrained pins as CELL/PIN keys of config/constraints.toml; empty takes every pin of CELLS
PINS ?=
JETSKEW = $(PYTHON) -m jetskew.cli --cells $(CELLS) --corner $(CORNER) $(if $(WORKERS),--workers $(WORKERS))

.PHONY: library merge views resim staread unit test signoff bench fitbench stepbench searchbench settlebench training extract figures constraints names

# an unknown cell, pin or corner is refused before any work
names:
	$(JETSKEW) names $(if $(PINS),--pins $(PINS))

extract: names
	signoff extract signoff/jetskew.toml

# new samples and views, and the committed Liberty samples in lib/
library: extract
	$(JETSKEW) constraints $(if $(PINS),--pins $(PINS))
	$(JETSKEW) library

# views from the committed data, with Liberty under build/ only
views: extract
	$(JETSKEW) views

merge:
	$(JETSKEW) merge

# the fit's sensitivity decks and training set, resumed from data/
training: extract
	$(JETSKEW) training

# nominal setup and hold of every constrained pin, and the reference sets, resumed from data/
constraints: extract
	$(JETSKEW) constraints $(if $(PINS),--pins $(PINS))

resim: extract
	$(JETSKEW) resim

# which written LVF groups OpenSTA uses, on the merged library
staread:
	$(PYTHON) -m jetskew.checks.staread --lib build/lib/$(CORNER)/merged/jetskew__$(CORNER).lib --corner $(CORNER)

unit: extract
	$(PYTHON) -m pytest -q

# the merged library, then the six per-cell files
signoff:
	signoff run signoff/jetskew.toml
	signoff run signoff/jetskew.toml -D variant=cells

# unit tests, the fixed subset simulated again, views from the committed data, the OpenSTA read, then sign-off
test: unit resim views staread signoff

bench: extract
	$(JETSKEW) bench --samples 5

# core-seconds of the fit's sets against the reference set's, four decks of each kind in one run
fitbench: extract
	$(JETSKEW) fitbench --samples 4

# nominal and one parameter's a_k of the first cell at g55, g66 and g22, with the transient step over 1, 2 and 4
stepbench: extract
	$(JETSKEW) stepbench

searchbench: extract
	$(JETSKEW) searchbench --samples 4 $(if $(PINS),--pins $(PINS))

# nominal setup and hold of the constrained pins with the decks' settle time and with twice it,
# reports/$(CORNER)/settle.md for every pin, build/$(CORNER)/settle.md where PINS or CELLS leave pins out
settlebench: extract
	$(JETSKEW) settlebench $(if $(PINS),--pins $(PINS))

# the README's table of figures, after make test
figures:
	$(JETSKEW) figures
