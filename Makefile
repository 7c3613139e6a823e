# COURT channel: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v20_27c
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test pytest layout layout-png model signoff crossed sweep jitter noise plots tables clean

# Every configuration extracts court_disc from its GDS and court.toml loads the channel
# model, so each target that simulates builds both first.
sim: layout model
	signoff sim signoff/court.toml channel --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# The script takes a few seconds, so it always runs: a planted fault patches it in a copy of the project.
# The kit's PCell library writes a module of fixed name into the temporary folder and deletes it after
# loading, so every build gets its own TMPDIR to keep two builds at once from breaking each other.
layout:
	@tmp=$$(mktemp -d); \
	echo "TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/court_disc.py build/gds/court_disc.gds"; \
	TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/court_disc.py build/gds/court_disc.gds; status=$$?; \
	rm -rf $$tmp; exit $$status

# doc/court_disc_layout.png is generated from the GDS by layout/png.py
layout-png: layout
	@tmp=$$(mktemp -d); \
	echo "TMPDIR=$$tmp klayout -zz -r layout/png.py -rd gds=build/gds/court_disc.gds -rd png=doc/court_disc_layout.png"; \
	TMPDIR=$$tmp klayout -zz -r layout/png.py -rd gds=build/gds/court_disc.gds -rd png=doc/court_disc_layout.png; \
	status=$$?; rm -rf $$tmp; exit $$status

# channel model, loaded by [spice] osdi in signoff/court.toml
model: build/model/court_channel.osdi

build/model/court_channel.osdi: model/court_channel.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

signoff: layout model
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=$$?; \
	  echo "$$config: $$(( ($$(date +%s) - start + 30) / 60 )) min"; \
	  if [ $$status -ne 0 ]; then exit $$status; fi; \
	done

test: pytest layout model signoff

# Crossed corners, outside sign-off. The hits and channel runs go first because they are
# the longest.
CROSSED_CONFIG := corners/crossed.toml
CROSSED_CORNERS := ss_bcs_1v14_m30c ss_1v14_m30c ff_bcs_1v14_50c ff_wcs_1v14_50c ss_bcs_1v26_50c ff_wcs_1v26_m30c
CROSSED_BENCHES := startup preamp_loop hyst disc_gain dac dac_noise channel hits
CROSSED_JOBS ?= 4
CROSSED_DIR := build/crossed

crossed: layout model
	rm -rf $(CROSSED_DIR)
	mkdir -p $(CROSSED_DIR)
	{ echo "date $$(date -u +%Y-%m-%d)"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')"; \
	} > $(CROSSED_DIR)/run.txt
	for bench in hits channel $(filter-out hits channel,$(CROSSED_BENCHES)); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSED_JOBS) -L 1 sh -c 'start=$$(date +%s); \
	    signoff sim $(CROSSED_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $(CROSSED_DIR)/$$0/$$1 \
	      > $(CROSSED_DIR)/$$0.$$1.log 2>&1; echo $$? > $(CROSSED_DIR)/$$0.$$1.rc; \
	    echo "$$0 $$1: $$(( $$(date +%s) - start )) s"'
	$(PYTHON) -m court.corners $(CROSSED_DIR) $(CROSSED_CONFIG) --benches $(CROSSED_BENCHES) \
	  --corners $(CROSSED_CORNERS) --output doc/corners.rst

# Long record at the typical corner, outside sign-off. The records land in
# build/sweep/ for the plots and the datasheet.
SWEEP_CORNER ?= tt_1v20_27c
SWEEP_DIR := build/sweep

