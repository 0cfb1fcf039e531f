# Crossings of the corner ranges, outside CI

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := ss_hot ff_cold ff_hot_low ss_rc_low ff_rc_high
CROSSINGS_BENCHES := startup offset trip step por power
CROSSINGS_JOBS ?= 4

.PHONY: crossings

# Run each block's shortest bench once at each crossing
# Trip and offset run their nominal sample only; every figure goes to build/crossings.
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSINGS_BENCHES); do echo "$$corner $$bench"; done; \
	done | xargs -P $(CROSSINGS_JOBS) -L 1 sh -c \
	  'echo "crossings: $$1 at $$0"; \
	   $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$1 --corner $$0 --samples 0 --out build/crossings/$$0.$$1 \
	     > build/crossings/$$0.$$1.log 2>&1 || echo "crossings: $$1 at $$0 FAILED"'
	@echo "crossings: figures"
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSINGS_BENCHES); do head -1 build/crossings/$$corner.$$bench.log; done; \
	done
	@echo "crossings: rows"
	@grep -h '^row ' build/crossings/*.log | sort
