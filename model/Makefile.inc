# verlna model benches in Icarus

MODEL_IVERILOG := iverilog -g2012 -Wall
MODEL_VVP      := vvp -n
MODEL_SOURCE   := model/verlna_model.sv
MODEL_OUT       = $(or $(OUT),build/model)

.PHONY: model-check model-sweeps-run

model_params = $(if $(PARAMS),$(PARAMS),$(error set PARAMS=path/to/verlna_params.svh))

# Compile and run one bench: $(1) the bench, $(2) its plusargs, $(3) a log file or nothing.
# PARAMS is copied under the name the benches include, so a parameter file of any name can be used.
model_run = ( set -eo pipefail; \
  work=$$(mktemp -d); trap 'rm -rf "$$work"' EXIT; \
  cp $(call model_params) "$$work/verlna_params.svh"; \
  echo "+ $(MODEL_IVERILOG) -I $$work -o $$work/$(1).vvp $(MODEL_SOURCE) model/$(1).sv"; \
  $(MODEL_IVERILOG) -I "$$work" -o "$$work/$(1).vvp" $(MODEL_SOURCE) model/$(1).sv; \
  echo "+ $(MODEL_VVP) $$work/$(1).vvp $(2)"; \
  $(MODEL_VVP) "$$work/$(1).vvp" $(2) | tee $(or $(3),/dev/null) )

model-check:
	@$(call model_run,tb_verlna_model)

model-sweeps-run:
	@mkdir -p $(MODEL_OUT)
	@$(call model_run,tb_compression,+out=$(MODEL_OUT)/compression.csv +mode=hg,$(MODEL_OUT)/compression.log)
	@$(call model_run,tb_compression,+out=$(MODEL_OUT)/compression_lg.csv +mode=lg,$(MODEL_OUT)/compression_lg.log)
	@$(call model_run,tb_blocker,+out=$(MODEL_OUT)/blocker.csv,$(MODEL_OUT)/blocker.log)
	@echo "model-sweeps-run: CSV files and logs in $(MODEL_OUT)"
