CONFIG  := signoff/knisto.toml
BENCHES := dc model int1_loop int2_loop psrr comparator clockgen ron ripple
CORNERS := tt ss_cold ss_hot ff_cold
BENCH   ?= dc
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all deps layout picture dc sim test unit signoff pending ron crossings records plots clean

all: dc

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# DRAWN QUANTIZER
layout: deps
	$(PYTHON) layout/draw.py build/layout

picture: layout
	klayout -zz -r layout/picture.py -rd folder=build/layout -rd out=doc/quantizer_layout.png

# MAIN JOB
dc: deps
	$(MAKE) sim BENCH=dc CORNER=tt

# ONE BENCH AT ONE CORNER
sim: layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: no bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: no corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: deps unit layout signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# SWITCH RESISTANCE, ALL CORNERS
ron: layout
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ron --corner $$corner || exit $$?; done

# CROSSINGS, OUTSIDE CI
# The shortest bench of each block at the four crossing corners of crossings/knisto.toml.
CROSSING_BENCHES ?= int1_loop int2_loop psrr comparator clockgen ron
CROSSING_JOBS    ?= 2

crossings: layout
	sh crossings/run.sh $(CROSSING_JOBS) $(CROSSING_BENCHES)

# LONG MODEL RECORDS, OUTSIDE CI
# SNDR against amplitude, a 2^20-point spectrum and the overload case at every corner.
RECORD_JOBS ?= 2

records: layout deps
	sh records/run.sh $(RECORD_JOBS)

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) model/plots.py build/records --out doc

# CANCELLATION LOGIC
# The Icarus benches against the cascade model, and the stock OpenROAD flow
# with OpenSTA on the routed design, each as its bench in signoff/wcdma.toml.
WCDMA_CONFIG := signoff/wcdma.toml

.PHONY: cancel flow logic-unit

cancel: deps
	signoff sim $(WCDMA_CONFIG) cancel --corner tt

flow:
	signoff sim $(WCDMA_CONFIG) flow --corner tt

logic-unit: deps
	$(PYTHON) -m unittest tests.test_cascade tests.test_cancel_bench tests.test_flow_bench -v
