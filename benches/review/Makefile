# Review decks at schematic level; figures go to $(RUN)/NAME.txt and $(RUN)/results.txt

RUN ?= ../../build/review
DECKS := $(basename $(wildcard *.cir))

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(RUN)/results.txt
	@cat $<

$(RUN)/results.txt: $(DECKS:%=$(RUN)/%.txt)
	cat $^ > $@

$(RUN)/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	mkdir -p $(RUN)
	cp $< $@

# ngspice exits 0 after a failed measure, so the log is searched for errors and empty figures
$(RUN)/%.txt: %.cir $(RUN)/.spiceinit
	cd $(RUN) && ngspice -b $(CURDIR)/$< > $*.log 2>&1
	@if grep -n -i -E 'error|failed' $(RUN)/$*.log; then echo "$<: ngspice reported an error, see $(RUN)/$*.log"; exit 1; fi
	@if grep -n -E '^[a-z0-9_]+ = *$$' $(RUN)/$*.log; then echo "$<: empty figure, see $(RUN)/$*.log"; exit 1; fi
	grep -E '^[a-z0-9_]+ = -?[0-9]' $(RUN)/$*.log > $@

clean:
	rm -rf $(RUN)
