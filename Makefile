MAST := tclsh bin/mast
JOBS ?= 2
BIAS_ARGS ?=
SIZE_ARGS ?= -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.1 -lift 0.11 -rz 10k -cz 2p
LENGTHS := 0.35u 0.5u 1u 2u 4u
DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLES := $(foreach dev,$(DEVICES),$(foreach length,$(LENGTHS),build/char/$(dev)_$(length).tsv))

.PHONY: all tables size layout test tcltest study step-plot clean

all: layout

tables: $(TABLES)

build/char/sg13_lv_nmos_%.tsv:
	$(MAST) char -dev sg13_lv_nmos -L $* -jobs $(JOBS)

build/char/sg13_lv_pmos_%.tsv:
	$(MAST) char -dev sg13_lv_pmos -L $* -jobs $(JOBS)

size: build/size/ab_stage.spice build/size/bias_gen.spice

# the bias generator's K = 4 pair is 8 um long; only the pmos table of that length is needed
build/size/bias_gen.spice build/size/line_driver.spice &: build/size/ab_stage.spice build/char/sg13_lv_pmos_8u.tsv $(TABLES) lib/mast/bias.tcl Makefile
	$(MAST) size bias $(BIAS_ARGS)

build/size/ab_stage.spice: $(TABLES) lib/mast/size.tcl lib/mast/quality.tcl lib/mast/char.tcl Makefile
	$(MAST) size lv $(SIZE_ARGS)

layout: build/gds/ab_stage.gds build/gds/bias_gen.gds build/gds/line_driver.gds

build/gds/ab_stage.gds: build/size/ab_stage.spice lib/mast/layout.tcl
	$(MAST) layout -cell ab_stage

build/gds/bias_gen.gds: build/size/bias_gen.spice lib/mast/layout.tcl
	$(MAST) layout -cell bias_gen

# the top cell copies the two cells' GDS and reads their pins
build/gds/line_driver.gds: build/size/line_driver.spice build/gds/ab_stage.gds build/gds/bias_gen.gds lib/mast/layout.tcl
	$(MAST) layout -cell line_driver

tcltest:
	tclsh tests/all.tcl

test: tcltest all

study: tables
	tclsh study/sizing.tcl -jobs $(JOBS)

.PHONY: bias-study
bias-study: size
	tclsh study/bias.tcl -jobs $(JOBS)

# after signoff run signoff/line_driver.toml, whose stage_loop runs it plots
step-plot:
	gnuplot study/step_extracted.gp

clean:
	rm -rf build
