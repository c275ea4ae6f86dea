# each block's shortest bench once at each crossing of the transistor corner with the opposite
# passive corner, outside CI; `make -j2 crossings`, or with CROSSINGS_FLAGS=--schematic
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_wcs_hot_lowv
# opamp_pm runs bw 0, 1 and 2 at each, since the phase_margin_modes row sweeps bw through its at key
CROSSING_BENCHES := opamp_pm opamp_noise opamp_trim tgate_check clockgen_check signbuf_check \
	calib_trip bias_check bias_startup
CROSSINGS_FLAGS ?=
CROSSINGS_OUT ?= build/crossings
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(CROSSINGS_OUT)/$(b).$(c).log))
# the corner modes' tone benches, about 10 core-minutes a run
CROSSING_MODE_BENCHES := filter_bw10 filter_bw01
CROSSING_LOGS += $(foreach b,$(CROSSING_MODE_BENCHES),$(foreach c,$(CROSSINGS),$(CROSSINGS_OUT)/$(b).$(c).log))
# trim reach and offset sigma with vref at 0.55 V, where the trim coverage is lowest
LOW_VREF := tt_vref055 slow_vref055 fast_vref055
LOW_VREF_BENCHES := opamp_trim opamp_offset
CROSSING_LOGS += $(foreach b,$(LOW_VREF_BENCHES),$(foreach c,$(LOW_VREF),$(CROSSINGS_OUT)/$(b).$(c).log))

.PHONY: crossings crossings-again

# every run is made again; signoff sim prints each figure and each row's verdict into the logs
crossings: $(CROSSING_LOGS)
	@grep -H "^row \|error" $(CROSSING_LOGS) || true

$(CROSSINGS_OUT)/%.log: crossings-again | layout rtl
	@mkdir -p $(CROSSINGS_OUT)
	signoff sim crossings/filter.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(CROSSINGS_FLAGS) \
		--out $(CROSSINGS_OUT)/$(basename $*)/$(subst .,,$(suffix $*)) > $@ 2>&1 \
		|| echo "error: signoff sim exited $$?" >> $@

# filter4's shortest benches at the five crossings and with vref at 0.55 and 0.7 V
CROSSING4_CORNERS := $(CROSSINGS) tt_vref055 slow_vref055 fast_vref055 tt_vref07 slow_vref07 fast_vref07
CROSSING4_BENCHES := opamp_pm4 filter4_noise clockgen_check4
CROSSING4_LOGS := $(foreach b,$(CROSSING4_BENCHES),$(foreach c,$(CROSSING4_CORNERS),$(CROSSINGS_OUT)/filter4/$(b).$(c).log))

.PHONY: crossings4

crossings4: $(CROSSING4_LOGS)
	@grep -H "^row \|error" $(CROSSING4_LOGS) || true

$(CROSSINGS_OUT)/filter4/%.log: crossings-again | layout rtl
	@mkdir -p $(CROSSINGS_OUT)/filter4
	signoff sim crossings/filter4.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(CROSSINGS_FLAGS) \
		--out $(CROSSINGS_OUT)/filter4/$(basename $*)/$(subst .,,$(suffix $*)) > $@ 2>&1 \
		|| echo "error: signoff sim exited $$?" >> $@
