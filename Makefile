# verlna: benches at one corner, the drawn macro, tests, and everything CI runs.
#
#   make sp CORNER=ss TEMP=-40      one bench at one point, macro extracted -> build/sp/ss_-40_1.62_extracted/
#   make sp EXTRACTED=0             the schematics in place of the drawn macro -> build/sp/tt_27_1.8/
#   make noise CORNER=ff            CORNER: tt ss ff (the processes of signoff/verlna.limits.toml)
#   make psr VDD=1.7                TEMP, VDD: default the configuration corner's; EXTRACTED: 1 (default) or 0
#   make startup | tran | iip3 | model | op     the other benches, with the same settings
#   make model-check PARAMS=FILE    the model's self-checking Icarus bench on a parameter file
#   make model-sweeps               compression and blocker sweeps of the model at three corners
#   make model-params               model/params/ from the last `signoff run` of the configuration
#   make noise-devices              noise by device and NF over 1.5 to 3.5 GHz, tt and ss_hot (schematic)
#   make layout                     every drawn block's GDS, then the macro's; make layout-NAME for one
#   make macro                      the macro: build/layout/verlna_macro.gds and .lef (and verlna_route.gds)
#   make layout-plot | test | check | venv | clean | distclean
#
# A bench target runs `signoff sim` at the configuration corner of that process (the first in the limits
# file: tt, ss_cold, ff_cold), at TEMP and VDD, into a temporary folder that takes the run folder's place
# only once every row of the bench was measured. A missed row keeps its results and fails the target.
# With EXTRACTED=1 the macro is simulated from its extraction, and Magic redraws each block and the
# macro first when its script is newer than its GDS.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:
.DEFAULT_GOAL := help
MAKEFLAGS += --no-builtin-rules

CONFIG  := signoff/verlna.toml
LIMITS  := signoff/verlna.limits.toml
BENCHES := sp noise psr startup tran iip3 model op
# The drawn blocks, each from its own script layout/NAME.tcl into build/layout/NAME.gds, and the
# macro that places them (layout/verlna_macro.tcl), which every row of CONFIG simulates
DRAWN   := lna_core bias_gm vcas_bias in_pad
MACRO   := verlna_macro
# The macro's own cell (its MIMs, resistors and wiring), which every row of CONFIG simulates; its
# layout key is the one that EXTRACTED=1 needs
ROUTE   := verlna_route
CORE    := $(ROUTE)
MERGED  := lna_core in_pad
GDSS    := $(DRAWN:%=build/layout/%.gds)
MACRO_GDS := build/layout/$(MACRO).gds

# Plain assignments: the command line sets these, a stray TEMP or VDD in the environment does not.
CORNER    = tt
TEMP      =
VDD       =
EXTRACTED = 1
JOBS     ?= $(shell nproc 2>/dev/null || echo 1)

export PDK_ROOT ?= /opt/pdk

# Python: the machine's python3 makes the venv and reads TOML (tomllib); the venv runs tests and posts.
PYTHON3 ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
# The tests run on JOBS workers; worksteal moves waiting tests off a worker held by the Icarus ones
# (10 to 20 s each).
PYTEST  := $(PY) -m pytest -q -n $(JOBS) --dist worksteal -o cache_dir=$(CURDIR)/build/cache/pytest tests/
# Caches stay in the build folder, so nothing needs a HOME.
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR  := $(CURDIR)/build/cache/matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_INPUT := 1

q = '$(subst ','\'',$(1))'

# --- The run point: CORNER, TEMP, VDD and EXTRACTED checked against the configuration -----------------
# meas/runpoint.py prints "ok CORNER_NAME TEMP VDD SUFFIX" or "error MESSAGE"; corners come from the
# limits file only. It runs on the machine's python3, so it works before the venv exists.
ifneq ($(filter $(BENCHES),$(MAKECMDGOALS)),)
  RESOLVED := $(shell $(PYTHON3) meas/runpoint.py $(LIMITS) $(CONFIG) $(CORE) \
                $(call q,$(CORNER)) $(call q,$(TEMP)) $(call q,$(VDD)) $(call q,$(EXTRACTED)) 2>&1)
  ifneq ($(firstword $(RESOLVED)),ok)
    ifeq ($(firstword $(RESOLVED)),error)
      $(error $(wordlist 2,999,$(RESOLVED)))
    else
      $(error cannot read the corners ($(PYTHON3) 3.11 or later is needed for tomllib): $(RESOLVED))
    endif
  endif
  RUN_CORNER := $(word 2,$(RESOLVED))
  RUN_TEMP   := $(word 3,$(RESOLVED))
  RUN_VDD    := $(word 4,$(RESOLVED))
  RUN_SUFFIX := $(word 5,$(RESOLVED))
  POINT      := $(CORNER)_$(RUN_TEMP)_$(RUN_VDD)$(RUN_SUFFIX)
  NETLIST    := $(if $(RUN_SUFFIX),,--schematic)
