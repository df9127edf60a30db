# jetskew flow. CELLS and CORNER select what is characterised.
PYTHON ?= python3
CELLS ?= sky130_fd_sc_hd__dfxtp_4
CORNER ?= tt
WORKERS ?=
JETSKEW = $(PYTHON) -m jetskew.cli --cells $(CELLS) --corner $(CORNER) $(if $(WORKERS),--workers $(WORKERS))

.PHONY: library merge views resim unit test signoff bench extract

extract:
	signoff extract signoff/jetskew.toml

library: extract
	$(JETSKEW) library

views: extract
	$(JETSKEW) views

merge:
	$(JETSKEW) merge

resim: extract
	$(JETSKEW) resim

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/jetskew.toml

# unit tests, the fixed subset simulated again, views from the committed data, then sign-off
test: unit resim views signoff

bench: extract
	$(JETSKEW) bench --samples 5