sweep: layout model
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR)
	{ echo "date $$(date -u +%Y-%m-%d)"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')"; \
	  echo "corner $(SWEEP_CORNER)"; \
	} > $(SWEEP_DIR)/run.txt
	signoff sim records/sweep.toml sweep --corner $(SWEEP_CORNER) --samples 0 -j 1 --out $(SWEEP_DIR)/run \
	  > $(SWEEP_DIR)/sweep.log 2>&1; status=$$?; cat $(SWEEP_DIR)/sweep.log; \
	  cp $(SWEEP_DIR)/run/spec/sweep/$(SWEEP_CORNER)/*.csv $(SWEEP_DIR)/ 2>/dev/null; exit $$status

# Long records at two corners side by side, outside sign-off: raw and corrected jitter
# against charge, and the seeded noise transient. The two runs of a record share lock files
# in its slots folder, which hold them to three ngspice processes together.
RECORD_CORNERS := tt_1v20_27c ss_1v14_50c
JITTER_DIR := build/jitter
NOISE_DIR := build/noise

# $(call two_corner_record,bench,folder,slots variable)
define two_corner_record
	rm -rf $(2)
	mkdir -p $(2)/slots
	{ echo "date $$(date -u +%Y-%m-%d)"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')"; \
	  echo "corners $(RECORD_CORNERS)"; \
	} > $(2)/run.txt
	for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	  $(3)=$(abspath $(2)/slots) xargs -P 2 -L 1 sh -c 'start=$$(date +%s); \
	    signoff sim records/$(1).toml $(1) --corner $$0 --samples 0 -j 1 --out $(2)/$$0 \
	      > $(2)/$$0.log 2>&1; status=$$?; \
	    echo "$$0: $$(( $$(date +%s) - start )) s, exit $$status" | tee -a $(2)/run.txt; exit $$status'; status=$$?; \
	  for corner in $(RECORD_CORNERS); do \
	    cat $(2)/$$corner.log; cat $(2)/$$corner/spec/$(1)/$$corner/command.log 2>/dev/null; \
	  done; exit $$status
endef

jitter: layout model
	$(call two_corner_record,jitter,$(JITTER_DIR),JITTER_SLOTS)

noise: layout model
	$(call two_corner_record,noise,$(NOISE_DIR),NOISE_SLOTS)

# Datasheet figures in doc/plots/, drawn by court/plots.py from the last sign-off run, the
# sweep records and the jitter record. Nothing is simulated here.
PLOT_RUN ?= build/signoff/court/spec
PLOT_SWEEP ?= build/sweep
JITTER_RUN ?= build/jitter

plots:
	$(PYTHON) -m court.plots --run $(PLOT_RUN) --sweep $(PLOT_SWEEP) --jitter-run $(JITTER_RUN) --output doc/plots

# Datasheet tables, generated from the last sign-off run and the sweep records
TABLE_RUN ?= build/signoff/court
RESULT_ROWS := edges_typical edges_corners edges_operating power jitter_10fc fires_6fc threshold_five_sigma \
  jitter_6fc jitter_10fc_6pf hyst_low hyst_high disc_gain_span dac_dnl dac_monotonic dac_noise preamp_stability \
  bias_startup bias_live_current supply_fast_edges supply_slow_edges supply_slow_excursion baseline_after_large \
  baseline_train corrected_jitter_10fc corrected_drift_vdd corrected_drift_temp hyst_rising operating_codes_model \
  hyst_low_mismatch hyst_high_mismatch offset_in_trim fires_6fc_mismatch threshold_in_dac \
  walk_residual model_agreement
MODEL_FIGURES := threshold_code hyst_code threshold_above_rest_mv disc_hysteresis_mv fit_rf_kohm fit_cf_ff \
  fit_cin_pf fit_a0 fit_tau_ns fit_vclip_mv fit_preamp_rms_pct fit_gain fit_gain_pole_mhz fit_gain_pole2_mhz fit_gain_limit_mv \
  fit_gain_en_nv fit_preamp_en_nv fit_beta fit_kc_per_v fit_tauc_rise_ps fit_tauc_fall_ps fit_trise_ps \
  fit_tfall_ps fit_delay_rms_ps toa_10fc_channel_ns model_toa_10fc_ns toa_error_ps \
  model_tot_10fc_ns model_toa_6fc_ns model_toa_20fc_ns model_tot_6fc_ns model_tot_20fc_ns \
  walk_span_ps walk_residual_ps
CORRECTED_FIGURES := hyst_code threshold_code sigma_mv threshold_sigmas release_sigmas sr_10fc_ps sf_10fc_ps \
  walk_slope_10fc corrected_jitter_10fc_ps sr_6fc_ps sf_6fc_ps walk_slope_6fc corrected_jitter_6fc_ps walk_6_20fc_ps \
  tot_10fc_ns codes_match
DRIFT_FIGURES := drift_walk_slope toa_per_mv_ps tot_per_mv_ps corrected_per_mv_ps toa_per_k_ps tot_per_k_ps \
  corrected_per_k_ps
SWEEP_FIGURES := model_lowest_firing_fc noise_3pf_mv noise_6pf_mv model_walk_residual_ps \
  transistor_walk_residual_ps transistor_walk_span_ps sensor_toa_10fc_ns injection_toa_ns \
  injection_minus_sensor_toa_ps sensor_tot_10fc_ns injection_tot_ns injection_minus_sensor_tot_ps \
  wide_walk_low_fc wide_walk_high_fc wide_walk_residual_ps wide_walk_from_6fc_residual_ps

tables:
	{ echo ".. Generated by python3 -m court.results from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.results $(TABLE_RUN) signoff/court.toml $(RESULT_ROWS) --rst; } > doc/results.rst
	{ echo ".. Generated by python3 -m court.figures from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.figures $(TABLE_RUN) model $(MODEL_FIGURES); } > doc/model_table.rst
	{ echo ".. Generated by python3 -m court.figures from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.figures $(TABLE_RUN) timing $(CORRECTED_FIGURES); } > doc/corrected_table.rst
	{ echo ".. Generated by python3 -m court.figures from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.figures $(TABLE_RUN) supply $(DRIFT_FIGURES); } > doc/drift_table.rst
	{ echo ".. Generated by python3 -m court.figures from $(SWEEP_DIR)/run; do not edit."; echo; \
	  $(PYTHON) -m court.figures $(SWEEP_DIR)/run sweep $(SWEEP_FIGURES) --corners $(SWEEP_CORNER); } \
	  > doc/sweep_table.rst

clean:
	rm -rf build
