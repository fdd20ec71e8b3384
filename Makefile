# verlna: benches at one corner, tests, and everything CI runs.
#
#   make sp CORNER=ss TEMP=-40      one bench at one point -> build/sp/ss_-40_1.62/
#   make noise CORNER=ff            CORNER: tt ss ff (the processes of signoff/verlna.limits.toml)
#   make psr VDD=1.7 EXTRACTED=1    TEMP, VDD: default the configuration corner's; EXTRACTED: 0 or 1
#   make test | check | venv | clean | distclean
#
# A bench target runs `signoff sim` at the configuration corner of that process (the first in the limits
# file: tt, ss_cold, ff_cold), at TEMP and VDD, into a temporary folder that takes the run folder's place
# only once every row of the bench was measured. A missed row keeps its results and fails the target.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:
.DEFAULT_GOAL := help
MAKEFLAGS += --no-builtin-rules

CONFIG  := signoff/verlna.toml
LIMITS  := signoff/verlna.limits.toml
BENCHES := sp noise psr startup tran iip3
CORE    := lna_core

# Plain assignments: the command line sets these, a stray TEMP or VDD in the environment does not.
CORNER    = tt
TEMP      =
VDD       =
EXTRACTED = 0
JOBS     ?= $(shell nproc 2>/dev/null || echo 1)

export PDK_ROOT ?= /opt/pdk

# Python: the machine's python3 makes the venv and reads TOML (tomllib); the venv runs tests and posts.
PYTHON3 ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
PYTEST  := $(PY) -m pytest -q -o cache_dir=$(CURDIR)/build/cache/pytest tests/
# Caches stay in the build folder, so nothing needs a HOME.
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR  := $(CURDIR)/build/cache/matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_INPUT := 1

q = '$(subst ','\'',$(1))'

# --- The run point: CORNER, TEMP, VDD and EXTRACTED checked against the configuration -----------------
# Prints "ok CORNER_NAME TEMP VDD SUFFIX" or "error MESSAGE". Corners come from the limits file only.
define RESOLVE_PY
import math, re, sys, tomllib
limits, config, core, corner, temp, vdd, extracted = sys.argv[1:]
def stop(msg):
    print("error " + msg.replace("\n", " "))
    sys.exit(0)
try:
    with open(limits, "rb") as f:
        corners = tomllib.load(f).get("corner", [])
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
except (OSError, tomllib.TOMLDecodeError) as e:
    stop("cannot read the corners: " + str(e))
first = {}
for c in corners:
    first.setdefault(c.get("process"), c)
procs = " ".join(p for p in first if p)
if not procs:
    stop(limits + " lists no [[corner]] with a process")
if corner not in first:
    stop("CORNER=" + corner + " is no process corner of " + limits + "; CORNER takes one of: " + procs)
point = first[corner]
number = re.compile(r"^[+-]?([0-9]+([.][0-9]*)?|[.][0-9]+)([eE][+-]?[0-9]+)?$$")
def value(name, text, default, lo, hi, accepts):
    if text.strip() == "":
        return float(default)
    if not number.match(text.strip()):
        stop(name + "=" + text + " is not a number; " + name + " takes " + accepts)
    v = float(text)
    if not (math.isfinite(v) and lo <= v <= hi):
        stop(name + "=" + text + " is out of range; " + name + " takes " + accepts)
    return v
t = value("TEMP", temp, point["temp"], -55, 150, "degrees C from -55 to 150")
v = value("VDD", vdd, point["vdd"], 1.0, 2.2, "volts from 1.0 to 2.2")
if extracted not in ("0", "1"):
    stop("EXTRACTED=" + extracted + " is not 0 or 1 (0: schematics, 1: the drawn core extracted)")
suffix = ""
if extracted == "1":
    layout = cfg.get("library", {}).get("layout", "")
    for c in cfg.get("cell", []):
        if c.get("name") == core and "layout" in c:
            layout = c["layout"]
    if not layout:
        stop("EXTRACTED=1: the core " + core + " is not drawn yet (" + config + " gives it no layout key), "
             "so it has no extracted netlist; nothing was simulated. Use EXTRACTED=0 for its schematic")
    suffix = "_extracted"
