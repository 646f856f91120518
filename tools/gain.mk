# INTER-STAGE GAIN AT THE EXTREME CORNERS, OUTSIDE CI
# Both corners run at once, one core each. A run that fails is written into the record with its exit
# status and no figures.
GAIN_CORNERS := ss_cold ff_hot
GAIN_FIGURES := step_codes gain gain_error_pct mode_errors
GAIN_OUT ?= build/gain
GAIN_RECORD := doc/gain_corners.md

.PHONY: gain-corners
gain-corners: cells logic layout
	@mkdir -p $(GAIN_OUT)
	for corner in $(GAIN_CORNERS); do \
	  ( /usr/bin/time -o $(GAIN_OUT)/$$corner.time -f %U \
	      signoff sim signoff/kobsar.toml adc_gain --corner $$corner --out $(GAIN_OUT)/$$corner -j 1 \
	      > $(GAIN_OUT)/$$corner.log 2>&1; \
	    echo $$? > $(GAIN_OUT)/$$corner.status ) & \
	done; wait
	{ \
	  echo "# Inter-stage gain at the extreme corners"; \
	  echo; \
	  echo "The adc_gain bench measures the inter-stage gain through the test mode, from the mean raw-code step"; \
	  echo "between forced first-stage codes 7 and 8 over eight inputs that step across one stage-2 code."; \
	  echo "CI runs it at tt alone. \`make gain-corners\` runs it at ss_cold and ff_hot and writes this record,"; \
	  echo "failures included. The drawn cells are simulated from their extracted layouts, and the switch"; \
	  echo "banks, the clock buffer and the phase generator from their schematics. Each run is the command"; \
	  echo "below, with its own output folder."; \
	  echo; \
	  echo "    signoff sim signoff/kobsar.toml adc_gain --corner CORNER -j 1"; \
	  echo; \
	  echo "| Corner | step_codes | gain (V/V) | gain_error_pct | mode_errors | Exit status | CPU time (min) |"; \
	  echo "|---|---|---|---|---|---|---|"; \
	  for corner in $(GAIN_CORNERS); do \
	    post=$(GAIN_OUT)/$$corner/spec/adc_gain/$$corner/post.log; \
	    row="| $$corner |"; \
	    for name in $(GAIN_FIGURES); do \
	      value=$$(sed -n "s/^$$name = //p" $$post 2>/dev/null); \
	      row="$$row $${value:-none} |"; \
	    done; \
	    seconds=$$(tail -1 $(GAIN_OUT)/$$corner.time); \
	    echo "$$row $$(cat $(GAIN_OUT)/$$corner.status) | $$(echo "$$seconds / 60" | bc -l | xargs printf %.1f) |"; \
	  done; \
	  echo; \
	  echo "A non-zero exit status marks a missed row or a run that gave no figure (none). Its log is"; \
	  echo "CORNER.log in the output folder of \`make gain-corners\` (GAIN_OUT, build/gain by default)."; \
	} > $(GAIN_RECORD)
	cat $(GAIN_RECORD)
