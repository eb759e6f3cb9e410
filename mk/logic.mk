# conversion control: d_cosim library, Icarus benches, smoke run

COSIM_WORK := build/cosim/vlnggen
COSIM_SOURCES := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

.PHONY: cosim cosim-smoke logic logic-selftest

cosim: build/cosim/sar_ctrl_cosim.so

# vlnggen names its library after the first argument that ends in .v, so our .sv
# sources give a file called .so beside _obj_dir. It also exits with status 0 when
# Verilator fails, so the library and the port order are checked here.
build/cosim/sar_ctrl_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen $(COSIM_SOURCES:%=$(CURDIR)/%) < /dev/null > vlnggen.log 2>&1
	@test -s $(COSIM_WORK)/.so || { tail -n 20 $(COSIM_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(COSIM_WORK)/_obj_dir/inputs.h $(COSIM_WORK)/_obj_dir/outputs.h | tr '\n' ' ')" \
		= "inputs outputs_high outputs_middle outputs_low " || { echo "unexpected d_cosim port order"; exit 1; }
	mv $(COSIM_WORK)/.so $@

cosim-smoke: build/cosim/sar_ctrl_cosim.so
	mkdir -p build/cosim/smoke
	sed 's|$$ROOT|$(CURDIR)|g' tests/logic/cosim_smoke.sp > build/cosim/smoke/cosim_smoke.sp
	cd build/cosim/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^(code_[12]|strobe_errors|select_errors) = ' build/cosim/smoke/cosim_smoke.log
	@test "$$(grep -cxE 'code_1 = 481|code_2 = 542|strobe_errors = 0|select_errors = 0' build/cosim/smoke/cosim_smoke.log)" -eq 4 \
		|| { echo "cosim smoke run failed"; exit 1; }

logic: $(VECTORS)
	scripts/logic_check.sh --vectors $(VECTORS)

logic-selftest: $(VECTORS)
	tests/logic/test_logic_check.sh $(VECTORS)
