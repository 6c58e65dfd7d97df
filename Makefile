# diatank: the user's verbs. Plain GNU make; every figure comes from `signoff sim` (ngspice on the
# sg13_lv transistors) and is printed with its source. `make test` is what CI runs.
#
#   make                        netlist the cells, run the whole VCO at typical, print its figures
#   make cells                  xschem netlists of cells/*.sch into build/cells/
#   make test                   cells, Python tests, then `signoff run` on each configuration
#   make startup CORNER=ss TEMP=125 VDD=1.08    run bench (start-up: t_start_ns) at one point
#   make tune BAND=0..7         tune bench, all 16 points as settled transients (bands A..B, or one
#                               band N): the reference that CI's economy (2 + 1 transients and 16
#                               small-signal resonances) is compared with, once at tt 25 C and at
#                               ss 125 C 1.08 V, error under a quarter of the smallest overlap
#   make pn                     phase-noise estimate at 1 MHz offset
#   make spur DIST=45           neighbour spur at DIST um spacing (default 45, the binding row's)
#   make spur-floor DIST=45     the undriven record's floor at f0 +- 20 MHz (not in CI)
#   make settle                 10 us from EN at ss 125 C 1.08 V and ff 125 C 1.32 V: swing and
#                               frequency each us (FC-2, FC-6..8; about 40 min each, not in CI)
#   make am-pm                  DR-4: the pn bench, then df/dA from a 1 MHz tone on VSET at the pn
#                               bench's band and VTUNE, beside its df_da_mhz_per_v (not in CI)
#   make crossings              corner work item 6: the run bench at ss -25 C typical passives, ff
#                               125 C 1.08 V, ss with bcs and ff with wcs passives (not in CI)
#   make pm-check               design review DR-3: the fast phase's margin by injection against pm
#   make pm-cross               design review DR-2: pm at ff, -25 C, 1.32 V with wcs passives
#   make tail-max               design review DR-8: tail current at the ota's lowest output, ss 125 C
#   make en-off                 the whole VCO's supply current with EN low (budget under 1 uA), ff 125 C
#   make core-width             design review DR-6: q_loaded with the core's pair at 0.7, 1 and 1.3 x width
#   make layout                 the drawn blocks (core, band, tail): layout/BLOCK.tcl in Magic, then
#                               layout/markers.py, into build/layout/BLOCK.gds
#   make rules                  the project's own check of LU.b and wide-metal spacing on those GDS
#   make extract                extracts each drawn block (signoff extract) and prints its own
#                               bench's figure at tt from the extracted netlist, beside the schematic's
#   make plots                  doc/layout_BLOCK.png from the drawn GDS (committed, made here)
#   make model                  the behavioural model's tuning curves (8 bands over VTUNE, -25,
#                               25 and 125 C) from its parameters' block simulations, source "model"
#   make logic                  the band search's Icarus benches around the model (logic bench)
#   make flow                   the band search through the stock OpenROAD flow (flow/run.sh)
#   make datasheet-plots RUN="CI run of ..."   doc/datasheet_*.png from that run's build/signoff
#   make clean                  remove build/
#
# CORNER is tt (default), ss or ff; TEMP and VDD default to the corner's own.

SHELL := /bin/sh
.DELETE_ON_ERROR:
.SUFFIXES:

export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/diatank.toml

