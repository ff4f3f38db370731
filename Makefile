CONFIG        := signoff/knisto.toml
BENCHES       := model int1_loop int2_loop psrr comparator clockgen ron ripple
WCDMA_BENCHES := wcdma wcdma_model int3_loop int4_loop cancel flow
CORNERS       := tt ss_cold ss_hot ff_cold
BENCH         ?= model
CORNER        ?= tt
PYTHON        ?= python3
CORES         ?= $(shell nproc)

# Longest first, since the configurations run side by side. The cores are split near the ratio of
# the two long configurations' CPU time (about 2.4 : 1), and wcdma takes one worker more than its
# share, because knisto ends first and leaves its cores to it.
CONFIGS := signoff/wcdma.toml signoff/knisto.toml signoff/comparator.toml
JOBS_wcdma      := $(shell echo $$(( ($(CORES) * 6 + 7) / 8 )))
JOBS_knisto     := $(shell echo $$(( ($(CORES) * 3 + 7) / 8 )))
JOBS_comparator := 1

.PHONY: all deps layout picture dc wcdma sim test unit signoff pending ron crossings records sine plots clean

all: wcdma

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# DRAWN QUANTIZER
layout: deps
	$(PYTHON) layout/draw.py build/layout

picture: layout
	klayout -zz -r layout/picture.py -rd folder=build/layout -rd out=doc/quantizer_layout.png

# MAIN JOB
wcdma: deps
	$(MAKE) sim BENCH=wcdma CORNER=tt

# The GSM DC-input transient runs inside the model bench.
dc: deps
	$(MAKE) sim BENCH=model CORNER=tt

# ONE BENCH AT ONE CORNER
sim: layout
	@case " $(BENCHES) $(WCDMA_BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: no bench '$(BENCH)'; benches are: $(BENCHES) $(WCDMA_BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: no corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2;; esac
	@case " $(WCDMA_BENCHES) " in *" $(BENCH) "*) config=signoff/wcdma.toml;; *) config=$(CONFIG);; esac; \
	  echo "signoff sim $$config $(BENCH) --corner $(CORNER)"; signoff sim $$config $(BENCH) --corner $(CORNER)

# TESTS
test: deps unit layout signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration runs at once, each with its own log, and each log is printed whole after all end.
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  case " $(CONFIGS) " in *" $$config "*) ;; *) echo "make signoff: $$config is not in CONFIGS" >&2; exit 2;; esac; \
	done
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in wcdma) jobs=$(JOBS_wcdma);; knisto) jobs=$(JOBS_knisto);; *) jobs=$(JOBS_comparator);; esac; \
	  ( start=$$(date +%s); \
	    signoff run -j $$jobs $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status; \
	    echo "wall $$(( $$(date +%s) - start )) s with $$jobs workers; CPU of this configuration (user, system):" > build/logs/times-$$name.txt; \
	    times > build/logs/cpu-$$name.txt; tail -n 1 build/logs/cpu-$$name.txt >> build/logs/times-$$name.txt ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  code=$$(cat build/logs/signoff-$$name.status 2>/dev/null || echo missing); \
	  echo "== $$config exited with $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "== run time by configuration"; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "$$name: $$(tr '\n' ' ' < build/logs/times-$$name.txt)"; done; \
	echo "== run time by bench and fault"; \
	$(PYTHON) .ci/times.py build/signoff || status=1; \
	exit $$status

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

# The first stage on transistors with a -6 dBFS sine near 50 kHz, and its bitstream's harmonics.
sine: layout deps
	signoff sim records/knisto.toml sine --corner $(CORNER)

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
