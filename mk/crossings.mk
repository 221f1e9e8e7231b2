# Crossings outside the sign-off corners, run by hand and recorded in doc/crossings.rst

CROSSING_CORNERS := ff_lowv_hot,ss_lowrc,ff_highrc,sf,fs,vcm_low,vcm_high
CROSSING_BENCHES := convert comparator comparator_noise bootstrap dac_settle model attenuation
CROSSING_ROWS := dc_levels,startup,comparator_decision,comparator_noise,bootstrap_stress,bootstrap_stress_thick,bootstrap_ron,bootstrap_settle,dac_settle,settling_chain
CROSSING_RUN := signoff sim tools/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 8 --out build/crossings

.PHONY: crossings

crossings: deps rtl layout
	-$(CROSSING_RUN)
	$(PYTHON) tools/crossings/record.py --config tools/crossings/crossings.toml \
	  --values build/crossings/spec/values.csv --corners $(CROSSING_CORNERS) --rows $(CROSSING_ROWS) \
	  --run "$(CROSSING_RUN)" --output doc/crossings_results.rst