# ---- arguments: a bad one stops here with one line, before anything runs (make exits 2) --------
num := v ~ /^-?([0-9]+([.][0-9]+)?|[.][0-9]+)$$/
ok.CORNER = v == "tt" || v == "ss" || v == "ff"
ok.TEMP = $(num) && v + 0 >= -25 && v + 0 <= 125
ok.VDD = $(num) && v + 0 >= 1.08 && v + 0 <= 1.32
ok.BAND = v ~ /^[0-7]([.][.][0-7])?$$/ && substr(v, 1, 1) <= substr(v, length(v), 1)
ok.DIST = $(num) && v + 0 > 0
why.CORNER := CORNER is one of tt ss ff
why.TEMP := TEMP is a number of degrees C from -25 to 125
why.VDD := VDD is a number of volts from 1.08 to 1.32
why.BAND := BAND is a band code 0 to 7 or a range A..B with 0 <= A <= B <= 7
why.DIST := DIST is a positive spacing in um such as 45 or 95
quote = '$(subst ','\'',$1)'
$(foreach V,CORNER TEMP VDD BAND DIST,$(if $(filter command environment% override,$(origin $V)),\
  $(if $(shell awk -v v=$(call quote,$($V)) 'BEGIN { if ($(ok.$V)) print "ok" }'),,\
    $(error $V=$($V) is not allowed: $(why.$V)))))

# The locked corners' own temperature and supply (signoff/diatank.limits.toml), so that a verb
# runs one point and not the rows' temperature sweeps.
temp.tt := 25
temp.ss := -25
temp.ff := 125
vdd.tt := 1.20
vdd.ss := 1.08
vdd.ff := 1.32
CORNER ?= tt
TEMP ?= $(temp.$(CORNER))
VDD ?= $(vdd.$(CORNER))
BAND ?= 0..7
DIST ?= 45
BANDS = $(if $(findstring ..,$(BAND)),$(BAND),$(BAND)..$(BAND))
unexport CORNER TEMP VDD BAND DIST

