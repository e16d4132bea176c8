CORNER ?= tt_1p20v_25c
PYTHON ?= python3
BLOCKS := dco_core cml_div2 cml_to_cmos tspc_div16 tspc_count16 ref_buffer bbpd_saff \
	bbpd_retime bias_rppd postdiv out_driver

.PHONY: all loop test test-python test-rtl smoke banks banks-sweep blocks signoff plots clean

all: loop

# main job: the closed transistor loop at one corner
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

test: test-python test-rtl smoke

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	sh tests/rtl/run_loop_filter.sh

smoke:
	$(PYTHON) scripts/ngrun.py benches/smoke_loop.sp --corner $(CORNER)

banks:
	$(PYTHON) benches/banks.py --corner $(CORNER)

banks-sweep:
	$(PYTHON) benches/banks_sweep.py --corner tt_1p20v_25c

bench-%:
	$(PYTHON) scripts/ngrun.py benches/blocks/$*.sp --corner $(CORNER)

blocks: $(addprefix bench-,$(BLOCKS))

signoff:
	signoff run signoff/hohlok.toml

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
