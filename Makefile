# ----------------------------------------------------------------------
# Makefile   set-up, primitive builds, tests and sign-off
# ----------------------------------------------------------------------

PYTHON      ?= python3.11
VENV        := .venv
HDL21_VENV  := .venv-hdl21
BIN         := $(VENV)/bin
# the package of this tree, also in a fault copy, not the one the venv was installed from
QUARP       := $(BIN)/python -m quarp.cli
PRIMS       := build/prims

export PDK_ROOT ?= /opt/pdk

.PHONY: all venv prims prims-mc ci test check-rings render signoff-prims pending report caparray-wiring clean

all: prims

# ======================================================================
# Set-up
# ======================================================================

venv: $(VENV)/.done $(HDL21_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Hdl21 pins its own pydantic, so it lives in a venv of its own
$(HDL21_VENV)/.done:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --upgrade pip
	$(HDL21_VENV)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# ======================================================================
# Primitive library
# ======================================================================

# C_unit of TunePLL's arrays in fF, chosen by the study in doc/cunit.md, and the other units it drew
C_UNIT      := 100
STUDY_UNITS := 50 65 80
STUDY       := $(STUDY_UNITS:%=cvco_cbias_u%) $(STUDY_UNITS:%=cloop_u%)

CELLS := mir mir_hv cvco_cbias mir_cc mir_pmin mir_hvmin pair pair_p pair_rppd ring_ptap ring_ntap route_test \
         pair_min pair_hvpmin cvco_cbias_shielded cloop cap_min cap_fill $(STUDY)

SOURCES = $(wildcard quarp/*.py quarp/*/*.py quarp/*/*/*.py)
prims: $(CELLS:%=$(PRIMS)/%.gds)

$(PRIMS)/mir.gds: $(SOURCES) | venv
	$(QUARP) prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap -o $@

$(PRIMS)/mir_hv.gds: $(SOURCES) | venv
	$(QUARP) prim mirror --ratio 1:1 --w 5.0 --l 5.5 --dummies 2 --device hv --type p --ring ntap -o $@

# TunePLL's arrays: C_vco and C_bias at MIM spacing, C_loop without the dummy edge it does not need
$(PRIMS)/cvco_cbias.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 16 --split 15:1 --centroid --style compact --unit-ff $(C_UNIT) -o $@

$(PRIMS)/cloop.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 7 --split 7:0 --nets cloop --columns 4 --no-edge --unit-ff $(C_UNIT) -o $@

$(PRIMS)/cvco_cbias_shielded.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 16 --split 15:1 --centroid --style shielded --unit-ff $(C_UNIT) -o $@

# compact generator corners: the smallest unit its strips allow, and fillers tied through the edge
$(PRIMS)/cap_min.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 4 --split 3:1 --centroid --style compact --unit-ff 21.4 -o $@

$(PRIMS)/cap_fill.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 7 --split 7:0 --nets cap --style compact --unit-ff 21.4 -o $@

# the same arrays at the study's other units
$(PRIMS)/cvco_cbias_u%.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 16 --split 15:1 --centroid --style compact --unit-ff $* -o $@

$(PRIMS)/cloop_u%.gds: $(SOURCES) | venv
	$(QUARP) prim caparray --units 7 --split 7:0 --nets cloop --columns 4 --no-edge --unit-ff $* -o $@

# generator corners: centroid row with tap bars, smallest devices
$(PRIMS)/mir_cc.gds: $(SOURCES) | venv
	$(QUARP) prim mirror --ratio 2:2 --pattern centroid --device hv --ring none -o $@

$(PRIMS)/mir_pmin.gds: $(SOURCES) | venv
	$(QUARP) prim mirror --ratio 1:3 --type p --w 0.15 --l 0.13 --ring none -o $@

$(PRIMS)/mir_hvmin.gds: $(SOURCES) | venv
	$(QUARP) prim mirror --ratio 3:5 --device hv --w 0.3 --l 0.45 --dummies 1 -o $@

# pairs, rings and the shielded route
$(PRIMS)/pair.gds: $(SOURCES) | venv
	$(QUARP) prim pair --device hv --w 2 --l 1 --fingers 4 --dummies 2 --pattern centroid --rows 2 --ring ptap -o $@

$(PRIMS)/pair_p.gds: $(SOURCES) | venv
	$(QUARP) prim pair --type p --w 2 --l 1 --fingers 4 --dummies 2 --pattern interdigitated --ring ntap -o $@

$(PRIMS)/pair_rppd.gds: $(SOURCES) | venv
	$(QUARP) prim pair --device rppd --w 0.5 --l 10 --fingers 4 --dummies 1 --pattern centroid -o $@

$(PRIMS)/ring_ptap.gds: $(SOURCES) | venv
	$(QUARP) prim ring --type ptap --w 10 --h 10 -o $@

$(PRIMS)/ring_ntap.gds: $(SOURCES) | venv
	$(QUARP) prim ring --type ntap --w 10 --h 10 -o $@

$(PRIMS)/route_test.gds: $(SOURCES) | venv
	$(QUARP) prim route --length 20 --layer Metal3 --shield vss --aggressors -o $@

# pair generator corners: smallest lv nMOS, smallest hv pMOS quad without dummies
$(PRIMS)/pair_min.gds: $(SOURCES) | venv
	$(QUARP) prim pair --w 0.15 --l 0.13 --fingers 1 --dummies 1 --ring ptap -o $@

$(PRIMS)/pair_hvpmin.gds: $(SOURCES) | venv
	$(QUARP) prim pair --device hv --type p --w 0.3 --l 0.4 --fingers 2 --dummies 0 --pattern centroid --rows 2 --ring ntap -o $@

# ======================================================================
# Tests and sign-off
# ======================================================================

test: venv
	$(BIN)/python -m pytest -q

check-rings: prims
	$(BIN)/python -m quarp.checks $(CELLS:%=$(PRIMS)/%.gds)

# pictures of the built primitives, for looking at
render: prims
	@mkdir -p build/render
	@for cell in $(CELLS); do \
	    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(PRIMS)/$$cell.gds \
	        -rd png=build/render/$$cell.png -rd size=1600 -r quarp/layout/render.py || exit 1; \
	    echo "build/render/$$cell.png"; \
	done

signoff-prims: prims
	signoff run signoff/prims.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

ci: venv prims tunepll test check-rings signoff-prims signoff-tunepll pending

clean:
	rm -rf build

# margins of the last sign-off run, for doc/prims.md
report:
	@$(BIN)/python -m quarp.report signoff/prims.limits.toml signoff/prims.toml build/signoff/prims/spec/values.csv \
	    --run "signoff run signoff/prims.toml at commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"

# mismatch of the matched cells, 40 fixed seeds at typ, for doc/prims.md;
# the commit is named before the record is opened, which would dirty the tree
prims-mc: prims
	commit=$$(git describe --always --dirty); \
	{ echo "# generated by make prims-mc at commit $$commit: signoff sim, 40 samples at typ"; \
	  signoff sim signoff/prims.toml mirror --corner typ --samples 40 --at iref=100n,100p | grep mismatch; \
	  signoff sim signoff/prims.toml caparray --corner typ --samples 40 | grep mismatch; \
	  signoff sim signoff/prims.toml pair --corner typ --samples 40 | grep mismatch; } > build/prims_mismatch.txt
	mv build/prims_mismatch.txt tests/cases/prims_mismatch.txt

# Magic's wiring on the compact arrays of the last sign-off run, for the tests and doc/cunit.md
caparray-wiring:
	commit=$$(git describe --always --dirty); \
	{ echo "# generated by make caparray-wiring at commit $$commit from build/signoff/prims/netlists"; \
	  $(BIN)/python -m quarp.prims.caparray build/signoff/prims/netlists/cvco_cbias.spice \
	      $(STUDY_UNITS:%=build/signoff/prims/netlists/cvco_cbias_u%.spice); } > build/caparray_extracted.txt
	mv build/caparray_extracted.txt tests/cases/caparray_compact_extracted.txt

# ======================================================================
# C_unit study
# ======================================================================

.PHONY: cunit

# off current and V_bias capacitance into tests/cases/cunit_*.txt, then the study's tables;
# the commit is named before the results are written, which would dirty the tree
cunit: venv
	$(BIN)/python -m quarp.analysis.cunit --run --commit $$(git describe --always --dirty)

# ======================================================================
# TunePLL
# ======================================================================

.PHONY: tunepll signoff-tunepll tunepll-corners tunepll-record tunepll-record-pump tunepll-mc tunepll-lock

# the lock bench's figures that its records keep, with its edge lines and CPU time
LOCK_FIGURES := vco_cycles|ref_cycles|lock_cycles|phase_offset_pct|ftune_hz|fc_step_hz|fc_ratio|idd_ua|ripple_pct|vctrl_mean|itune_pa|ac_vdd|ac_itune_err_pct|fc_ratio_ac

TUNEPLL := build/tunepll

tunepll: prims $(TUNEPLL)/tunepll.spice

$(TUNEPLL)/tunepll.spice: $(SOURCES) | venv
	$(QUARP) block tunepll --fref 20kHz --X 1 --Y 2 --cratio 15 --unit-ff $(C_UNIT) -o $(TUNEPLL)

signoff-tunepll: tunepll
	signoff run signoff/tunepll.toml

# the closed loop's lock bench by hand, at the points given (5 min to 7 min of CPU a run at typ):
# make tunepll-lock LOCK_CORNERS=typ LOCK_TEMPS=27 LOCK_FREFS=2e3,50e3
LOCK_CORNERS ?= typ
LOCK_TEMPS   ?= 27
LOCK_FREFS   ?= 2e3,50e3
tunepll-lock: tunepll
	signoff sim signoff/tunepll_loop.toml lock --schematic --corner $(LOCK_CORNERS) --at temp=$(LOCK_TEMPS) \
	    --at fref=$(LOCK_FREFS) --samples 0 > build/tunepll_lock.txt; status=$$?; cat build/tunepll_lock.txt; exit $$status

# the charge that the lock bench's qleak takes from vctrl each cycle in the phase offset's record:
# 4.3 % of Q_1 = I_tune/16 T_ref at typ, 27 degC, 50 kHz, near the row's 6.3 %
QLEAK := 1.5e-16

# the open-loop benches at typ, 27 degC and 50 kHz, for the hand comparisons of the tests;
# the commit is named before the record is opened, which would dirty the tree
tunepll-record: tunepll
	commit=$$(git describe --always --dirty); \
	{ echo "# generated by make tunepll-record at commit $$commit: signoff sim at typ, 27 degC, fref = 50 kHz"; \
	  for bench in comparator vco filter openloop pump; do \
	      signoff sim signoff/tunepll.toml $$bench --schematic --corner typ --at temp=27 --at fref=50e3 --samples 0 | grep "^$$bench " || exit 1; \
	  done; } > build/tunepll_typ.txt; \
	signoff sim signoff/tunepll_loop.toml lock --schematic --corner typ --at temp=27 --at fref=2e3,50e3 --samples 0 \
	    > build/tunepll_lock_record.out || true; \
	for khz in 2 50; do \
	    log=build/signoff/tunepll_loop.sim.lock/spec/lock/typ_fref_$${khz}000.0_temp_27.0/run.log; \
	    grep -q "^lock_cycles = " $$log || exit 1; \
	    { echo "# generated by make tunepll-record at commit $$commit: benches/lock.sp through signoff sim, typ, 27 degC, fref = $$khz kHz"; \
	      grep -E "^(edge |($(LOCK_FIGURES)) = |Transient analysis time)" $$log; } > build/lock_typ_$${khz}k.txt; \
	done; \
	signoff sim signoff/tunepll_loop.toml lock --schematic --corner typ --at temp=27 --at fref=50e3 --at qleak=$(QLEAK) \
	    --samples 0 > build/tunepll_lock_qleak.out || true; \
	log=build/signoff/tunepll_loop.sim.lock/spec/lock/typ_fref_50000.0_qleak_$(QLEAK)_temp_27.0/run.log; \
	grep -q "^lock_cycles = " $$log || exit 1; \
	{ echo "# generated by make tunepll-record at commit $$commit: benches/lock.sp through signoff sim, typ, 27 degC, fref = 50 kHz, qleak = $(QLEAK) C"; \
	  grep -E "^(edge |($(LOCK_FIGURES)) = |Transient analysis time)" $$log; } > build/lock_typ_50k_qleak.txt
	mv build/tunepll_typ.txt build/lock_typ_2k.txt build/lock_typ_50k.txt build/lock_typ_50k_qleak.txt tests/cases/

# the pump bench at typ, 27 degC and 50 kHz with every figure it prints, for the test of K_I:
# signoff sim's own line, which make tunepll-record keeps, shows only the first of them
tunepll-record-pump: tunepll
	commit=$$(git describe --always --dirty); \
	signoff sim signoff/tunepll.toml pump --schematic --corner typ --at temp=27 --at fref=50e3 --samples 0 \
	    > build/tunepll_pump_record.out || true; \
	log=build/signoff/tunepll.sim.pump/spec/pump/typ_fref_50000.0_temp_27.0/run.log; \
	grep -q "^ki_step = " $$log || exit 1; \
	{ echo "# generated by make tunepll-record-pump at commit $$commit: benches/pump.sp through signoff sim, typ, 27 degC, fref = 50 kHz"; \
	  grep -E "^[a-z_]+ = " $$log; } > build/pump_typ_50k.txt
	mv build/pump_typ_50k.txt tests/cases/

# every bench at every corner, temperature and reference, for the tables of doc/tunepll.md;
# signoff sim ends with 1 where a row misses, which the tables show, so only its output counts
CORNERS := typ,slow,fast,sf,fs
tunepll-corners: tunepll
	for bench in comparator vco filter openloop; do \
	    signoff sim signoff/tunepll.toml $$bench --schematic --corner $(CORNERS) --at temp=-40,27,85 --at fref=2e3,10e3,50e3 --samples 0 \
	        > build/tunepll_$$bench.txt || true; \
	done
	signoff sim signoff/tunepll.toml vtoi --schematic --corner $(CORNERS) --at temp=-40,27,85 > build/tunepll_vtoi.txt || true; \
	for bench in comparator vco filter openloop vtoi; do grep -q "^$$bench " build/tunepll_$$bench.txt || exit 1; done

# 40 fixed-seed mismatch samples of the openloop and comparator benches at typ, 27 degC and
# 10 kHz, recorded for the tests and drawn for doc/tunepll.md; signoff sim ends with 1 where a
# row misses, so the record's reader judges the samples; the commit is named before the
# records are opened, which would dirty the tree
MC_openloop   := fc_ratio_step,fc_ratio_ac,fvco_hz,fc_step_hz,fc_ac_hz,delay_pct,vc_share_pct,vbias_share_pct,itune_pa
MC_comparator := vthvco_mv,n_t,itune_pa
tunepll-mc: tunepll
	commit=$$(git describe --always --dirty); \
	for bench in openloop comparator; do \
	    case $$bench in openloop) figures=$(MC_openloop);; *) figures=$(MC_comparator);; esac; \
	    signoff sim signoff/tunepll.toml $$bench --schematic --corner typ --at temp=27 --at fref=10e3 --samples 40 \
	        > build/tunepll_mc_$$bench.out || true; \
	    $(BIN)/python -m quarp.tunepll.montecarlo record build/signoff/tunepll.sim.$$bench/spec/$$bench \
	        build/tunepll_mc_$$bench.out --figures $$figures -o build/tunepll_mc_$$bench.txt \
	        --header "generated by make tunepll-mc at commit $$commit: signoff sim $$bench, 40 samples at typ, 27 degC, fref = 10 kHz" \
	        || exit 1; \
	done; \
	mv build/tunepll_mc_openloop.txt build/tunepll_mc_comparator.txt tests/cases/
	$(BIN)/python -m quarp.tunepll.montecarlo histogram tests/cases/tunepll_mc_openloop.txt --figure fc_ratio_step \
	    --band 1.5488:2.3232 --title "f_c/f_vco open loop, f_c by the step, typ, 27 degC, 10 kHz, row 2's band dotted" \
	    -o doc/tunepll_mc.png
