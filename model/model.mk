# behavioural model: the model bench at one corner, then its sweeps and figures from that run's parameters,
# for example make model-sweeps RUN=M1 or make model-plots RUN=M1 CORNER=ss_hot
MODEL_RUN    := build/model
PARAMS       ?= $(MODEL_RUN)/spec/model/$(CORNER)/params.json
PSRR_CSV     ?= $(MODEL_RUN)/spec/model/$(CORNER)/psrr.csv
MODEL_PLOTS  ?= build/model/plots
MODEL_RECORD ?= doc/model_sweeps.rst
RUN          ?=

.PHONY: model-run model-sweeps model-plots

# the rows need the 78 dBohm step alone; the sweeps and figures take all four
model-run: layout
	BOTAR_MODEL_STEPS="60 66 72 78" $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_RUN)

model-sweeps:
	python3 -m model.sweeps --params $(PARAMS) --run "$(RUN)" --psrr $(PSRR_CSV) --output $(MODEL_RECORD)

model-plots:
	python3 -m model.plots --params $(PARAMS) --run "$(RUN)" --psrr $(PSRR_CSV) --output $(MODEL_PLOTS)