endif

.PHONY: help venv $(BENCHES) layout layout-plot test check clean distclean model-sweeps model-params \
        noise-devices datasheet-plots macro

help:
	@sed -n '3,14p' Makefile | sed 's/^# \{0,1\}//'

# --- Python venv, made once from requirements.txt --------------------------------------------------------
venv: $(STAMP)

$(STAMP): requirements.txt
	@mkdir -p $(PIP_CACHE_DIR) $(MPLCONFIGDIR)
	echo "venv: $(VENV) from requirements.txt"
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# --- One bench at one point ------------------------------------------------------------------------------
# EXTRACTED=1 draws the blocks and the macro first, each unless its GDS is newer than its sources.
$(BENCHES): $(STAMP) $(if $(RUN_SUFFIX),$(MACRO_GDS))
	@mkdir -p $(MPLCONFIGDIR) build/$@
	dir=build/$@/$(POINT)
	tmp=$$(mktemp -d build/$@/.tmp-$(POINT).XXXXXX)
	trap 'rm -rf "$$tmp" "$$tmp.log"' EXIT
	trap 'exit 130' INT TERM
	cmd=(signoff sim $(CONFIG) $@ --corner $(RUN_CORNER) --at temp=$(RUN_TEMP) --at vdd=$(RUN_VDD) $(NETLIST) -j $(JOBS))
	echo "$@: process $(CORNER) (configuration corner $(RUN_CORNER)), $(RUN_TEMP) C, $(RUN_VDD) V -> $$dir"
	echo "+ $${cmd[*]} --out $$tmp"
	rc=0
	"$${cmd[@]}" --out "$$tmp" 2>&1 | tee "$$tmp.log" || rc=$$?
	table="$$tmp/spec/table.md"
	if [ $$rc -ne 0 ] && { [ $$rc -ne 1 ] || [ ! -s "$$table" ] || grep -q 'not measured' "$$table"; }; then
	  echo "$@: the run failed (signoff exit $$rc); its log ends:" >&2
	  for log in "$$tmp"/spec/$@/*/*.log; do
	    if [ -f "$$log" ]; then echo "--- $${log#$$tmp/}"; tail -n 15 "$$log"; fi >&2
	  done
	  echo "$@: nothing kept; $$dir is as it was" >&2
	  exit $$rc
	fi
	shopt -s nullglob
	tstones=()
	plots=()
	if [ "$@" = sp ]; then
	  tstones=("$$tmp"/spec/sp/*/*.s[0-9]p)
	  plots=("$$tmp"/spec/sp/*/*.png)
	  if [ $${#tstones[@]} -eq 0 ] || [ $${#plots[@]} -eq 0 ]; then
	    echo "sp: the post step wrote no Touchstone file or no PNG in spec/sp/*/ of the run; nothing kept" >&2
	    exit 1
	  fi
	fi
	mv "$$tmp.log" "$$tmp/sim.log"
	rm -rf "$$dir"
	mv "$$tmp" "$$dir"
	echo "$@: results in $$dir (signoff's output in $$dir/sim.log)"
	for f in "$${tstones[@]}" "$${plots[@]}"; do
	  f=$$dir/$${f#$$tmp/}
	  base=$${f##*/}
	  out=build/sp/$${base%.*}_$(CORNER)_$(RUN_TEMP)C_$(RUN_VDD)V$(RUN_SUFFIX).$${base##*.}
	  cp "$$f" "$$out"
	  echo "sp: $$out"
	done
	[ $$rc -eq 0 ] || echo "$@: a row was missed (signoff exit $$rc); the results are kept" >&2
	exit $$rc

# --- The drawn blocks: GDS from Magic, and their plots --------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout: $(addprefix layout-,$(DRAWN))
	@$(MAKE) --no-print-directory layout-$(MACRO)

macro: $(MACRO_GDS)

# Magic returns 0 even when the script stops on an error, so each file is removed first and checked after.
# Beside the GDS of each block in MERGED, its flat extraction with its fingers merged
# (build/layout/NAME.spice), which signoff/verlna.toml's rows simulate (extracted = ...); the other
# blocks and the macro's own cell, verlna_route, run on signoff's extraction. The macro's script
# writes its LEF beside its GDS, and layout/cell_gds.py copies verlna_route's GDS out of it.
layout-%:
	@gds=build/layout/$*.gds
	flat=build/layout/$*.flat.spice
	rm -f $$gds $$flat build/layout/$*.spice
	if [ $* = $(MACRO) ]; then rm -f build/layout/$(ROUTE).gds build/layout/$*.lef; fi
	echo "layout: $$gds from layout/$*.tcl"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	if [ $* = $(MACRO) ] && [ -s $$gds ]; then
	  $(PYTHON_EXE) layout/cell_gds.py $$gds $(ROUTE) build/layout/$(ROUTE).gds
	fi
	for f in $$gds $(if $(filter $*,$(MACRO)),build/layout/$(ROUTE).gds build/layout/$*.lef); do
	  if [ ! -s $$f ]; then echo "layout: Magic wrote no $$f" >&2; exit 1; fi
	done
	[ -n "$(filter $*,$(MERGED))" ] || exit 0
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/$*.extract.log 2>&1
	if [ ! -s $$flat ]; then echo "layout: Magic wrote no $$flat (build/layout/$*.extract.log)" >&2; exit 1; fi
	python3 layout/merge_fingers.py $$flat --cell $* --schematic circuits/$*.sp --out build/layout/$*.spice

# Each block's script draws it from the kit alone, so it is the GDS's only source; the macro's reads
# the blocks' GDS too.
build/layout/%.gds: layout/%.tcl
	@$(MAKE) --no-print-directory layout-$*

$(MACRO_GDS): layout/$(MACRO).tcl $(GDSS)
	@$(MAKE) --no-print-directory layout-$(MACRO)

layout-plot: layout
	@for b in $(DRAWN) $(MACRO); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$b.gds doc/$${b}_layout.png; done

# --- The model: its Icarus benches, sweeps and parameter files -----------------------------------------
include model/Makefile.inc

SWEEP_CORNERS := tt ss_cold ff_hot
RUN_SPEC      := build/signoff/verlna/spec

# Sweeps of the committed parameter files; their plot and record are doc/model_sweeps.png and
# doc/runs/model-sweeps.md.
model-sweeps: $(STAMP)
	@for c in $(SWEEP_CORNERS); do
	  echo "model-sweeps: $$c from model/params/verlna_$$c.svh"
	  $(MAKE) --no-print-directory model-sweeps-run PARAMS=model/params/verlna_$$c.svh OUT=build/model-sweeps/$$c
	done
	$(PY) meas/plot_model_sweeps.py $(addprefix build/model-sweeps/,$(SWEEP_CORNERS)) --out doc/model_sweeps.png

# Each corner's file, as the model bench of the last full run wrote it.
model-params:
	@shopt -s nullglob
	files=($(RUN_SPEC)/model/*/verlna_params.svh)
	if [ $${#files[@]} -eq 0 ]; then echo "model-params: no $(RUN_SPEC)/model/*/verlna_params.svh (run signoff run $(CONFIG) first)" >&2; exit 1; fi
	mkdir -p model/params
	for f in "$${files[@]}"; do
	  corner=$$(basename $$(dirname $$f))
	  sed '1a // copied by make model-params from a signoff run folder; regenerate it, do not edit it' "$$f" \
	    > model/params/verlna_$$corner.svh
	  echo "model-params: model/params/verlna_$$corner.svh"
	done

# --- Noise by device: on the schematic, because the extraction renames the core's transistors ----------
NOISE_CORNERS := tt ss_hot
comma := ,
space := $(subst ,, )

noise-devices: $(STAMP)
	@mkdir -p $(MPLCONFIGDIR)
	config=build/noise-devices.toml
	printf '%s\n' 'include = "$(CONFIG)"' '[[bench]]' 'name = "noisedev"' \
	  'deck = "benches/noise_devices.sp"' 'post = "$(PY) meas/noisedev.py \"$$SIGNOFF_DIR\""' > $$config
	rm -rf build/noise-devices
	signoff sim $$config noisedev --corner $(subst $(space),$(comma),$(strip $(NOISE_CORNERS))) \
	  --schematic -j 1 --out build/noise-devices 2>&1 | tee build/noise-devices.log
	if grep -q 'not measured\|Error' build/noise-devices.log; then echo "noise-devices: the run failed" >&2; exit 1; fi
	echo "noise-devices: results in build/noise-devices/spec/noisedev"

# --- Datasheet plots from the last full run and the runs above --------------------------------------------
datasheet-plots: $(STAMP)
	@mkdir -p $(MPLCONFIGDIR)
	$(PY) meas/plot_datasheet.py rows $(RUN_SPEC)/values.csv --out doc/rows_by_corner.png
	$(PY) meas/plot_datasheet.py nf $(addprefix build/noise-devices/spec/noisedev/,$(NOISE_CORNERS)) \
	  --out doc/nf.png
	cp $(RUN_SPEC)/sp/tt/verlna_sparams.png doc/sparams_tt.png
	$(PY) meas/plot_psr.py $(RUN_SPEC)/psr tt --out doc/psr_tt.png
	$(PY) meas/plot_compression.py $(RUN_SPEC)/model --out doc/compression.png

# --- Tests and everything CI runs ------------------------------------------------------------------------
# The cross-check simulates the drawn macro, so it needs the layout.
test: $(STAMP) layout
	@mkdir -p $(MPLCONFIGDIR)
	$(PYTEST)

# Every step runs; check fails if any did, and closes with each step's time and last line.
check: $(STAMP)
	@mkdir -p build/check
	rm -f build/check/*.log build/check/*.log.end
	steps=()
	fails=0
	minutes() { printf '%d min %02d s' $$(($$1 / 60)) $$(($$1 % 60)); }
	logname() { echo "build/check/$${1//[^A-Za-z0-9._-]/_}.log"; }
	finish() {
	  local name=$$1 log=$$2 rc=$$3 took; took=$$(minutes $$4)
	  local last; last=$$(grep -v '^[[:space:]]*$$' "$$log" | tail -n 1 || true)
	  if [ $$rc -ne 0 ]; then fails=$$((fails + 1)); last="FAILED (exit $$rc): $$last"; fi
	  echo "=== $$name: $$took"
	  steps+=("$$name ($$took): $$last")
	}
	step() {
	  local name=$$1; shift
	  local log; log=$$(logname "$$name")
	  local rc=0 start=$$SECONDS
	  echo "=== $$name: $$*"
	  "$$@" 2>&1 | tee "$$log" || rc=$$?
	  finish "$$name" "$$log" $$rc $$((SECONDS - start))
	}
	show_pending() {
	  if [ ! -f signoff/pending ]; then
	    echo "signoff/pending is missing: the project's open items are not listed"; return 1
	  fi
	  cat signoff/pending
	  echo "open items in signoff/pending: $$(grep -c '^[^#[:space:]]' signoff/pending || true)"
	}
	mkdir -p $(MPLCONFIGDIR)
	step layout $(MAKE) --no-print-directory layout
	step test $(PYTEST)
	shopt -s nullglob
	configs=()
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) configs+=("$$c") ;; esac; done
	if [ $${#configs[@]} -eq 0 ]; then
	  fails=$$((fails + 1)); steps+=("signoff: FAILED: no configuration in signoff/")
	fi
	for c in "$${configs[@]}"; do step "signoff run $$c" signoff run "$$c" -j $(JOBS); done
	step netlists $(PY) meas/netlists.py $(CONFIG) $(RUN_SPEC)
	params=($(RUN_SPEC)/model/*/verlna_params.svh)
	if [ $${#params[@]} -eq 0 ]; then
	  fails=$$((fails + 1)); steps+=("model-check: FAILED: no $(RUN_SPEC)/model/*/verlna_params.svh from the run")
	fi
	# Run the corners' model checks side by side, each into its own log, and report them in order.
	for p in "$${params[@]}"; do
	  name="model-check $$(basename $$(dirname $$p))"
	  log=$$(logname "$$name")
	  ( start=$$SECONDS rc=0
	    $(MAKE) --no-print-directory model-check PARAMS="$$p" > "$$log" 2>&1 || rc=$$?
	    echo "$$rc $$((SECONDS - start))" > "$$log.end" ) &
	done
	wait
	for p in "$${params[@]}"; do
	  name="model-check $$(basename $$(dirname $$p))"
	  log=$$(logname "$$name")
	  echo "=== $$name: $(MAKE) --no-print-directory model-check PARAMS=$$p"
	  cat "$$log"
	  read -r rc took < "$$log.end"
	  finish "$$name" "$$log" "$$rc" "$$took"
	done
	step pending show_pending
	echo "=== check"
	printf '  %s\n' "$${steps[@]}"
	if [ $$fails -ne 0 ]; then echo "check: $$fails step(s) failed in $$(minutes $$SECONDS)"; exit 1; fi
	echo "check: every step passed in $$(minutes $$SECONDS)"

clean:
	rm -rf $(addprefix build/,$(BENCHES)) build/check build/signoff build/layout build/cache/pytest \
	  build/model build/model-sweeps build/noise-devices build/noise-devices.toml build/noise-devices.log

distclean: clean
	rm -rf $(VENV) build/cache
