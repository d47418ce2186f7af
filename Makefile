# thasense build and verification

CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/thasense.toml
PYTHON ?= python3

# make sim CORNER=ss VDD=1.62 TEMP=0: the process names the corner, VDD and TEMP override it
CORNER ?= tt
corner_name_tt := tt
corner_name_ss := slow_cold
corner_name_ff := fast_hot
CORNER_NAME = $(or $(corner_name_$(CORNER)),$(error CORNER must be tt, ss or ff))
AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

TRANSISTOR_BENCHES := function offset cmrr linearity bandwidth power stability startup \
	ripple noise orl transconductors sum_mirror out_stage chop_in_ron chop_drv fb_div chop_ctrl_tran \
	orl_stop orl_cm orl_noreset inner_loop stack
JOBS ?= $(shell nproc)
SAMPLES ?= 0
SIM_OUT := build/sim

.PHONY: all netlist sim crossings trim test unit signoff layout lvs pex model datasheet clean

all: netlist

netlist:
	$(MAKE) -C rtl netlist

# make sim: every transistor bench at one corner, nominal devices (SAMPLES=10 adds
# mismatch), one line per bench as it ends; a bench run that gives no figure fails
sim: netlist
	@mkdir -p $(SIM_OUT)
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(addprefix sim-,$(TRANSISTOR_BENCHES))

sim-%:
	@mkdir -p $(SIM_OUT); signoff sim $(CONFIG) $* --corner $(CORNER_NAME) $(AT) --samples $(SAMPLES) -j 1 \
		--out $(SIM_OUT)/$* > $(SIM_OUT)/$*.log 2>&1; \
	log=$(SIM_OUT)/$*.log; \
	if ! grep -q '^$* .*=' $$log || grep -q '^$* [^=]*$$' $$log || grep -q 'not measured' $$log; then \
		echo "$*: FAILED, a run gave no figure ($$log)"; exit 1; \
	fi; \
	echo "$*: $$(grep -c '^row .*, met' $$log) rows met, $$(grep -c '^row .*, missed' $$log) missed" \
		"$$(grep '^row .*, missed' $$log | sed 's/^row \([^,]*\),.*/\1/' | tr '\n' ' ')($$log)"

# make crossings: each block's shortest bench at the crossings of process, supply,
# temperature and passives (tb/crossings.toml), nominal devices, outside CI. One line
# per bench and crossing, in order, once all have run; a run with no figure fails.
CROSS_CONFIG := tb/crossings.toml
CROSSINGS ?= ss_cold_rc_low ff_hot_1v62_rc_high sf_cold_1v62 sf_cold_1v98 sf_hot_1v62 sf_hot_1v98 \
	fs_cold_1v62 fs_cold_1v98 fs_hot_1v62 fs_hot_1v98
CROSS_BENCHES ?= transconductors stack sum_mirror out_stage fb_div chop_in_ron chop_drv chop_ctrl_tran orl_stop
CROSS_JOBS ?= 4
CROSS_OUT := build/crossings

crossings: netlist
	@rm -rf $(CROSS_OUT); mkdir -p $(CROSS_OUT)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j $(CROSS_JOBS) \
		$(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),cross@$(b)@$(c))) > $(CROSS_OUT)/progress.log 2>&1; \
	status=$$?; \
	for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
		cat $(CROSS_OUT)/$$b.$$c.line 2>/dev/null || { printf '%-16s %-20s FAILED, no result\n' $$b $$c; status=1; }; \
	done; done; \
	echo "$$(( $$(date +%s) - start )) s with $(CROSS_JOBS) jobs; logs in $(CROSS_OUT)"; \
	exit $$status

cross@%:
	@$(PYTHON) tools/crossings.py $(CROSS_CONFIG) $(word 1,$(subst @, ,$*)) $(word 2,$(subst @, ,$*)) $(CROSS_OUT)

trim: netlist
	signoff sim $(CONFIG) trim --corner $(CORNER_NAME) $(AT) -j $(JOBS)

# CI's test command: unit tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config; \
	done

layout lvs pex model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