# ---- cells: the six leaves (and any other schematic in cells/) -----------------------------------
CELLS := $(sort core band tail pkdet ota buffer $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all cells layout views rules plots test startup tune pn spur spur-floor settle am-pm am-pm-tone crossings pm-check pm-cross tail-max en-off core-width extract model logic flow datasheet-plots clean

all: views
	$(call sim,run)

cells: $(NETLISTS)

# xschem can exit 0 and write nothing, or an empty subckt from a broken file: the netlist must
# open `.subckt NAME` with its ports, hold at least one device, and close with `.ends`.
.SECONDEXPANSION:
$(NETLISTS): build/cells/%.spice: $$(wildcard cells/$$*.sch)
	@[ -f cells/$*.sch ] || { echo "make cells: cells/$*.sch is missing: the leaf $* has no schematic yet" >&2; exit 1; }
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells cells/$*.sch
	@[ -s $@ ] && awk -v cell=$* '/^[*]/ || NF == 0 { next } \
	  !head { head = 1; ok = tolower($$1) == ".subckt" && $$2 == cell && NF > 2; next } \
	  tolower($$1) == ".ends" { ends = 1; exit } /^[A-Za-z]/ { parts++ } \
	  END { exit !(ok && ends && parts) }' $@ || { rm -f $@; \
	  echo "make cells: xschem wrote no netlist of $* (build/cells/$*.spice is missing, empty, or lacks .subckt $*, a device or .ends)" >&2; exit 1; }

# ---- layout: the drawn blocks, each by one Magic Tcl script (layout/BLOCK.tcl) -----------------------
# Magic writes build/layout/BLOCK.gds; layout/markers.py adds the resistor markers Magic leaves out.
# Each block's own configuration signoff/BLOCK.toml judges it (drc, lvs, its row, extracted).
DRAWN := core band tail
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# a block's own bench: the one [[bench]] of signoff/BLOCK.toml
bench.core := core_cap
bench.band := band_q
bench.tail := tail_i

layout: $(DRAWN_GDS)

$(DRAWN_GDS): build/layout/%.gds: layout/%.tcl layout/markers.py
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || \
	  { cat build/layout/$*.log; echo "make layout: Magic failed on layout/$*.tcl" >&2; exit 1; }
	@! grep -Eiq '^(error|.*: error)|invalid command|no such variable|can.t read' build/layout/$*.log || \
	  { grep -Ei 'error|invalid command|no such variable|can.t read' build/layout/$*.log; \
	    echo "make layout: layout/$*.tcl stopped on a Tcl error (build/layout/$*.log)" >&2; rm -f $@; exit 1; }
	@[ -s $@ ] || { echo "make layout: layout/$*.tcl wrote no $@ (build/layout/$*.log)" >&2; exit 1; }
	python3 layout/markers.py $@ $@

# Magic's extraction of each drawn block (signoff extract), device-reduced for the whole VCO's
# benches (layout/reduce.py: fingers and resistor segments merged, wiring capacitance kept);
# signoff/diatank.toml names these as the drawn cells' extracted netlists
REDUCED := $(DRAWN:%=build/extracted/%.reduced.spice)
$(REDUCED): build/extracted/%.reduced.spice: build/layout/%.gds build/cells/%.spice signoff/%.toml layout/reduce.py
	@mkdir -p build/extracted
	@signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || \
	  { cat build/layout/$*.extract.log; echo "make: signoff extract of $* failed" >&2; exit 1; }
	python3 layout/reduce.py build/extracted/$*.spice $@

# what every bench of the whole VCO reads: the leaves' schematics and the drawn blocks' extractions
views: cells $(REDUCED)

rules: layout
	python3 layout/rules.py $(DRAWN_GDS)

plots: layout
	@for b in $(DRAWN); do python3 layout/plot.py build/layout/$$b.gds doc/layout_$$b.png 560 || exit 1; done

# each block's own bench at tt, from its extracted netlist (signoff extract writes
# build/extracted/BLOCK.spice) and from its schematic, each figure with its source
extract: cells layout
	@rc=0; $(foreach b,$(DRAWN),\
	  signoff extract signoff/$(b).toml $(b) > build/layout/$(b).extract.log 2>&1 || { cat build/layout/$(b).extract.log; rc=1; }; \
	  for src in extracted schematic; do flag=; [ $$src = schematic ] && flag=--schematic; \
	    signoff sim signoff/$(b).toml $(bench.$(b)) --corner tt $$flag > build/layout/$(b).$$src.log 2>&1 || rc=1; \
	    n=$$(grep -c '^$(bench.$(b)) ' build/layout/$(b).$$src.log); [ "$$n" -gt 0 ] || { cat build/layout/$(b).$$src.log; rc=1; }; \
	    sed -n "s/^$(bench.$(b)) \([^:]*\): \(.*\)/$(b): \2  (source: $$src, bench $(bench.$(b)), corner \1)/p" build/layout/$(b).$$src.log; \
	  done;) exit $$rc

# ---- test: what CI runs ----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: views
	python3 -m pytest -q tests
	@echo "== the project's own layout rules (LU.b, wide-metal spacing) on the drawn blocks"
	python3 layout/rules.py $(DRAWN_GDS)
	@echo "== open items (signoff/pending)"; if [ -f signoff/pending ]; then cat signoff/pending; \
	  else echo "(no signoff/pending: nothing is listed as open)"; fi
	@mkdir -p build/make; [ -n "$(CONFIGS)" ] || { echo "make test: no configuration signoff/*.toml" >&2; exit 1; }; \
	bad=0; : > build/make/verdicts; \
	for config in $(CONFIGS); do \
	  log=build/make/signoff-$$(basename $$config .toml).log; echo "== signoff run $$config"; \
	  { signoff run $$config 2>&1; echo $$? > $$log.rc; } | tee $$log; rc=$$(cat $$log.rc); last=$$(tail -n 1 $$log); \
	  echo "$$config: $$last (exit $$rc)" >> build/make/verdicts; \
	  if [ "$$rc" != 0 ] || ! printf '%s\n' "$$last" | grep -Eq '^SIGNOFF (PASS|OPEN) '; then bad=1; fi; \
	done; \
	echo "== what the whole VCO's benches cost (microseconds of transient against the architecture's budget)"; \
	python3 -m diatank.cost build/signoff/diatank/spec || bad=1; \
	echo "== verdicts (PASS and OPEN pass; anything else fails)"; cat build/make/verdicts; exit $$bad

# ---- one bench at one point -------------------------------------------------------------------------
startup: views
	$(call sim,run)

# the tune bench reads its bands from DIATANK_BANDS=A..B; DIATANK_TUNE=all runs every point as a
# settled transient (CI runs the economy)
tune: export DIATANK_BANDS = $(BANDS)
tune: export DIATANK_TUNE = all
tune: views
	$(call sim,tune)

pn: views
	$(call sim,pn)

spur: views
	$(call sim,spur,--at dist_um=$(DIST))

spur-floor: views
	$(call sim,spur_floor,--at dist_um=$(DIST))

# DR-4: the pn bench, then the tone run at the pn bench's band and VTUNE (for 2.44 GHz), so that
# the two df/dA figures are at one point
am-pm: views
	$(call sim,pn)
	@band=$$(sed -n 's/^band_code = \([0-7]\) .*/\1/p' build/make/pn.log); \
	vt=$$(sed -n 's/^vtune_v = \([0-9.]*\) .*/\1/p' build/make/pn.log); \
	[ -n "$$band" ] && [ -n "$$vt" ] || { echo "make am-pm: the pn run printed no band_code or vtune_v" >&2; exit 1; }; \
	DIATANK_AM_PM_POINT="$$band $$vt" $(MAKE) --no-print-directory am-pm-tone CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD)

