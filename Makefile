PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function settle loop gain iq offset noise psrr off
LP_BENCHES := function settle loop gain iq offset toggle
PIN_BENCHES := settle gain loop iq offset function off thd
BLOCKS := hawfold_core hawfold_bias hawfold_enable
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
GDS := build/gds/hawfold.gds
LEF := build/lef/hawfold.lef

.PHONY: all gds views lef typical test pytest signoff pending clean crossings offset-seed layout-png plots ksweep inversion compare spread

all: typical

# The three blocks and the macro that places them, remade on every call because they take seconds
gds:
	$(PYTHON) layout/hawfold_core.py build/gds/hawfold_core.gds
	$(PYTHON) layout/hawfold_bias.py build/gds/hawfold_bias.gds
	$(PYTHON) layout/hawfold_enable.py build/gds/hawfold_enable.gds
	$(PYTHON) layout/hawfold.py $(GDS) $(BLOCK_GDS)

# VIEWS FOR INTEGRATION
# The LEF comes from the macro's GDS through Magic; the Verilog module and the xschem symbol are
# written from the ports of cells/hawfold.spice and committed.
views: lef
	$(PYTHON) views/write.py verilog verilog/hawfold.v
	$(PYTHON) views/write.py symbol xschem/hawfold.sym

lef: gds
	$(PYTHON) views/write.py lef $(LEF) --gds $(GDS)

# The whole buffer at tt in both modes and the pin variant: every bench once, and a table of the
# results for each. Rows of signoff/pending miss at tt with lp high and in the pin variant, which
# makes signoff exit 1, so those two runs carry a dash; their tables are removed first, so that a
# run that fails to write one stops the job.
typical: gds
	rm -rf build/typical build/typical-lp build/typical-pin
	$(SIGNOFF) sim signoff/hawfold.toml $(BENCHES) model --corner tt --out build/typical
	-$(SIGNOFF) sim signoff/hawfold_lp.toml $(LP_BENCHES) model --corner tt --out build/typical-lp
	-$(SIGNOFF) sim signoff/hawfold_pin.toml $(PIN_BENCHES) --corner tt --out build/typical-pin
	@echo "Main mode, lp low:"
	@cat build/typical/spec/table.md
	@echo "Low-power mode, lp high:"
	@cat build/typical-lp/spec/table.md
	@echo "Pin variant:"
	@cat build/typical-pin/spec/table.md

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. Only SIGNOFF PASS is signed off; OPEN exits 0.
signoff: gds lef
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# CROSSINGS, OUTSIDE CI
# The crossing corners live in crossings/, one configuration a mode, outside signoff/, so that CI
# never runs them.
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high,sf_cold,sf_hot,fs_cold,fs_hot

# A missed row makes signoff exit 1; the leading dash lets the second mode run and both tables print.
crossings: gds
	-$(SIGNOFF) sim crossings/hawfold.toml settle gain loop function --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings
	-$(SIGNOFF) sim crossings/hawfold_lp.toml settle gain loop function toggle --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings-lp
	@cat build/crossings/spec/table.md
	@cat build/crossings-lp/spec/table.md

# Seed 1 draws samples 10001 to 10100, apart from the 40 that CI draws with seed 0
offset-seed: gds
	$(SIGNOFF) sim signoff/hawfold.toml offset --corner ss_hot --samples 100 --seed 1 -j 3 --out build/offset-seed
	@cat build/offset-seed/spec/table.md

# The layout pictures in doc/, from the GDS that make gds writes
layout-png: gds
	$(PYTHON) layout/picture.py build/gds/hawfold_core.gds doc/hawfold_core_layout.png
	$(PYTHON) layout/picture.py $(GDS) doc/hawfold_layout.png --width 620

# DATASHEET PLOTS
# Every bench of the buffer at the five corners in both modes on the extracted core, and of the pin
# variant on its schematic, whose spec/table.md the datasheet quotes, then the plots from the same
# run folders. A missed row makes signoff exit 1, and the dash lets the run go on so that every
# figure is recorded.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

plots: gds
	-$(SIGNOFF) sim signoff/hawfold.toml $(BENCHES) model --corner $(DATASHEET_CORNERS) -j 4 --out build/datasheet
	-$(SIGNOFF) sim signoff/hawfold_lp.toml $(LP_BENCHES) model --corner $(DATASHEET_CORNERS) -j 4 --out build/datasheet-lp
	$(PYTHON) doc/plots.py build/datasheet doc/plots
	$(PYTHON) doc/plots.py build/datasheet-lp doc/plots --prefix lp_ --span 1.6 --plots settling loop
	-$(SIGNOFF) sim signoff/hawfold_pin.toml $(PIN_BENCHES) --corner $(DATASHEET_CORNERS) -j 4 --out build/datasheet-pin
	$(PYTHON) doc/plots.py build/datasheet-pin doc/plots --schematic --prefix pin_ --span 3.5 --plots pin_settling pin_loop

# PORTING NOTE, OUTSIDE CI
# Both run schematics only: extraction renumbers the devices that the operating bench probes,
# and the K sweep's mirror variants have no layout.
ksweep:
	$(PYTHON) porting/ksweep.py sweep -j 2 --signoff $(SIGNOFF)
	$(PYTHON) porting/ksweep.py plot build/ksweep/results.csv doc/porting_k_sweep.png

inversion:
	$(SIGNOFF) sim porting/hawfold.toml operating --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2 --out build/inversion
	$(PYTHON) porting/ksweep.py inversion build/inversion

# PORTING COMPARISONS, OUTSIDE CI
# The as-built core against the mrfc mirror and the published load drive, all on the schematic
compare:
	$(PYTHON) porting/compare.py --out build/compare -j 3 --signoff $(SIGNOFF)

# MISMATCH SHARES, OUTSIDE CI
# Each device group's share of the spread of slew, phase margin and gain at their binding corners,
# from one-sigma threshold shifts of one unit of the group, on the schematic
SPREAD_POINTS := settle_ss_cold settle_ss_hot loop_ff_cold loop_ff_hot gain_ss_hot gain_ss_cold

spread:
	$(PYTHON) -m mismatch.spread settle ss_cold --out build/spread/settle_ss_cold -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.spread settle ss_hot --out build/spread/settle_ss_hot -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.spread loop ff_cold --out build/spread/loop_ff_cold -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.spread loop ff_hot --out build/spread/loop_ff_hot -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.spread gain ss_hot --out build/spread/gain_ss_hot -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.spread gain ss_cold --out build/spread/gain_ss_cold -j 3 --signoff $(SIGNOFF)
	$(PYTHON) -m mismatch.table $(foreach point,$(SPREAD_POINTS),build/spread/$(point)/$(point).csv) --out build/spread/table.md
