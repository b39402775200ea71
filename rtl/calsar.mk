# ============================================================================
# calsar.mk : Icarus build of the calibration logic
# ============================================================================
CALSAR_SOURCES := rtl/calsar.sv

# calsar must be the only top module, since d_cosim binds to the first one
build/calsar.vvp: $(CALSAR_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s calsar -o $@ $(CALSAR_SOURCES)
