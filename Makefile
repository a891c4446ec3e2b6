# BOTAR receiver: benches, logic and sign-off; run from the project root
SIGNOFF ?= signoff
CONFIG  := signoff/botar.toml
CONFIGS := signoff/botar.toml signoff/tia.toml
CORNER  ?= tt
BENCHES := ac noise psrr wake pd window link loop kick hysteresis trip offset window_delay bias ambient_step wake_light

include rtl/logic.mk
include model/model.mk

comma := ,
space := $(empty) $(empty)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all check test pattern $(BENCHES) logic layout plot crossings datasheet threshold-search psrr-stat

all: logic-vvp

# one bench at one corner while designing, for example: make ac CORNER=ss_cold
$(BENCHES): logic-vvp layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

logic: logic-test

pattern:
	python3 benches/prbs.py

# the drawn transimpedance core, written to build/layout/tia.gds
layout:
	rm -f build/layout/tia.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl < /dev/null
	test -s build/layout/tia.gds

plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/tia.gds -rd png=doc/tia_layout.png

test: logic-vvp
	python3 benches/prbs.py --check
	python3 -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) logic-test

# each block's shortest benches at the corners beyond sign-off, outside CI; results in doc/crossings.rst
CROSSINGS        := ss_cold,ss_cold_hv,ff_hot_lv,ss_rc_low,ss_rc_low_hot,ff_rc_high,ff_rc_high_cold
CROSSING_BENCHES := ac loop noise psrr kick hysteresis window window_delay bias

crossings: logic-vvp layout
	status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings || status=1; \
	$(SIGNOFF) sim benches/crossings.toml offset psrr --corner $(CROSSINGS) --out build/crossings-samples || status=1; \
	exit $$status

# supply rejection over 40 mismatch samples at its two worst corners with 30 uA, outside CI; results in the README,
# for example make psrr-stat RUN=P1
PSRR_STAT_CORNERS := ss_cold ss_hot
PSRR_STAT_SAMPLES := 40

psrr-stat: layout
	$(SIGNOFF) sim $(CONFIG) psrr --corner $(subst $(space),$(comma),$(PSRR_STAT_CORNERS)) --samples $(PSRR_STAT_SAMPLES) \
		--at ambient=30e-6 --out build/psrr-stat
	python3 scripts/psrr_stat.py --run "$(RUN)" --spec build/psrr-stat/spec --samples $(PSRR_STAT_SAMPLES) \
		$(foreach corner,$(PSRR_STAT_CORNERS),--corner $(corner))

# noiseless error onset of the link at tt, 0 and 30 uA, outside CI; results in doc/threshold_search.rst
threshold-search: logic-vvp layout
	python3 scripts/threshold_search.py --run "$(RUN)"

# datasheet table and figures from the last make check, with the four-step model of a make model-run,
# for example make datasheet RUN=S4 MODEL_RUN_NAME=M2
datasheet:
	python3 scripts/datasheet.py --run "$(RUN)" --model $(MODEL_RUN) --model-run "$(MODEL_RUN_NAME)"

# every configuration runs even when one fails, so the whole record is printed
check: test layout
	$(SIGNOFF) lock
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status
