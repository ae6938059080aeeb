MODEL_CORNERS := tt slow_cold fast_hot
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model/$(corner)/spec/model/$(corner)/parameters.json)

.PHONY: model-map model-release

# long model runs at each corner, from the parameters that the model bench fits there; outside CI
model-map: build
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/hybrid_ldo.toml model --corner $$corner --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1 & done; wait
	@for corner in $(MODEL_CORNERS); do \
	  test -s build/model/$$corner/spec/model/$$corner/parameters.json \
	    || { echo "model bench failed at $$corner, see build/model/$$corner.log"; exit 1; }; done
	python3 -m ermquietrail.modelmap doc/model_map.png $(MODEL_PARAMETERS) | tee build/model/map.txt
	$(MAKE) -s model-release

# the release of held forced codes under both high-flag rules, from the parameters that model-map fitted
model-release:
	python3 -m ermquietrail.modelrelease $(MODEL_PARAMETERS) > build/model/release.txt; \
	  status=$$?; cat build/model/release.txt; exit $$status