am-pm-tone: views
	$(call sim,am_pm)

# FC-2, FC-6..8: 10 us at the two hot corners, both at once (two ngspice runs)
settle: views
	@mkdir -p build/make; rc=0; \
	for p in "ss 125 1.08" "ff 125 1.32"; do set -- $$p; \
	  { signoff sim $(CONFIG) settle --corner $$1 --samples 0 --at temp=$$2 --at vdd=$$3 \
	    --out build/signoff/settle_$$1 > build/make/settle_$$1.log 2>&1; echo $$? > build/make/settle_$$1.rc; } & \
	done; wait; layout=$$(grep -c '^[[:space:]]*layout[[:space:]]*=' $(CONFIG) || :); \
	for c in ss ff; do cat build/make/settle_$$c.log; \
	  awk -v bench=settle -v layout=$$layout "$$FIGURES" build/make/settle_$$c.log || rc=1; \
	  [ "$$(cat build/make/settle_$$c.rc)" = 0 ] || rc=1; done; exit $$rc

# Item 6 of the corner work: the run bench (the shortest bench that runs every block) once at
# each crossing of devices, supply and passives that the specification's corners leave out, all
# four at once. A configuration written here, in build/, adds the four corners to the project's.
CROSS_CONFIG := build/make/crossings.toml
CROSSINGS := x_ss_typ:-25:1.08 x_ff_lowv:125:1.08 x_ss_bcs:-25:1.08 x_ff_wcs:125:1.32
crossings: views
	@mkdir -p build/make; printf '%s\n' '# written by make crossings (corner work, item 6); not committed' \
	  'include = "signoff/diatank.toml"' \
	  '[[corner]]' 'name = "x_ss_typ"' 'process = "ss"' 'vdd = 1.08' 'temp = -25' \
	  '[[corner]]' 'name = "x_ff_lowv"' 'process = "ff"' 'vdd = 1.08' 'temp = 125' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "x_ss_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = -25' 'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' \
	  '[[corner]]' 'name = "x_ff_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = 125' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' \
	  > $(CROSS_CONFIG)
	@rc=0; for p in $(CROSSINGS); do c=$${p%%:*}; r=$${p#*:}; t=$${r%%:*}; v=$${r#*:}; \
	  { signoff sim $(CROSS_CONFIG) run --corner $$c --samples 0 --at temp=$$t --at vdd=$$v \
	    --out build/signoff/cross_$$c > build/make/cross_$$c.log 2>&1; echo $$? > build/make/cross_$$c.rc; } & \
	done; wait; layout=$$(grep -c '^[[:space:]]*layout[[:space:]]*=' $(CONFIG) || :); \
	for p in $(CROSSINGS); do c=$${p%%:*}; cat build/make/cross_$$c.log; \
	  awk -v bench=run -v layout=$$layout "$$FIGURES" build/make/cross_$$c.log || rc=1; \
	  [ "$$(cat build/make/cross_$$c.rc)" = 0 ] || rc=1; done; exit $$rc

# design review runs that no row reads (signoff run leaves them out)
pm-check: views
	$(call sim,pm_check)

tail-max: CORNER = ss
tail-max: TEMP = 125
tail-max: VDD = 1.08
tail-max: views
	$(call sim,tail_max)

# the EN-low supply current (architecture, Ports: under 1 uA) at leakage's worst point
en-off: CORNER = ff
en-off: TEMP = 125
en-off: VDD = 1.32
en-off: views
	$(call sim,en_off)

# DR-2's crossing point is no corner of the specification: ff devices at -25 C and 1.32 V with
# wcs passives. A configuration written here, in build/, adds that corner to the project's.
pm-cross: CORNER = ff_wcs
pm-cross: TEMP = -25
pm-cross: VDD = 1.32
pm-cross: CONFIG = build/make/pm_cross.toml
pm-cross: views
	@mkdir -p build/make; printf '%s\n' '# written by make pm-cross (design review DR-2); not committed' \
	  'include = "signoff/diatank.toml"' '[[corner]]' 'name = "ff_wcs"' \
	  'process = "ff"' 'vdd = 1.32' 'temp = -25' 'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' > $(CONFIG)
	$(call sim,pm)

# DR-6: the pn bench at tt, 25 C on copies of the leaves whose cross-coupled pair (XM1, XM2 in
# core) is 0.7, 1 and 1.3 times as wide; q_loaded must move by under 5%. Copies in build/. On the
# schematics (--schematic), since a width is changed there and not in the drawn core.
core-width: cells
	@mkdir -p build/make; rm -f build/make/core-width.*; for s in 0.7 1 1.3; do \
	  d=build/cells_w$$s; rm -rf $$d; mkdir -p $$d; cp build/cells/*.spice $$d/; \
	  awk -v s=$$s '/^XM[12] / { for (i = 1; i <= NF; i++) if ($$i ~ /^w=[0-9.]+u$$/) { w = substr($$i, 3) + 0; $$i = sprintf("w=%gu", w * s) } } { print }' \
	    build/cells/core.spice > $$d/core.spice; \
	  { signoff sim $(CONFIG) pn -D cells_dir=$$d --schematic --corner tt --samples 0 --at temp=25 --at vdd=1.20 \
	    --out build/signoff/core_w$$s > build/make/core-width.$$s.log 2>&1; echo $$? > build/make/core-width.$$s.rc; } & \
	done; wait; \
	for s in 0.7 1 1.3; do grep XM1 build/cells_w$$s/core.spice; \
	  q=$$(sed -n 's/^pn tt.*q_loaded=\([-0-9.e+]*\).*/\1/p' build/make/core-width.$$s.log); \
	  [ -n "$$q" ] || { echo "make core-width: the pn run at $$s x width printed no q_loaded (see build/make/core-width.$$s.log)" >&2; exit 1; }; \
	  echo "q_loaded_w$$s = $$q  (source: schematic, bench pn, corner tt temp=25 vdd=1.2, core pair $$s x width)"; echo "$$s $$q" >> build/make/core-width.q; done; \
	awk '$$1 == 1 { n = $$2 } { q[$$1] = $$2 } END { m = 0; for (s in q) { d = 100 * (q[s] / n - 1); if (d < 0) d = -d; if (d > m) m = d } \
	  printf "q_loaded_change_pct = %.3g  (largest change against 1 x width; DR-6 asks for under 5)\n", m; exit !(m < 5) }' build/make/core-width.q

# the behavioural model's tuning curves (bench model_curves: block simulations at -25, 25 and
# 125 C, then the compiled model), each line with its source "model"
model: views
	$(call sim,model_curves)
	@grep -rh '^curve (source: model)' build/signoff/diatank/spec/model_curves/ || \
	  { echo "make model: the model printed no curve" >&2; exit 1; }

# the band search's Icarus benches around the model's band map (the logic bench at tt)
logic: views
	$(call sim,logic)

# the band search through the stock OpenROAD flow, in build/flow (flow/run.sh prints the slack at
# both corners and the violations)
flow:
	flow/run.sh

# the datasheet's curves from a whole run's folders (`make test` or CI): RUN names that run
datasheet-plots:
	@[ -n "$(RUN)" ] || { echo 'make datasheet-plots: RUN="..." must name the run whose build/signoff it reads' >&2; exit 2; }
	python3 doc/plots.py "$(RUN)" build/signoff/diatank/spec

clean:
	rm -rf build

# $(call sim,BENCH,MORE): signoff's own lines for one bench at one point, then each figure as
# `name = value  (source: ..., bench B, corner C ...)`. Fails if signoff fails or prints no figure.
# --samples 0 and --at temp, vdd keep it to that one run: no mismatch samples, no temperature sweep.
sim = @mkdir -p build/make; \
	set -- signoff sim $(CONFIG) $1 --corner $(CORNER) --samples 0 --at temp=$(TEMP) --at vdd=$(VDD) $2; \
	echo "$$*"; { "$$@" 2>&1; echo $$? > build/make/$1.rc; } | tee build/make/$1.log; rc=$$(cat build/make/$1.rc); \
	layout=$$(grep -c '^[[:space:]]*layout[[:space:]]*=' $(CONFIG) || :); \
	awk -v bench=$1 -v layout=$$layout "$$FIGURES" build/make/$1.log || [ $$rc != 0 ] || rc=1; exit $$rc

# signoff sim prints "BENCH CORNER [temp=.. vdd=..]: name=value, ..." for each run, then a line
# "Not a sign-off. Schematic of CELLS; ..." (or "Configured netlists" once every block is drawn:
# then, with `layout` keys in the configuration, the blocks are extracted layout).
define FIGURES
index($$0, bench " ") == 1 && index($$0, ": ") {
	where = substr($$0, length(bench) + 2, index($$0, ": ") - length(bench) - 2)
	n = split(substr($$0, index($$0, ": ") + 2), pair, ", ")
	for (i = 1; i <= n; i++)
		if (split(pair[i], nv, "=") != 2 || nv[1] !~ /^[A-Za-z_][A-Za-z0-9_]*$$/) { broken = 1; next }
	for (i = 1; i <= n; i++) { split(pair[i], nv, "="); figure[++figures] = nv[1] " = " nv[2]; at[figures] = where }
}
/^Not a sign-off\. Schematic of / {
	source = "schematic"
	if (layout > 0) { source = $$0; sub(/^Not a sign-off\. Schematic of /, "", source); sub(/; runs in .*/, "", source)
		source = "schematic of " source "; extracted layout of the rest" }
}
/^Not a sign-off\. Configured netlists/ { source = layout > 0 ? "extracted layout" : "configured netlists" }
/^Not a sign-off\. Extracted netlists/ { source = "extracted layout" }
END {
	if (broken || !figures || source == "") { print "make: no figures: the run failed or printed none (see above)" > "/dev/stderr"; exit 1 }
	for (i = 1; i <= figures; i++) print figure[i] "  (source: " source ", bench " bench ", corner " at[i] ")"
}
endef
export FIGURES
