# COURT channel: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v20_27c
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test pytest layout layout-png model signoff crossed sweep plots tables clean

# Every configuration extracts court_disc from its GDS and court.toml loads the channel
# model, so each target that simulates builds both first.
sim: layout model
	signoff sim signoff/court.toml channel --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# The script takes a few seconds, so it always runs: a planted fault patches it in a copy of the project.
layout:
	$(KLAYOUT_PYTHON) layout/court_disc.py build/gds/court_disc.gds

# doc/court_disc_layout.png is generated from the GDS by layout/png.py
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/court_disc.gds -rd png=doc/court_disc_layout.png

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

# Datasheet figures in doc/plots/, drawn by court/plots.py from the last sign-off run and
# the sweep records. Nothing is simulated here.
PLOT_RUN ?= build/signoff/court/spec
PLOT_SWEEP ?= build/sweep

plots:
	$(PYTHON) -m court.plots --run $(PLOT_RUN) --sweep $(PLOT_SWEEP) --output doc/plots

# Datasheet tables, generated from the last sign-off run and the sweep records
TABLE_RUN ?= build/signoff/court
RESULT_ROWS := edges_typical edges_corners edges_operating power jitter_10fc fires_6fc threshold_five_sigma \
  jitter_6fc jitter_10fc_6pf hyst_low hyst_high disc_gain_span dac_dnl dac_monotonic dac_noise preamp_stability \
  bias_startup bias_live_current supply_fast_edges supply_slow_edges supply_slow_excursion baseline_after_large \
  baseline_train hyst_low_mismatch hyst_high_mismatch offset_in_trim fires_6fc_mismatch threshold_in_dac \
  walk_residual model_agreement
MODEL_FIGURES := threshold_code hyst_code threshold_above_rest_mv disc_hysteresis_mv fit_rf_kohm fit_cf_ff \
  fit_cin_pf fit_a0 fit_tau_ns fit_vclip_mv fit_preamp_rms_pct fit_gain fit_gain_pole_mhz fit_gain_limit_mv \
  fit_gain_en_nv fit_preamp_en_nv fit_beta fit_kc_per_v fit_tauc_rise_ps fit_tauc_fall_ps fit_trise_ps \
  fit_tfall_ps fit_delay_rms_ps toa_10fc_channel_ns model_toa_10fc_ns toa_error_ps \
  model_tot_10fc_ns model_toa_6fc_ns model_toa_20fc_ns model_tot_6fc_ns model_tot_20fc_ns \
  walk_span_ps walk_residual_ps
SWEEP_FIGURES := model_lowest_firing_fc noise_3pf_mv noise_6pf_mv model_walk_residual_ps \
  transistor_walk_residual_ps transistor_walk_span_ps sensor_toa_10fc_ns injection_toa_ns \
  injection_minus_sensor_toa_ps sensor_tot_10fc_ns injection_tot_ns injection_minus_sensor_tot_ps \
  wide_walk_low_fc wide_walk_high_fc wide_walk_residual_ps wide_walk_from_6fc_residual_ps

tables:
	{ echo ".. Generated by python3 -m court.results from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.results $(TABLE_RUN) signoff/court.toml $(RESULT_ROWS) --rst; } > doc/results.rst
	{ echo ".. Generated by python3 -m court.figures from $(TABLE_RUN); do not edit."; echo; \
	  $(PYTHON) -m court.figures $(TABLE_RUN) model $(MODEL_FIGURES); } > doc/model_table.rst
	{ echo ".. Generated by python3 -m court.figures from $(SWEEP_DIR)/run; do not edit."; echo; \
	  $(PYTHON) -m court.figures $(SWEEP_DIR)/run sweep $(SWEEP_FIGURES) --corners $(SWEEP_CORNER); } \
	  > doc/sweep_table.rst

clean:
	rm -rf build