print("ok %s %g %g %s" % (point["name"], t, v, suffix))
endef

ifneq ($(filter $(BENCHES),$(MAKECMDGOALS)),)
  # The script goes by the environment: $(shell) would fold its newlines (GNU make 4.4 exports to it).
  export RESOLVE_PY
  RESOLVED := $(shell $(PYTHON3) -c "$$RESOLVE_PY" $(LIMITS) $(CONFIG) $(CORE) \
                $(call q,$(CORNER)) $(call q,$(TEMP)) $(call q,$(VDD)) $(call q,$(EXTRACTED)) 2>&1)
  ifneq ($(firstword $(RESOLVED)),ok)
    ifeq ($(firstword $(RESOLVED)),error)
      $(error $(wordlist 2,999,$(RESOLVED)))
    else
      $(error cannot read the corners (needs GNU make 4.4 or later, and $(PYTHON3) 3.11 or later for tomllib): $(RESOLVED))
    endif
  endif
  RUN_CORNER := $(word 2,$(RESOLVED))
  RUN_TEMP   := $(word 3,$(RESOLVED))
  RUN_VDD    := $(word 4,$(RESOLVED))
  RUN_SUFFIX := $(word 5,$(RESOLVED))
  POINT      := $(CORNER)_$(RUN_TEMP)_$(RUN_VDD)$(RUN_SUFFIX)
  NETLIST    := $(if $(RUN_SUFFIX),,--schematic)
endif

.PHONY: help venv $(BENCHES) test check clean distclean

help:
	@sed -n '3,6p' Makefile | sed 's/^# \{0,1\}//'

# --- Python venv, made once from requirements.txt --------------------------------------------------------
venv: $(STAMP)

$(STAMP): requirements.txt
	@mkdir -p $(PIP_CACHE_DIR) $(MPLCONFIGDIR)
	echo "venv: $(VENV) from requirements.txt"
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# --- One bench at one point ------------------------------------------------------------------------------
$(BENCHES): $(STAMP)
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

# --- Tests and everything CI runs ------------------------------------------------------------------------
test: $(STAMP)
	@mkdir -p $(MPLCONFIGDIR)
	$(PYTEST)

# Every step runs; check fails if any did, and closes with each step's last line.
check: $(STAMP)
	@mkdir -p build/check
	rm -f build/check/*.log
	steps=()
	fails=0
	step() {
	  local name=$$1; shift
	  local log=build/check/$${name//[^A-Za-z0-9._-]/_}.log rc=0
	  echo "=== $$name: $$*"
	  "$$@" 2>&1 | tee "$$log" || rc=$$?
	  local last; last=$$(grep -v '^[[:space:]]*$$' "$$log" | tail -n 1 || true)
	  if [ $$rc -ne 0 ]; then fails=$$((fails + 1)); last="FAILED (exit $$rc): $$last"; fi
	  steps+=("$$name: $$last")
	}
	show_pending() {
	  if [ ! -f signoff/pending ]; then
	    echo "signoff/pending is missing: the project's open items are not listed"; return 1
	  fi
	  cat signoff/pending
	  echo "open items in signoff/pending: $$(grep -c '^[^#[:space:]]' signoff/pending || true)"
	}
	mkdir -p $(MPLCONFIGDIR)
	step test $(PYTEST)
	shopt -s nullglob
	configs=()
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) configs+=("$$c") ;; esac; done
	if [ $${#configs[@]} -eq 0 ]; then
	  fails=$$((fails + 1)); steps+=("signoff: FAILED: no configuration in signoff/")
	fi
	for c in "$${configs[@]}"; do step "signoff run $$c" signoff run "$$c" -j $(JOBS); done
	step pending show_pending
	echo "=== check"
	printf '  %s\n' "$${steps[@]}"
	if [ $$fails -ne 0 ]; then echo "check: $$fails step(s) failed"; exit 1; fi
	echo "check: every step passed"

clean:
	rm -rf $(addprefix build/,$(BENCHES)) build/check build/signoff build/cache/pytest

distclean: clean
	rm -rf $(VENV) build/cache
