# Model fitting bench

.PHONY: model

# Fit the model at one corner and compare it with the transistors: make model CORNER=ss
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/work/model_$(CORNER)
