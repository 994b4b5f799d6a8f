# run from the repository root, add -j2 for two decks at a time

ifndef PDK_ROOT
$(error PDK_ROOT must point at the directory that holds ihp-sg13g2)
endif

PROBE_SOURCE := benches/probes
PROBE_BUILD := build/probes
PROBE_DECKS := case1_parked case2_falling_input case3_late_input case4_setup \
	case5_pulse_tt case5_pulse_ss case5_pulse_ff
PROBE_INCLUDES := $(PROBE_SOURCE)/sdom_stage.inc $(PROBE_SOURCE)/case5_pulse.inc
PROBE_OUTPUTS := $(foreach deck,$(PROBE_DECKS),$(PROBE_BUILD)/$(deck)/ngspice.out)

.PHONY: probes
probes: $(PROBE_BUILD)/figures.txt
	@cat $<

$(PROBE_BUILD)/figures.txt: $(PROBE_OUTPUTS)
	grep -h -E '^case[0-9]' $^ > $@

# a deck error or a missing vector stops the run
# case 4 expects measures out of interval and prints none for them
$(PROBE_BUILD)/%/ngspice.out: $(PROBE_SOURCE)/%.sp $(PROBE_INCLUDES)
	rm -rf $(@D)
	mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	cd $(@D) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(abspath $<) > ngspice.partial 2>&1
	! grep -E 'no such (vector|variable)|Error on line|unknown subckt|could not find' $(@D)/ngspice.partial
	grep -q -E '^case[0-9].* = [-0-9]' $(@D)/ngspice.partial
	mv $(@D)/ngspice.partial $@
