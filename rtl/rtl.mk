# Start-up logic, compiled for d_cosim in ngspice
RTL_VVP := build/rtl/sram_calibration.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

# Icarus has no option to stop on a warning, so any message fails the build.
$(RTL_VVP): rtl/sram_calibration.sv rtl/rtl.mk
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DSRAM_CALIBRATION_COSIM -s sram_calibration_cosim -o $@ rtl/sram_calibration.sv 2> $@.log || { cat $@.log; rm -f $@; exit 1; }
	@if [ -s $@.log ]; then cat $@.log; rm -f $@; exit 1; fi
